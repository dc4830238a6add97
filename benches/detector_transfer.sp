detector transfer, ripple and step response at 71 MHz
.include detector_harness.spice
.param amp_low=36m amp_high=400m amp_mid=142m
.param t_up=0.8u t_down=1.8u t_mid=3.3u t_end=4.3u t_code=0.2u

* 36 mVpp, then 400, 36 and 142 mVpp (differential source EMF)
Vamp amp 0 pwl(0 {amp_low} {t_up} {amp_low} {t_up+1n} {amp_high}
+ {t_down} {amp_high} {t_down+1n} {amp_low} {t_mid} {amp_low} {t_mid+1n} {amp_mid})
Vclear clear 0 0

* GAIN CODE
* Each level's own code (1111, 0000, 1111, 1001), applied t_code after the
* step as the macro's code register would.
Vsk sk 0 pwl(0 {vdd} {t_up+t_code} {vdd} {t_up+t_code+1n} 0 {t_down+t_code} 0
+ {t_down+t_code+1n} {vdd})
Vskb skb 0 pwl(0 0 {t_up+t_code} 0 {t_up+t_code+1n} {vdd} {t_down+t_code} {vdd}
+ {t_down+t_code+1n} 0)
Vsd0 sd0 0 pwl(0 {vdd} {t_up+t_code} {vdd} {t_up+t_code+1n} 0 {t_down+t_code} 0
+ {t_down+t_code+1n} {vdd})
Vsd1 sd1 0 pwl(0 {vdd} {t_up+t_code} {vdd} {t_up+t_code+1n} 0 {t_down+t_code} 0
+ {t_down+t_code+1n} {vdd} {t_mid+t_code} {vdd} {t_mid+t_code+1n} 0)
Vsd2 sd2 0 pwl(0 {vdd} {t_up+t_code} {vdd} {t_up+t_code+1n} 0 {t_down+t_code} 0
+ {t_down+t_code+1n} {vdd} {t_mid+t_code} {vdd} {t_mid+t_code+1n} 0)

.control
save vhold amp i(vdd) gp gn xdut.hold xdut.xp xdut.xn xdut.yp xdut.zp xdut.dp xdut.ap
+ xdut.vref xdut.xrp.o xdut.xrp.gp xdut.xrp.gn xin.vcmi
+ @n.xdut.xm1p.nsg13_hv_nmos[vdss] @n.xdut.xm2p.nsg13_hv_nmos[vdss]
+ @n.xdut.xm3p.nsg13_hv_nmos[ids] @n.xdut.xrp.xmn.nsg13_hv_nmos[ids]
+ @n.xdut.xrn.xmn.nsg13_hv_nmos[ids] @n.xdut.xrp.xdn.nsg13_hv_nmos[ids]
tran 20p 4.3u 0 20p
let vg = v(gp) - v(gn)
let vx = v(xdut.xp) - v(xdut.xn)

* OPERATING POINT
let x_dc = v(xdut.xp)[0]
let y_dc = v(xdut.yp)[0]
let z_dc = v(xdut.zp)[0]
let d_dc = v(xdut.dp)[0]
let a_dc = v(xdut.ap)[0]
let vref_dc = v(xdut.vref)[0]
let vcmi_dc = v(xin.vcmi)[0]
let i0_ua = @n.xdut.xrp.xdn.nsg13_hv_nmos[ids][0]*1e6
echo "diag_i0_ua $&i0_ua"
echo "x_dc = $&x_dc"
echo "y_dc = $&y_dc"
echo "z_dc = $&z_dc"
echo "d_dc = $&d_dc"
echo "a_dc = $&a_dc"
echo "vref_dc = $&vref_dc"
echo "vcmi_dc = $&vcmi_dc"

