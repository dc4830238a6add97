Ladder tap voltages from a 1.2 V reference

.include ../spice/ladder.spice

* BENCH REFERENCE AND ENABLE
Vsource vref_source 0 1.2
Rsource vref_source vref 100
Ven en 0 {vdd}

Xladder vref 0 en t0 t1 t2 t3 t4 t5 t6 ladder

* No load is placed, since the comparator gates draw no DC current.

.control
op
let tap = vector(7)
let tap[0] = v(t0)
let tap[1] = v(t1)
let tap[2] = v(t2)
let tap[3] = v(t3)
let tap[4] = v(t4)
let tap[5] = v(t5)
let tap[6] = v(t6)
let nominal = 0.09 * 10^(0.15 * vector(7))
let error_db = 20 * log10(tap / nominal)
let worst = vecmax(abs(error_db))
let t0_mv = 1000 * tap[0]
let t1_mv = 1000 * tap[1]
let t2_mv = 1000 * tap[2]
let t3_mv = 1000 * tap[3]
let t4_mv = 1000 * tap[4]
let t5_mv = 1000 * tap[5]
let t6_mv = 1000 * tap[6]
let i_ua = 1e6 * (1.2 - v(vref)) / 100
let switch_mv = 1000 * (v(vref) - v(xladder.top))
echo "t0_mv = $&t0_mv"
echo "t1_mv = $&t1_mv"
echo "t2_mv = $&t2_mv"
echo "t3_mv = $&t3_mv"
echo "t4_mv = $&t4_mv"
echo "t5_mv = $&t5_mv"
echo "t6_mv = $&t6_mv"
echo "worst_error_db = $&worst"
echo "i_ua = $&i_ua"
echo "switch_mv = $&switch_mv"

* power-down
alter Ven dc=0
op
let off_t6_mv = 1000 * v(t6)
let off_i_ua = 1e6 * (1.2 - v(vref)) / 100
echo "off_t6_mv = $&off_t6_mv"
echo "off_i_ua = $&off_i_ua"
.endc

.end
