whole macro, active and power-down supply current
.include mintide_harness.spice
* active after ready, then power-down again from 1.4 us
.param t_release=20n
Vpd2 pd_again 0 pwl(0 0 1.4u 0 1.401u {vddd})
Vamp amp 0 36m

.control
save vdd vddd iref vdd#branch vddd#branch vref#branch
tran 0.1n 2.4u 0 0.5n

* ACTIVE
meas tran i_vdd avg i(vdd) from=1.0u to=1.3u
meas tran i_vddd avg i(vddd) from=1.0u to=1.3u
meas tran i_vref avg i(vref) from=1.0u to=1.3u
meas tran v_iref avg v(iref) from=1.0u to=1.3u
let vdd_ma = -i_vdd*1e3
let active_mw = (-i_vdd*mean(v(vdd)) - i_vddd*mean(v(vddd)) - i_vref*1.2 + v_iref*20u)*1e3
echo "vdd_ma = $&vdd_ma"
echo "active_mw = $&active_mw"

* POWER-DOWN
* IREF is a bench current and is not counted; VREF is.
meas tran pd_vdd avg i(vdd) from=2.2u to=2.4u
meas tran pd_vddd avg i(vddd) from=2.2u to=2.4u
meas tran pd_vref avg i(vref) from=2.2u to=2.4u
let pd_ua = abs(pd_vdd + pd_vddd + pd_vref)*1e6
echo "pd_ua = $&pd_ua"
.endc
.end
