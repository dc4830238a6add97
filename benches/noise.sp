Gain stage: input-referred noise at 71 MHz, every code
.include ../spice/bias.spice
.include ../spice/input_bias.spice
.include ../spice/pga_core.spice
.include ../spice/degeneration_driver.spice
.include ../spice/switch_gate.spice

.param k=1 d0=1 d1=1 d2=1

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddi vddi 0 {vdd}
Vsys vsys 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vbench vbench 0 {vdd}
Iref vbench iref 20u
Xbias vsys 0 iref en enb vsys ibi ibp ibd ibc0 ibc1 ibc2 ibc3 ibs bias

* SWITCH GATE, TRIM 1000
Vtrim_high thigh 0 {vdd}
Vtrim_low tlow 0 0
Xsg vsys 0 hr ibs en enb thigh tlow tlow tlow tlow thigh thigh thigh vsw switch_gate

* SOURCE
* The source resistors keep their impedance but not their noise, so the result
* is the macro's own noise referred to the differential EMF.
Vin vin 0 dc 0 ac 1
Esp sp 0 vin 0 0.5
Esn sn 0 vin 0 -0.5
Rsp sp inp 500 noisy=0
Rsn sn inn 500 noisy=0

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

* STARTING POINT
* The bias block also rests at zero current, and at typical the gain bench's
* operating points fell to ngspice's transient fallback without these
* nodesets. With them its gains moved by less than 1e-6 dB.
.nodeset v(xbias.vbnc)=1.28 v(iref)=0.9 v(ibs)=0.9 v(hr)=0.5
.nodeset v(vsw)=1.9 v(xsg.bot)=0.42 v(xsg.of)=0.85 v(xsg.o1)=2.4
.options rshunt=1e12 itl1=400

.control
setplot const
let density = vector(8)

* CODE LOOP, 21 DB CODE LAST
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
  noise v(outp,outn) vin lin 3 70e6 72e6
  setplot previous
  let density[code] = inoise_spectrum[1]*1e9
  let code = code + 1
end

let v = density[0]
echo "code0_nv = $&v"
let v = density[1]
echo "code1_nv = $&v"
let v = density[2]
echo "code2_nv = $&v"
let v = density[3]
echo "code3_nv = $&v"
let v = density[4]
echo "code4_nv = $&v"
let v = density[5]
echo "code5_nv = $&v"
let v = density[6]
echo "code6_nv = $&v"
let v = density[7]
echo "code7_nv = $&v"
echo "input_nv = $&v"
.endc
.end
