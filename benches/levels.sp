whole macro, settled output from 400 down to 35.7 mVpp every 1.5 dB
.include mintide_harness.spice
.param t_release=20n
Vpd2 pd_again 0 0
* each level is held 0.9 us and judged over its last 0.3 us
Vamp amp 0 pwl(
+ 0 400.00m 1.899u 400.00m 1.900u 336.56m 2.799u 336.56m
+ 2.800u 283.18m 3.699u 283.18m 3.700u 238.26m 4.599u 238.26m
+ 4.600u 200.47m 5.499u 200.47m 5.500u 168.68m 6.399u 168.68m
+ 6.400u 141.93m 7.299u 141.93m 7.300u 119.42m 8.199u 119.42m
+ 8.200u 100.48m 9.099u 100.48m 9.100u 84.54m 9.999u 84.54m
+ 10.000u 71.13m 10.899u 71.13m 10.900u 59.85m 11.799u 59.85m
+ 11.800u 50.36m 12.699u 50.36m 12.700u 42.37m 13.599u 42.37m
+ 13.600u 35.65m 14.499u 35.65m)

.control
save vddd outp outn gain3 gain2 gain1 gain0
tran 0.1n 14.500u 0 0.2n
let out = v(outp) - v(outn)
let logic_half = mean(v(vddd))/2
let period = 1/71e6
let vpp_min = 10
let vpp_max = 0
let changes = 0
foreach t_end 1.899u 2.799u 3.699u 4.599u 5.499u 6.399u 7.299u 8.199u 9.099u 9.999u 10.899u 11.799u 12.699u 13.599u 14.499u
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
