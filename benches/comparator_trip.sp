Comparator trip points, hysteresis, delay and current

.include ../spice/comparator.spice

* SUPPLIES AND BIAS
Vsupply vdd 0 {vdd}
Vcell vdd_cell 0 {vdd}
Ibias vdd ibias 10u
Ven en 0 {vdd}
Rtop vdd half 100k
Rbottom half 0 100k

* INPUTS
* inm comes from a tap through the ladder's highest source resistance. inp is
* the threshold plus an offset waveform, so one alter moves both.
Vthreshold threshold 0 0.09
Rtap threshold inm 29k
Vramp inp threshold pwl(0 -10m 20u 10m 40u -10m)

Xdut vdd_cell 0 inp inm out ibias en comparator
Cload out 0 20f $ level shifter and ref_mux gates

.control
save v(out) v(inp) v(half) i(vcell)

* TRIP POINTS
* A 1 mV/us ramp up and down, so the delay adds under 0.1 mV.
tran 5n 40u 0 20n
meas tran t_up when v(out)=v(half) rise=1
meas tran t_down when v(out)=v(half) fall=1
meas tran v_up find v(inp) at=$&t_up
meas tran v_down find v(inp) at=$&t_down
meas tran current_low avg i(vcell) from=1u to=5u
meas tran current_high avg i(vcell) from=19u to=21u
let up_90_mv = 1000 * (v_up - 0.09)
let down_90_mv = 1000 * (v_down - 0.09)
let hyst_90_mv = up_90_mv - down_90_mv
let i_ua = -1e6 * min(current_low, current_high)
echo "up_90_mv = $&up_90_mv"
echo "down_90_mv = $&down_90_mv"
echo "hyst_90_mv = $&hyst_90_mv"
echo "i_ua = $&i_ua"
destroy all

alter Vthreshold dc=0.715
tran 5n 40u 0 20n
meas tran t_up when v(out)=v(half) rise=1
meas tran t_down when v(out)=v(half) fall=1
meas tran v_up find v(inp) at=$&t_up
meas tran v_down find v(inp) at=$&t_down
let up_715_mv = 1000 * (v_up - 0.715)
let down_715_mv = 1000 * (v_down - 0.715)
let hyst_715_mv = up_715_mv - down_715_mv
echo "up_715_mv = $&up_715_mv"
echo "down_715_mv = $&down_715_mv"
echo "hyst_715_mv = $&hyst_715_mv"
destroy all

* DELAY WITH 10 MV OVERDRIVE
* Steps from 10 mV below the threshold to 10 mV above it and back, with 1 ns
* edges, timed from the input crossing the threshold. The slowest of the two
* thresholds is printed.
let rise = vector(2)
let fall = vector(2)
let index = 0
foreach level 0.09 0.715
  alter Vthreshold dc=$level
  alter @Vramp[pwl] = [ 0 -10m 1u -10m 1.001u 10m 2u 10m 2.001u -10m 3u -10m ]
  tran 0.1n 3u 0 1n
  meas tran t_rise when v(out)=v(half) rise=1 from=1u
  meas tran t_fall when v(out)=v(half) fall=1 from=2u
  let rise[index] = 1e9 * (t_rise - 1.0005u)
  let fall[index] = 1e9 * (t_fall - 2.0005u)
  let index = index + 1
end
let delay_ns = vecmax(rise)
let delay_fall_ns = vecmax(fall)
echo "delay_ns = $&delay_ns"
echo "delay_fall_ns = $&delay_fall_ns"
destroy all

* ATTACK RAMP
* vhold rises from 100 mV below the threshold at 2 mV/ns, about its slope at the
* 715 mV tap after a 21 dB step. The delay runs from the threshold crossing.
let attack = vector(2)
let index = 0
foreach level 0.09 0.715
  alter Vthreshold dc=$level
  alter @Vramp[pwl] = [ 0 -100m 1u -100m 1.1u 100m 2u 100m ]
  tran 0.1n 1.5u 0 1n
  meas tran t_ramp when v(out)=v(half) rise=1 from=1u
  let attack[index] = 1e9 * (t_ramp - 1.05u)
  let index = index + 1
end
let delay_ramp_ns = vecmax(attack)
echo "delay_ramp_ns = $&delay_ramp_ns"

* INPUT RANGE
* inp at 0.9 V over the lowest threshold, then at 0 V under the highest
alter Vthreshold dc=0.09
alter @Vramp[pwl] = [ 0 810m 1u 810m ]
tran 5n 1u 0 20n
meas tran range_high min v(out) from=0.5u to=1u
echo "range_high_v = $&range_high"
alter Vthreshold dc=0.715
alter @Vramp[pwl] = [ 0 -715m 1u -715m ]
tran 5n 1u 0 20n
meas tran range_low max v(out) from=0.5u to=1u
echo "range_low_v = $&range_low"

* POWER-DOWN
alter Ven dc=0
alter @Vramp[pwl] = [ 0 10m 1u 10m ]
tran 5n 1u 0 20n
meas tran current_off avg i(vcell) from=0.5u to=1u
meas tran out_off max v(out) from=0.5u to=1u
let off_na = -1e9 * current_off
echo "off_na = $&off_na"
echo "off_out_v = $&out_off"
.endc

.end
