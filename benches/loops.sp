Gain stage and detector: CMFB, FVF and rectifier loop gain and phase margin, codes 0 and 7
.include ../spice/input_bias.spice
.include ../spice/pga_core.spice
.include ../spice/detector.spice
.include ../spice/switch_gate.spice
.include ../spice/degeneration_driver.spice

* Return ratios by Blackman's impedance formula on the unmodified cells. A test
* current goes into a port node of one copy with the loop intact and of a
* second copy with the loop's controlled element killed for AC only, and
* T = Z(killed)/Z(closed) - 1. A port shorted to ground returns nothing in
* either loop, so the formula needs no short-circuit term.
* CMFB: port at the sense node cms, with the amplifier output vcp held at AC
* ground by 1 F, which stops the PMOS sources following it.
* FVF: port at M2's gate (Y+ in the gain stage, Z+ in the detector), with M2's
* transconductance cancelled by a VCCS into X+ of -gm2 times the gate voltage,
* taken through a 1 s high-pass so that the operating point is untouched.
* Rectifier: port at the input of the plus rectifier, with the error
* amplifier's input device cancelled the same way.
* cph unwraps the phase from 10 kHz, where some loops start near 360 deg, so
* each margin is taken modulo 360.

* KILL VALUES FROM NETS
* A third copy holds X+ at AC ground through a 0 V sense source and 1 F, and a
* 1 A test current into M2's gate gives gm2 from i(sense)/v(gate) at 10 kHz.
* Nearly all of the test current leaves Y through M1's output conductance and
* reaches the sense source, where it would read as 5 % of gm2 in the gain
* stage, so it is taken out. On the schematic the margins match a device-probe
* kill within 0.05 deg at the four corners. The rectifier's input device is
* read by a probe, because the detector stays a schematic.

.param k=0 d=0 gkill=0 gkill_det=0 gkill_rect=0

.subckt loopstage vdd en sd0 sd1 sd2 sk skb vsw
Ibias1 0 ibi 10u
Ibias2 0 ibp 10u
Ibias3 0 ibd 10u
Vclear clear 0 0
Rsp inp 0 500
Rsn inn 0 500
Xin vdd 0 inp inn gp gn ibi en hr input_bias
Xdut vdd 0 gp gn outp outn sd0 sd1 sd2 sk skb ibp en vsw pga_core
Xdet vdd 0 gp gn vhold clear ibd en detector
Clp outp 0 150f
Cln outn 0 150f
.ends loopstage

* SUPPLIES AND CODE
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vd dcode 0 {d*vdd}
Xdrv vsw 0 dcode dcode dcode sd0 sd1 sd2 degeneration_driver

* SWITCH GATE, TRIM 1000
* One generator serves every copy; it takes hr from the first.
Ibs 0 ibs 10u
Venb enb 0 0
Vtrim_high trim_high 0 {vdd}
Vtrim_low trim_low 0 0
Xgate vdd 0 xcc.hr ibs en enb trim_high trim_low trim_low trim_low trim_low trim_high trim_high trim_high vsw switch_gate
Vsk sk 0 {k*vdd}
Vskb skb 0 {(1-k)*vdd}

* CMFB, CLOSED AND KILLED
Xcc vdd en sd0 sd1 sd2 sk skb vsw loopstage
Icc 0 xcc.xdut.cms dc 0 ac 1
Xck vdd en sd0 sd1 sd2 sk skb vsw loopstage
Ick 0 xck.xdut.cms dc 0 ac 1
Cck xck.xdut.vcp 0 1

* GAIN STAGE FVF, CLOSED, KILLED AND GM2
Xfc vdd en sd0 sd1 sd2 sk skb vsw loopstage
Ifc 0 xfc.xdut.yp dc 0 ac 1
Xfk vdd en sd0 sd1 sd2 sk skb vsw loopstage
Ifk 0 xfk.xdut.yp dc 0 ac 1
Efk fk1 0 xfk.xdut.yp 0 1
Cfk fk1 fk2 1
Rfk fk2 0 1
Gfk 0 xfk.xdut.xp fk2 0 {gkill}
Xfm vdd en sd0 sd1 sd2 sk skb vsw loopstage
Ifm 0 xfm.xdut.yp dc 0 ac 1
Vfm xfm.xdut.xp fm1 0
Cfm fm1 0 1

* DETECTOR FVF, CLOSED, KILLED AND GM2
Xdc vdd en sd0 sd1 sd2 sk skb vsw loopstage
Idc 0 xdc.xdet.zp dc 0 ac 1
Xdk vdd en sd0 sd1 sd2 sk skb vsw loopstage
Idk 0 xdk.xdet.zp dc 0 ac 1
Edk dk1 0 xdk.xdet.zp 0 1
Cdk dk1 dk2 1
Rdk dk2 0 1
Gdk 0 xdk.xdet.xp dk2 0 {gkill_det}
Xdm vdd en sd0 sd1 sd2 sk skb vsw loopstage
Idm 0 xdm.xdet.zp dc 0 ac 1
Vdm xdm.xdet.xp dm1 0
Cdm dm1 0 1

