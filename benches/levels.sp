whole macro, settled output from 400 down to 35.7 mVpp every 1.5 dB
.include mintide_harness.spice
.param t_release=20n
Vpd2 pd_again 0 0
* The first level is held 1.4 us, through the wake-up; at 400 mVpp the reset
* code is already the settled code. Every other level is held 0.6 us and
* judged over its last 0.25 us, from 0.35 us after the change. At typical
* each level's one code change came within 215 ns of the change and the
* amplitude was within 2% of its settled value by 225 ns (this deck with its
* waveforms written, at 0.7 us a level). Holds of 0.7 us gave the same settled
* codes and vpp_min and vpp_max within 0.1 mV.
Vamp amp 0 pwl(
+ 0 400.00m 1.399u 400.00m 1.400u 336.56m 1.999u 336.56m
+ 2.000u 283.18m 2.599u 283.18m 2.600u 238.26m 3.199u 238.26m
+ 3.200u 200.47m 3.799u 200.47m 3.800u 168.68m 4.399u 168.68m
+ 4.400u 141.93m 4.999u 141.93m 5.000u 119.42m 5.599u 119.42m
+ 5.600u 100.48m 6.199u 100.48m 6.200u 84.54m 6.799u 84.54m
+ 6.800u 71.13m 7.399u 71.13m 7.400u 59.85m 7.999u 59.85m
+ 8.000u 50.36m 8.599u 50.36m 8.600u 42.37m 9.199u 42.37m
+ 9.200u 35.65m 9.799u 35.65m)

.control
save vddd outp outn gain3 gain2 gain1 gain0
tran 0.1n 9.800u 0 0.2n
let out = v(outp) - v(outn)
let logic_half = mean(v(vddd))/2
let period = 1/71e6
let vpp_min = 10
let vpp_max = 0
let changes = 0
foreach t_end 1.399u 1.999u 2.599u 3.199u 3.799u 4.399u 4.999u 5.599u 6.199u 6.799u 7.399u 7.999u 8.599u 9.199u 9.799u
  let t_start = $t_end - 0.25u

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