* SETTLED LEVELS
* Each level is averaged over ten periods at its end; ripple is the peak to
* peak over the last five.
let period = 1/71e6
let levels = vector(3)
let amps = vector(3)
let ripple_mvpp = 0
let k = 0
foreach t_at 0.8u 1.8u 4.3u
  let t0 = $t_at - 10*period - 2n
  let t1 = $t_at - 2n
  let t2 = $t_at - 5*period - 2n
  meas tran vlev avg vhold from=$&t0 to=$&t1
  meas tran alev avg v(amp) from=$&t0 to=$&t1
  meas tran rip pp vhold from=$&t2 to=$&t1
  meas tran gpp pp vg from=$&t2 to=$&t1
  meas tran xpp pp vx from=$&t2 to=$&t1
  meas tran i3pp pp @n.xdut.xm3p.nsg13_hv_nmos[ids] from=$&t2 to=$&t1
  meas tran inp avg @n.xdut.xrp.xmn.nsg13_hv_nmos[ids] from=$&t0 to=$&t1
  meas tran inn avg @n.xdut.xrn.xmn.nsg13_hv_nmos[ids] from=$&t0 to=$&t1
  let rect = (inp + inn)/(i3pp/3.14159265)
  echo "diag_$&k: gpp $&gpp xpp $&xpp i3pp $&i3pp inp $&inp inn $&inn rect_ratio $&rect"
  let levels[k] = vlev
  let amps[k] = alev
  if rip*1000 > ripple_mvpp
    let ripple_mvpp = rip*1000
  end
  let k = k + 1
end
let vhold_36_mv = levels[0]*1000
let vhold_400_mv = levels[1]*1000
let vhold_142_mv = levels[2]*1000
let gain_400 = levels[1]/amps[1]
let err_36 = 20*log10(levels[0]/amps[0]/gain_400)
let err_142 = 20*log10(levels[2]/amps[2]/gain_400)
let prop_err_db = abs(err_36)
if abs(err_142) > prop_err_db
  let prop_err_db = abs(err_142)
end
echo "vhold_36_mv = $&vhold_36_mv"
echo "vhold_142_mv = $&vhold_142_mv"
echo "vhold_400_mv = $&vhold_400_mv"
echo "prop_err_36_db = $&err_36"
echo "prop_err_142_db = $&err_142"
echo "prop_err_db = $&prop_err_db"
echo "ripple_mvpp = $&ripple_mvpp"

* STEP RESPONSE
* tau from the 63 % point; attack and decay end where vhold comes within
* 1.5 dB of its final value, the middle of a 3 dB band.
let v63 = levels[0] + 0.632*(levels[1] - levels[0])
let v_attack = levels[1]*10^(-1.5/20)
let v_decay = levels[0]*10^(1.5/20)
meas tran t63 when vhold=$&v63 rise=1 from=0.8u
meas tran t_attack when vhold=$&v_attack rise=1 from=0.8u
meas tran t_decay when vhold=$&v_decay fall=1 from=1.8u
let tau_ns = (t63 - 0.8u)*1e9
let attack_ns = (t_attack - 0.8u)*1e9
let decay_ns = (t_decay - 1.8u)*1e9
echo "tau_ns = $&tau_ns"
echo "attack_ns = $&attack_ns"
echo "decay_ns = $&decay_ns"

* CURRENT
meas tran idd_low avg i(vdd) from=0.5u to=0.8u
meas tran idd_high avg i(vdd) from=1.5u to=1.8u
let idd_36_ua = -idd_low*1e6
let idd_400_ua = -idd_high*1e6
echo "idd_36_ua = $&idd_36_ua"
echo "idd_400_ua = $&idd_400_ua"

* FVF MARGINS AT 400 MVPP
let m1_margin = v(xdut.yp) - v(xdut.xp) - @n.xdut.xm1p.nsg13_hv_nmos[vdss]
let m2_margin = v(xdut.xp) - @n.xdut.xm2p.nsg13_hv_nmos[vdss]
meas tran m1_min min m1_margin from=1.5u to=1.8u
meas tran m2_min min m2_margin from=1.5u to=1.8u
let m1_margin_mv = m1_min*1000
let m2_margin_mv = m2_min*1000
echo "m1_margin_mv = $&m1_margin_mv"
echo "m2_margin_mv = $&m2_margin_mv"

* RECTIFIER NODES AT 400 MVPP
meas tran o_min min v(xdut.xrp.o) from=1.5u to=1.8u
meas tran gp_min min v(xdut.xrp.gp) from=1.5u to=1.8u
meas tran gn_max max v(xdut.xrp.gn) from=1.5u to=1.8u
meas tran a_pp pp v(xdut.ap) from=1.5u to=1.8u
echo "rect_o_min = $&o_min"
echo "rect_gp_min = $&gp_min"
echo "rect_gn_max = $&gn_max"
echo "rect_a_pp = $&a_pp"
.endc
.end
