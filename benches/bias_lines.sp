bias lines, power-down and start-up
.include ../spice/bias.spice
Vdd vdd 0 {vdd}
Ien 0 iref_pin 20u
Rref iref_pin iref 1k
Ven en 0 pwl(0 0 200n 0 201n {vdd})
Venb enb 0 pwl(0 {vdd} 200n {vdd} 201n 0)
* clearb high: the core line's start-up boost is off, as after the wake count
Xbias vdd 0 iref en enb vdd o0 o1 o2 o3 o4 o5 o6 o7 bias
V0 o0 0 0.8
V1 o1 0 1.2
V2 o2 0 2.2
V3 o3 0 0.8
V4 o4 0 0.8
V5 o5 0 0.8
V6 o6 0 0.8
V7 o7 0 0.8

.control
save vdd#branch v0#branch v2#branch iref xbias.vbnc
tran 1n 1.2u 0 2n

* POWER-DOWN, THEN START-UP FROM IT
meas tran i_pd avg vdd#branch from=100n to=200n
meas tran i_low avg v0#branch from=1.0u to=1.2u
meas tran i_high avg v2#branch from=1.0u to=1.2u
meas tran i_vdd avg vdd#branch from=1.0u to=1.2u
meas tran v_iref avg v(iref) from=1.0u to=1.2u
let target = 0.9*i_low
meas tran t_up when v0#branch=$&target rise=1 from=200n
let i_pd_ua = abs(i_pd)*1e6
let i_out_08_ua = i_low*1e6
let i_out_22_ua = i_high*1e6
let i_vdd_ua = -i_vdd*1e6
let startup_ns = (t_up - 200n)*1e9
echo "i_pd_ua = $&i_pd_ua"
echo "i_out_08_ua = $&i_out_08_ua"
echo "i_out_22_ua = $&i_out_22_ua"
echo "i_vdd_ua = $&i_vdd_ua"
echo "v_iref = $&v_iref"
echo "startup_ns = $&startup_ns"
.endc
.end
