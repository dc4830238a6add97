whole macro, settled output at 400, 142 and 36 mVpp
.include mintide_harness.spice
.param t_release=20n
Vpd2 pd_again 0 0
* each level is held 0.9 us and judged over its last 0.3 us
Vamp amp 0 pwl(
+ 0 400.00m 1.899u 400.00m 1.900u 142.00m 2.799u 142.00m
+ 2.800u 36.00m 3.699u 36.00m)

.control
save vddd outp outn gain3 gain2 gain1 gain0
tran 0.1n 3.700u 0 0.2n
let out = v(outp) - v(outn)
let logic_half = mean(v(vddd))/2
let period = 1/71e6
let vpp_min = 10
let vpp_max = 0
let changes = 0
foreach t_end 1.899u 2.799u 3.699u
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
