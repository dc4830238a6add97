Gain stage: gain against frequency from the source, every code, for the datasheet
.include ../spice/input_bias.spice
.include ../spice/pga_core.spice
.include ../spice/degeneration_driver.spice
.include ../spice/switch_gate.spice

.param k=0 d0=0 d1=0 d2=0

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddi vddi 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Ibias1 0 ibi 10u
Ibias2 0 ibp 10u
Ibias3 0 ibs 10u

* SWITCH GATE, TRIM 1000
Vtrim_high thigh 0 {vdd}
Vtrim_low tlow 0 0
Xsg vdd 0 hr ibs en enb thigh tlow tlow tlow tlow thigh thigh thigh vsw switch_gate

* SOURCE, 500 OHM A SIDE
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Rsp sp inp 500
Rsn sn inn 500

* DEVICE UNDER TEST
Xin vddi 0 inp inn gp gn ibi en hr input_bias
Cdp gp 0 150f $ detector input
Cdn gn 0 150f
Xdut vdd 0 gp gn outp outn sd0 sd1 sd2 sk skb ibp en vsw pga_core
Clp outp 0 150f
Cln outn 0 150f

* GAIN CODE
Vd0 d0 0 {d0*vdd}
Vd1 d1 0 {d1*vdd}
Vd2 d2 0 {d2*vdd}
Xdrv vsw 0 d0 d1 d2 sd0 sd1 sd2 degeneration_driver
Vsk sk 0 {k*vdd}
Vskb skb 0 {(1-k)*vdd}

.control
save v(outp) v(outn)
set wr_singlescale
set wr_vecnames

* CODE LOOP
* Each code's curve goes to its own file, gain_code0 to gain_code7, in the run folder.
let code = 0
while code < 8
  let kbit = code - 2*floor(code/2)
  let level = floor(code/2)
  alterparam k = $&kbit
  alterparam d0 = 0
  alterparam d1 = 0
  alterparam d2 = 0
  if level > 0
    alterparam d0 = 1
  end
  if level > 1
    alterparam d1 = 1
  end
  if level > 2
    alterparam d2 = 1
  end
  reset
  ac dec 50 1Meg 3G
  let gain_db = db(v(outp)-v(outn))
  meas ac g71 find gain_db at=71e6
* -3 dB against the passband gain at 10 MHz, as in the gain bench
  meas ac gpass find gain_db at=10e6
  let lim = gpass - 3
  meas ac f3 when gain_db=lim cross=last
  let f3_mhz = f3/1e6
  wrdata gain_code$&code gain_db
  echo "gain_db_code$&code = $&g71"
  echo "bandwidth_mhz_code$&code = $&f3_mhz"
  let code = code + 1
end
.endc
.end
