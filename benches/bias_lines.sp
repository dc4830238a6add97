bias lines and power-down
.include ../spice/bias.spice
Vdd vdd 0 {vdd}
Ien 0 iref_pin 20u
Rref iref_pin iref 1k
Ven en 0 {vdd}
Venb enb 0 0
Xbias vdd 0 iref en enb o0 o1 o2 o3 o4 o5 o6 bias
V0 o0 0 0.8
V1 o1 0 1.2
V2 o2 0 2.2
V3 o3 0 0.8
V4 o4 0 0.8
V5 o5 0 0.8
V6 o6 0 0.8
.control
op
let i_low = i(v0)*1e6
let i_high = i(v2)*1e6
let i_vdd = -i(vdd)*1e6
let v_iref = v(iref)
echo "i_out_08_ua = $&i_low"
echo "i_out_22_ua = $&i_high"
echo "i_vdd_ua = $&i_vdd"
echo "v_iref = $&v_iref"
print v(xbias.vbp) v(xbias.vbpc) v(xbias.vbnc) v(xbias.c0) v(xbias.n1) -i(v1)
alter ven dc=0
alter venb dc={vdd}
op
let i_pd = -i(vdd)*1e6
echo "i_pd_ua = $&i_pd"
.endc
.end
