detector reading at 36 and 400 mVpp, for mismatch samples
.include detector_harness.spice
.param amp_low=36m amp_high=400m
.param t_up=0.6u t_code=0.2u

* 36 mVpp, then 400 mVpp (differential source EMF)
Vamp amp 0 pwl(0 {amp_low} {t_up} {amp_low} {t_up+1n} {amp_high})
Vclear clear 0 0

* GAIN CODE
* 1111, then 0000 t_code after the step
Vsk sk 0 pwl(0 {vdd} {t_up+t_code} {vdd} {t_up+t_code+1n} 0)
Vskb skb 0 pwl(0 0 {t_up+t_code} 0 {t_up+t_code+1n} {vdd})
Vsd0 sd0 0 pwl(0 {vdd} {t_up+t_code} {vdd} {t_up+t_code+1n} 0)
Vsd1 sd1 0 pwl(0 {vdd} {t_up+t_code} {vdd} {t_up+t_code+1n} 0)
Vsd2 sd2 0 pwl(0 {vdd} {t_up+t_code} {vdd} {t_up+t_code+1n} 0)

.control
save vhold amp
tran 20p 1.2u 0 20p

* SETTLED LEVELS
* Each level is averaged over ten periods at its end.
let period = 1/71e6
let t0 = 0.6u - 10*period - 2n
let t1 = 0.6u - 2n
meas tran v_low avg vhold from=$&t0 to=$&t1
meas tran a_low avg v(amp) from=$&t0 to=$&t1
let t0 = 1.2u - 10*period - 2n
let t1 = 1.2u - 2n
meas tran v_high avg vhold from=$&t0 to=$&t1
meas tran a_high avg v(amp) from=$&t0 to=$&t1

* READING AT 36 MVPP AGAINST THE 400 MVPP SCALE
let vhold_36_mv = v_low*1000
let vhold_400_mv = v_high*1000
let err_36_db = 20*log10((v_low/a_low)/(v_high/a_high))
echo "vhold_36_mv = $&vhold_36_mv"
echo "vhold_400_mv = $&vhold_400_mv"
echo "err_36_db = $&err_36_db"
.endc
.end
