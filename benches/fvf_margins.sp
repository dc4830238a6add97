Gain stage FVF headroom, schematic only (device probes): M1 and M2 Vds above Vdsat, codes 0 and 7
.include ../spice/input_bias.spice
.include ../spice/pga_core.spice
.include ../spice/degeneration_driver.spice
.include ../spice/switch_gate.spice

* Device probes do not survive extraction, so this bench runs on the schematic
* and feeds no row. The drive matches the im3 bench.
.param composite_vpp=0.2
.param k=0 d=0 gnom=1
.param tone={composite_vpp/4/gnom}
.option interp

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

.control
* X WINDOW AT REST
op
let vdsat1 = @n.xdut.xm1p.nsg13_hv_nmos[vdss]
let vdsat2 = @n.xdut.xm2p.nsg13_hv_nmos[vdss]
let xlow = vdsat2
let xhigh = v(xdut.yp) - vdsat1
let xmid = (xlow + xhigh)/2
echo "x_low_v = $&xlow"
echo "x_high_v = $&xhigh"
echo "x_mid_v = $&xmid"

setplot const
let m1margin = vector(2)
let m2margin = vector(2)

* CODES 0 AND 7
let run = 0
while run < 2
  if run > 0
    alterparam k = 1
    alterparam d = 1
    alterparam gnom = 11.22
  end
  reset
  save v(xdut.xp) v(xdut.xn) v(xdut.yp) v(xdut.yn) @n.xdut.xm1p.nsg13_hv_nmos[vdss] @n.xdut.xm1n.nsg13_hv_nmos[vdss] @n.xdut.xm2p.nsg13_hv_nmos[vdss] @n.xdut.xm2n.nsg13_hv_nmos[vdss]
  tran 25p 1.5u 0.5u 25p

* Vds above Vdsat, smallest over the window
  let m1p = vecmin(v(xdut.yp) - v(xdut.xp) - @n.xdut.xm1p.nsg13_hv_nmos[vdss])
  let m1n = vecmin(v(xdut.yn) - v(xdut.xn) - @n.xdut.xm1n.nsg13_hv_nmos[vdss])
  let m2p = vecmin(v(xdut.xp) - @n.xdut.xm2p.nsg13_hv_nmos[vdss])
  let m2n = vecmin(v(xdut.xn) - @n.xdut.xm2n.nsg13_hv_nmos[vdss])
  let m1margin[run] = m1p
  if m1n < m1p
    let m1margin[run] = m1n
  end
  let m2margin[run] = m2p
  if m2n < m2p
    let m2margin[run] = m2n
  end
  let run = run + 1
end

let m1 = vecmin(m1margin)*1e3
let m2 = vecmin(m2margin)*1e3
echo "m1_margin_mv = $&m1"
echo "m2_margin_mv = $&m2"
.endc
.end
