whole macro, settled output from 400 down to 35.7 mVpp every 1.5 dB
.include mintide_harness.spice
.param t_release=20n
Vpd2 pd_again 0 0
* The first level is held 1.9 us, through the wake-up; every other level is
* held 0.7 us and judged over its last 0.3 us, from 0.4 us after the change.
* At typical each level's one code change came within 215 ns of the change
* and the amplitude was within 2% of its settled value by 225 ns (this deck
* with its waveforms written). Holds of 0.9 us, in the whole sign-off before
* the bias block's start-up source, gave the same settled codes and vpp_min
* and vpp_max within 0.15 mV.
Vamp amp 0 pwl(
+ 0 400.00m 1.899u 400.00m 1.900u 336.56m 2.599u 336.56m
+ 2.600u 283.18m 3.299u 283.18m 3.300u 238.26m 3.999u 238.26m
+ 4.000u 200.47m 4.699u 200.47m 4.700u 168.68m 5.399u 168.68m
+ 5.400u 141.93m 6.099u 141.93m 6.100u 119.42m 6.799u 119.42m
+ 6.800u 100.48m 7.499u 100.48m 7.500u 84.54m 8.199u 84.54m
+ 8.200u 71.13m 8.899u 71.13m 8.900u 59.85m 9.599u 59.85m
+ 9.600u 50.36m 10.299u 50.36m 10.300u 42.37m 10.999u 42.37m
+ 11.000u 35.65m 11.699u 35.65m)

.control
save vddd outp outn gain3 gain2 gain1 gain0
tran 0.1n 11.700u 0 0.2n
let out = v(outp) - v(outn)
let logic_half = mean(v(vddd))/2
let period = 1/71e6
let vpp_min = 10
let vpp_max = 0
let changes = 0
foreach t_end 1.899u 2.599u 3.299u 3.999u 4.699u 5.399u 6.099u 6.799u 7.499u 8.199u 8.899u 9.599u 10.299u 10.999u 11.699u
  let t_start = $t_end - 0.3u

* OUTPUT AMPLITUDE, CYCLE BY CYCLE
  let t1 = t_start
  while t1 < $t_end - period
    let t2 = t1 + period
    meas tran cycle pp out from=$&t1 to=$&t2
    if cycle < vpp_min
      let vpp_min = cycle
    end
    if cycle > vpp_max
      let vpp_max = cycle
    end
    let t1 = t2
  end

* GAIN CHANGES AFTER SETTLING
* Window sums rather than meas, because a quiet logic pin gives an exact zero.
  let inside = (time ge $&t_start) * (time le $t_end)
  let bits = 0
  foreach pin gain3 gain2 gain1 gain0
    let pin_high = vecmax(v($pin)*inside)
    let pin_low = vecmin(v($pin) + (1 - inside)*10)
    if pin_high - pin_low > logic_half
      let changes = changes + 1
    end
    let bits = 2*bits + (pin_low gt logic_half)
  end
  echo "level ending $t_end: settled code $&bits"
end
echo "vpp_min = $&vpp_min"
echo "vpp_max = $&vpp_max"
echo "gain_changes = $&changes"
.endc
.end