* RECTIFIER, CLOSED AND KILLED
* The input PMOS sends gm(v(tail) - v(in)) into gp, so the VCCS returns
* gm v(in) from tail to gp.
Xrc vdd en sd0 sd1 sd2 sk skb vsw loopstage
Irc 0 xrc.xdet.ap dc 0 ac 1
Xrk vdd en sd0 sd1 sd2 sk skb vsw loopstage
Irk 0 xrk.xdet.ap dc 0 ac 1
Erk rk1 0 xrk.xdet.ap 0 1
Crk rk1 rk2 1
Rrk rk2 0 1
Grk xrk.xdet.xrp.tail xrk.xdet.xrp.gp rk2 0 {gkill_rect}

* STARTING POINT
* At slow_cold the operating points of the ten copies did not converge within
* the bench's 30 minutes without these nodesets; with them the run takes
* about 4 CPU minutes there.
.nodeset v(vsw)=1.9 v(xgate.bot)=0.42 v(xgate.of)=0.85 v(xgate.o1)=2.4 v(xcc.hr)=0.5
.options rshunt=1e12 itl1=400

.control
op
let gq1 = @n.xrk.xdet.xrp.xq1.nsg13_hv_pmos[gm]
alterparam gkill_rect = $&gq1

setplot const
let cmpm = vector(2)
let cmgain = vector(2)
let fvpm = vector(2)
let dtpm = vector(2)
let rcpm = vector(2)

let run = 0
while run < 2
  if run > 0
    alterparam k = 1
    alterparam d = 1
  end

* M2 TRANSCONDUCTANCES AT THIS CODE
  reset
  ac lin 1 10k 10k
  let gm2 = real((1 - i(vfm))/v(xfm.xdut.yp))
  let gm2_det = real((1 - i(vdm))/v(xdm.xdet.zp))
  echo "gm2 at code $&run: gain stage $&gm2 S, detector $&gm2_det S"
  alterparam gkill = $&gm2
  alterparam gkill_det = $&gm2_det
  reset
  ac dec 40 10k 20G

  let tcm = v(xck.xdut.cms)/v(xcc.xdut.cms) - 1
  let cmdb = db(tcm)
  let cmph = cph(tcm)*180/pi
  meas ac cmfc when cmdb=0 fall=1
  meas ac cmcross find cmph when cmdb=0 fall=1
  let cmpm[run] = 180 + cmcross - 360*floor((cmcross + 180)/360)
  let cmgain[run] = cmdb[0]
  let lowph = cmph[0]
  echo "cmfb at 10 kHz: phase $&lowph deg, crossover $&cmfc Hz"

  let tfv = v(xfk.xdut.yp)/v(xfc.xdut.yp) - 1
  let fvdb = db(tfv)
  let fvph = cph(tfv)*180/pi
  meas ac fvfc when fvdb=0 fall=1
  meas ac fvcross find fvph when fvdb=0 fall=1
  let fvpm[run] = 180 + fvcross - 360*floor((fvcross + 180)/360)
  let lowgain = fvdb[0]
  let lowph = fvph[0]
  echo "gain stage fvf at 10 kHz: $&lowgain dB, phase $&lowph deg, crossover $&fvfc Hz"

  let tdt = v(xdk.xdet.zp)/v(xdc.xdet.zp) - 1
  let dtdb = db(tdt)
  let dtph = cph(tdt)*180/pi
  meas ac dtfc when dtdb=0 fall=1
  meas ac dtcross find dtph when dtdb=0 fall=1
  let dtpm[run] = 180 + dtcross - 360*floor((dtcross + 180)/360)
  let lowgain = dtdb[0]
  let lowph = dtph[0]
  echo "detector fvf at 10 kHz: $&lowgain dB, phase $&lowph deg, crossover $&dtfc Hz"

  let trc = v(xrk.xdet.ap)/v(xrc.xdet.ap) - 1
  let rcdb = db(trc)
  let rcph = cph(trc)*180/pi
  meas ac rcfc when rcdb=0 fall=1
  meas ac rccross find rcph when rcdb=0 fall=1
  let rcpm[run] = 180 + rccross - 360*floor((rccross + 180)/360)
  let lowgain = rcdb[0]
  let lowph = rcph[0]
  echo "rectifier at 10 kHz: $&lowgain dB, phase $&lowph deg, crossover $&rcfc Hz"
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
let v = vecmin(dtpm)
echo "fvf_pm_detector_deg = $&v"
let v = vecmin(rcpm)
echo "rectifier_pm_deg = $&v"
let v = vecmin(cmpm)
echo "cmfb_pm_deg = $&v"
let v = vecmin(fvpm)
if vecmin(dtpm) < v
  let v = vecmin(dtpm)
end
echo "fvf_pm_deg = $&v"
let v = vecmin(cmgain)
echo "cmfb_gain_db = $&v"
.endc
.end
