Gain stage: gain at 71 MHz and -3 dB bandwidth from the source, every code
.include ../spice/bias.spice
.include ../spice/input_bias.spice
.include ../spice/pga_core.spice
.include ../spice/degeneration_driver.spice
.include ../spice/switch_gate.spice

.param k=0 d0=0 d1=0 d2=0

* SUPPLIES AND BIAS
* pga_core and input_bias have supplies of their own, so their currents are
* read alone.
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

* STARTING POINT
* The bias block also rests at zero current, and at typical the gain bench's
* operating points fell to ngspice's transient fallback without these
* nodesets. With them its gains moved by less than 1e-6 dB.
.nodeset v(xbias.vbnc)=1.28 v(iref)=0.9 v(ibs)=0.9 v(hr)=0.5
.nodeset v(vsw)=1.9 v(xsg.bot)=0.42 v(xsg.of)=0.85 v(xsg.o1)=2.4
.options rshunt=1e12 itl1=400

.control
save v(outp) v(outn) v(vsw) i(vdd) i(vddi)
op
let pga = -i(vdd)*1e3
let replica = -i(vddi)*1e6
echo "pga_core_ma = $&pga"
echo "input_bias_ua = $&replica"
let gate = v(vsw)
echo "vsw_v = $&gate"

setplot const
let gain = vector(8)
let band = vector(8)

* CODE LOOP
* Code n is n times 3 dB: k is its low bit and the thermometer count of d is n/2.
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
  let gdb = db(v(outp)-v(outn))
  meas ac g71 find gdb at=71e6
* The -3 dB point is taken against the passband gain, read at 10 MHz, a
* decade above the input coupling and near each code's peak. The gain at
* 71 MHz is not the reference: every code is already below its passband
* there.
  meas ac gpass find gdb at=10e6
  let lim = gpass - 3
  meas ac f3 when gdb=lim cross=last
  let gain[code] = g71
  let band[code] = f3/1e6
  let code = code + 1
end

* STEPS
let stepmin = 100
let stepmax = -100
let n = 1
while n < 8
  let step = gain[n] - gain[n-1]
  if step < stepmin
    let stepmin = step
  end
  if step > stepmax
    let stepmax = step
  end
  let n = n + 1
end
let bwmin = vecmin(band)

let g = gain[0]
echo "code0_db = $&g"
let g = gain[1]
echo "code1_db = $&g"
let g = gain[2]
echo "code2_db = $&g"
let g = gain[3]
echo "code3_db = $&g"
let g = gain[4]
echo "code4_db = $&g"
let g = gain[5]
echo "code5_db = $&g"
let g = gain[6]
echo "code6_db = $&g"
let g = gain[7]
echo "code7_db = $&g"
let b = band[0]
echo "code0_bw_mhz = $&b"
let b = band[1]
echo "code1_bw_mhz = $&b"
let b = band[2]
echo "code2_bw_mhz = $&b"
let b = band[3]
echo "code3_bw_mhz = $&b"
let b = band[4]
echo "code4_bw_mhz = $&b"
let b = band[5]
echo "code5_bw_mhz = $&b"
let b = band[6]
echo "code6_bw_mhz = $&b"
let b = band[7]
echo "code7_bw_mhz = $&b"
echo "step_min_db = $&stepmin"
echo "step_max_db = $&stepmax"
echo "bw_min_mhz = $&bwmin"
.endc
.end
