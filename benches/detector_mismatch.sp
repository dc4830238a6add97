detector reading at 36 and 400 mVpp, for mismatch samples
.include ../spice/input_bias.spice
.include ../spice/detector.spice
.param amp_low=36m amp_high=400m
.param t_up=0.8u

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Ibiasin 0 ibi 10u
Ven en 0 {vdd}
Vclear clear 0 0

* INPUT, 500 OHM PER SIDE, THEN THE INPUT COUPLING AND ITS REPLICA BIAS
* 36 mVpp, then 400 mVpp (differential source EMF)
Vamp amp 0 pwl(0 {amp_low} {t_up} {amp_low} {t_up+1n} {amp_high})
Bsrcp srcp 0 V={vdd/2 + v(amp)/4*sin(2*pi*71e6*time)}
Bsrcn srcn 0 V={vdd/2 - v(amp)/4*sin(2*pi*71e6*time)}
Rsp srcp inp 500
Rsn srcn inn 500
Xin vdd 0 inp inn gp gn ibi en input_bias
* gain stage gates on the same nets, estimated
Cpgap gp 0 100f
Cpgan gn 0 100f

* DETECTOR AND COMPARATOR LOAD
Xdut vdd 0 gp gn vhold clear ibias en detector
Ccmp vhold 0 240f

.control
save vhold amp
tran 20p 1.6u 0 20p

* SETTLED LEVELS
* Each level is averaged over ten periods at its end.
let period = 1/71e6
let t0 = 0.8u - 10*period - 2n
let t1 = 0.8u - 2n
meas tran v_low avg vhold from=$&t0 to=$&t1
meas tran a_low avg v(amp) from=$&t0 to=$&t1
let t0 = 1.6u - 10*period - 2n
let t1 = 1.6u - 2n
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
