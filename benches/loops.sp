Gain stage: CMFB and FVF loop gain and phase margin, codes 0 and 7
.include ../spice/input_bias.spice
.include ../spice/pga_core.spice

* Return ratios by Blackman's impedance formula on the unmodified cell. A test
* current goes into a port node of one copy with the loop intact and of a
* second copy with the loop's controlled element killed for AC only, and
* T = Z(killed)/Z(closed) - 1. A port shorted to ground returns nothing in
* either loop, so the formula needs no short-circuit term.
* CMFB: port at the sense node cms, with the amplifier output vcp held at AC
* ground by 1 F, which stops the PMOS sources following it.
* FVF: port at Y+ (M2's gate), with M2's transconductance cancelled by a VCCS
* into X+ of -gm2 times v(Y+), taken through a 1 s high-pass so that the
* operating point is untouched.

.param k=0 d=0 gkill=0

.subckt loopstage vdd en sd0 sd1 sd2 sk skb
Ibias1 0 ibi 10u
Ibias2 0 ibp 10u
Rsp inp 0 500
Rsn inn 0 500
Xin vdd 0 inp inn gp gn ibi en input_bias
Cdp gp 0 150f
Cdn gn 0 150f
Xdut vdd 0 gp gn outp outn sd0 sd1 sd2 sk skb ibp en pga_core
Clp outp 0 150f
Cln outn 0 150f
.ends loopstage

* SUPPLIES AND CODE
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsd0 sd0 0 {d*vdd}
Vsd1 sd1 0 {d*vdd}
Vsd2 sd2 0 {d*vdd}
Vsk sk 0 {k*vdd}
Vskb skb 0 {(1-k)*vdd}

* CMFB, CLOSED AND KILLED
Xcc vdd en sd0 sd1 sd2 sk skb loopstage
Icc 0 xcc.xdut.cms dc 0 ac 1
Xck vdd en sd0 sd1 sd2 sk skb loopstage
Ick 0 xck.xdut.cms dc 0 ac 1
Cck xck.xdut.vcp 0 1

* FVF, CLOSED AND KILLED
Xfc vdd en sd0 sd1 sd2 sk skb loopstage
Ifc 0 xfc.xdut.yp dc 0 ac 1
Xfk vdd en sd0 sd1 sd2 sk skb loopstage
Ifk 0 xfk.xdut.yp dc 0 ac 1
Efk hp1 0 xfk.xdut.yp 0 1
Cfk hp1 hp2 1
Rfk hp2 0 1
Gfk 0 xfk.xdut.xp hp2 0 {gkill}

.control
op
let gm2 = @n.xfk.xdut.xm2p.nsg13_hv_nmos[gm]
alterparam gkill = $&gm2

setplot const
let cmpm = vector(2)
let cmgain = vector(2)
let fvpm = vector(2)

let run = 0
while run < 2
  if run > 0
    alterparam k = 1
    alterparam d = 1
  end
  reset
  ac dec 40 10k 20G

  let tcm = v(xck.xdut.cms)/v(xcc.xdut.cms) - 1
  let cmdb = db(tcm)
  let cmph = cph(tcm)*180/pi
  meas ac cmfc when cmdb=0 fall=1
  meas ac cmcross find cmph when cmdb=0 fall=1
  let cmpm[run] = 180 + cmcross
  let cmgain[run] = cmdb[0]
  let lowph = cmph[0]
  echo "cmfb at 10 kHz: phase $&lowph deg, crossover $&cmfc Hz"

  let tfv = v(xfk.xdut.yp)/v(xfc.xdut.yp) - 1
  let fvdb = db(tfv)
  let fvph = cph(tfv)*180/pi
  meas ac fvfc when fvdb=0 fall=1
  meas ac fvcross find fvph when fvdb=0 fall=1
  let fvpm[run] = 180 + fvcross
  let lowgain = fvdb[0]
  let lowph = fvph[0]
  echo "fvf at 10 kHz: $&lowgain dB, phase $&lowph deg, crossover $&fvfc Hz"
  let run = run + 1
end

let v = cmpm[0]
echo "cmfb_pm_code0_deg = $&v"
let v = cmpm[1]
echo "cmfb_pm_code7_deg = $&v"
let v = fvpm[0]
echo "fvf_pm_code0_deg = $&v"
let v = fvpm[1]
echo "fvf_pm_code7_deg = $&v"
let v = vecmin(cmpm)
echo "cmfb_pm_deg = $&v"
let v = vecmin(fvpm)
echo "fvf_pm_deg = $&v"
let v = vecmin(cmgain)
echo "cmfb_gain_db = $&v"
.endc
.end
