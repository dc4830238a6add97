whole macro, power-down release to ready
.include mintide_harness.spice
* two wake-ups in one run: no input, then 36 mVpp
.param t_release=20n
Vpd2 pd_again 0 pwl(0 0 1.2u 0 1.201u {vddd} 1.3u {vddd} 1.301u 0)
Vamp amp 0 pwl(0 0 1.25u 0 1.251u 36m)

.control
save vdd vddd outp outn ready gain3 gain2 gain1 gain0 pd
tran 0.1n 2.4u 0 0.2n
let logic_half = mean(v(vddd))/2
let ready_worst = 0
let cm_worst = 0
let code_ok = 1
foreach wake 1 2
  meas tran t_pd when v(pd)=logic_half fall=$wake
  meas tran t_ready when v(ready)=logic_half rise=$wake

* JUDGED AT READY'S RISING EDGE
  let t_cm = t_ready - 1/71e6
  let t_before = t_ready - 5n
  let t_after = t_ready + 5n
  meas tran cmp avg v(outp) from=$&t_cm to=$&t_ready
  meas tran cmn avg v(outn) from=$&t_cm to=$&t_ready
  let cm_error = abs((cmp + cmn)/2 - 0.75*mean(v(vdd)))*1e3
  meas tran g3 max v(gain3) from=$&t_before to=$&t_after
  meas tran g2 max v(gain2) from=$&t_before to=$&t_after
  meas tran g1 max v(gain1) from=$&t_before to=$&t_after
  meas tran g0 max v(gain0) from=$&t_before to=$&t_after
  let ready_ns = (t_ready - t_pd)*1e9
  echo "wake-up $wake: ready $&ready_ns ns, common-mode error $&cm_error mV, gain pins $&g3 $&g2 $&g1 $&g0 V"
  if ready_ns > ready_worst
    let ready_worst = ready_ns
  end
  if cm_error > cm_worst
    let cm_worst = cm_error
  end
  foreach pin g3 g2 g1 g0
    if $pin > logic_half
      let code_ok = 0
    end
  end
end
echo "ready_ns = $&ready_worst"
echo "cm_error_mv = $&cm_worst"
echo "reset_code_ok = $&code_ok"
.endc
.end
