Reference multiplexer tap selection and settling

.include ../spice/ladder.spice
.include ../spice/comparator.spice
.include ../spice/ref_mux.spice

* SUPPLIES, REFERENCE AND BIAS
Vsupply vdd 0 {vdd}
Vsource vref_source 0 1.2
Rsource vref_source vref 100
Ibias0 vdd ibias0 10u
Ibias1 vdd ibias1 10u
Ibias2 vdd ibias2 10u
Ibias3 vdd ibias3 10u
Vhold hold 0 0.4

Xladder vref 0 vdd t0 t1 t2 t3 t4 t5 t6 ladder

* COMPARATOR LOADS
* The coarse comparators load their taps, and the fourth one loads ref. Their
* outputs are not used, since the codes below come from sources.
Xcoarse0 vdd 0 hold t1 coarse0 ibias0 vdd comparator
Xcoarse1 vdd 0 hold t3 coarse1 ibias1 vdd comparator
Xcoarse2 vdd 0 hold t5 coarse2 ibias2 vdd comparator
Xfine vdd 0 hold ref fine ibias3 vdd comparator

* CODES
* Thermometer codes 000, 001, 011, 111 and back, 300 ns each, with 1 ns edges
* through the output resistance of a comparator's inverter.
Vh0 h0_source 0 pwl(0 0 300n 0 301n {vdd} 1800n {vdd} 1801n 0)
Vh1 h1_source 0 pwl(0 0 600n 0 601n {vdd} 1500n {vdd} 1501n 0)
Vh2 h2_source 0 pwl(0 0 900n 0 901n {vdd} 1200n {vdd} 1201n 0)
Rh0 h0_source h0 3k
Rh1 h1_source h1 3k
Rh2 h2_source h2 3k

Xmux vdd 0 t0 t2 t4 t6 h0 h1 h2 ref ref_mux

.control
save v(ref) v(t0) v(t2) v(t4) v(t5) v(t6)
tran 0.1n 2100n 0 1n

* SELECTION
* ref against the selected tap at the end of each code
let miss0 = v(ref) - v(t0)
let miss2 = v(ref) - v(t2)
let miss4 = v(ref) - v(t4)
let miss6 = v(ref) - v(t6)
meas tran e0 find miss0 at=299n
meas tran e1 find miss2 at=599n
meas tran e2 find miss4 at=899n
meas tran e3 find miss6 at=1199n
meas tran e4 find miss4 at=1499n
meas tran e5 find miss2 at=1799n
meas tran e6 find miss0 at=2099n
meas tran ref_t0 find v(ref) at=299n
meas tran ref_t2 find v(ref) at=599n
meas tran ref_t4 find v(ref) at=899n
meas tran ref_t6 find v(ref) at=1199n
let errors = abs(vector(7))
let errors[0] = abs(e0)
let errors[1] = abs(e1)
let errors[2] = abs(e2)
let errors[3] = abs(e3)
let errors[4] = abs(e4)
let errors[5] = abs(e5)
let errors[6] = abs(e6)
let select_error_mv = 1000 * vecmax(errors)
let ref_t0_mv = 1000 * ref_t0
let ref_t2_mv = 1000 * ref_t2
let ref_t4_mv = 1000 * ref_t4
let ref_t6_mv = 1000 * ref_t6
echo "ref_t0_mv = $&ref_t0_mv"
echo "ref_t2_mv = $&ref_t2_mv"
echo "ref_t4_mv = $&ref_t4_mv"
echo "ref_t6_mv = $&ref_t6_mv"
echo "select_error_mv = $&select_error_mv"

* SETTLING
* Time from each code edge until ref stays within 1 mV of its new tap
let miss0 = abs(miss0)
let miss2 = abs(miss2)
let miss4 = abs(miss4)
let miss6 = abs(miss6)
meas tran s1 when miss2=1m cross=last from=300n to=599n
meas tran s2 when miss4=1m cross=last from=600n to=899n
meas tran s3 when miss6=1m cross=last from=900n to=1199n
meas tran s4 when miss4=1m cross=last from=1200n to=1499n
meas tran s5 when miss2=1m cross=last from=1500n to=1799n
meas tran s6 when miss0=1m cross=last from=1800n to=2099n
let settle = vector(6)
let settle[0] = s1 - 300.5n
let settle[1] = s2 - 600.5n
let settle[2] = s3 - 900.5n
let settle[3] = s4 - 1200.5n
let settle[4] = s5 - 1500.5n
let settle[5] = s6 - 1800.5n
let settle_ns = 1e9 * vecmax(settle)
echo "settle_ns = $&settle_ns"

* DISTURBANCE OF THE COARSE TAP
* t5 sets h2's threshold while ref swings between t4 and t6
meas tran t5_low min v(t5) from=900n to=960n
meas tran t5_high max v(t5) from=1200n to=1260n
meas tran t5_rest find v(t5) at=899n
let t5_dip_mv = 1000 * (t5_rest - t5_low)
let t5_rise_mv = 1000 * (t5_high - t5_rest)
echo "t5_dip_mv = $&t5_dip_mv"
echo "t5_rise_mv = $&t5_rise_mv"
.endc

.end
