Gain stage: two-tone IM3 at 70 and 71 MHz on codes 0 and 7
.include ../spice/bias.spice
.include ../spice/input_bias.spice
.include ../spice/pga_core.spice
.include ../spice/degeneration_driver.spice
.include ../spice/switch_gate.spice

* composite_vpp is the peak-to-peak of the two-tone differential output, and
* gnom the nominal linear gain of the code, so each tone's EMF is set from them.
.param composite_vpp=0.2
.param k=0 d=0 gnom=1
.param tone={composite_vpp/4/gnom}
.option interp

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

* TWO TONES, 500 OHM A SIDE
Vp1 sp mp dc 0 sin(0 {tone/2} 70Meg)
Vp2 mp 0 dc 0 sin(0 {tone/2} 71Meg)
Vn1 sn mn dc 0 sin(0 {-tone/2} 70Meg)
Vn2 mn 0 dc 0 sin(0 {-tone/2} 71Meg)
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
Vd dcode 0 {d*vdd}
Xdrv vsw 0 dcode dcode dcode sd0 sd1 sd2 degeneration_driver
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
* OPERATING POINT
op
let vcm = v(gp)
let xdc = v(xdut.xp)
let ydc = v(xdut.yp)
echo "vcmi_v = $&vcm"
echo "x_v = $&xdc"
echo "y_v = $&ydc"

setplot const
let im3 = vector(2)

* CODES 0 AND 7
let run = 0
while run < 2
  if run > 0
    alterparam k = 1
    alterparam d = 1
    alterparam gnom = 11.22
  end
  reset
  save v(outp) v(outn)
  tran 25p 1.5u 0.5u 25p

* Single-bin DFT over exactly 70 and 71 periods; the end sample is dropped.
  let out = v(outp) - v(outn)
  let last = length(out) - 2
  let w = out[0,last]
  let t = time[0,last]
  let c69 = mean(w*cos(2*pi*69e6*t))
  let s69 = mean(w*sin(2*pi*69e6*t))
  let c70 = mean(w*cos(2*pi*70e6*t))
  let s70 = mean(w*sin(2*pi*70e6*t))
  let c71 = mean(w*cos(2*pi*71e6*t))
  let s71 = mean(w*sin(2*pi*71e6*t))
  let c72 = mean(w*cos(2*pi*72e6*t))
  let s72 = mean(w*sin(2*pi*72e6*t))
  let a69 = 2*sqrt(c69^2 + s69^2)
  let a70 = 2*sqrt(c70^2 + s70^2)
  let a71 = 2*sqrt(c71^2 + s71^2)
  let a72 = 2*sqrt(c72^2 + s72^2)
  let tonedb = db((a70 + a71)/2)
  let worst = a69
  if a72 > a69
    let worst = a72
  end
  let im3[run] = db(worst) - tonedb
  echo "tone amplitudes $&a70 $&a71, products $&a69 $&a72"

  let run = run + 1
end

let r0 = im3[0]
let r7 = im3[1]
echo "code0_dbc = $&r0"
echo "code7_dbc = $&r7"
.endc
.end
