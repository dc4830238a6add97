whole macro, 21 dB upward input step, waveforms for the datasheet
.include mintide_harness.spice
.param t_release=20n
Vpd2 pd_again 0 0
Vamp amp 0 pwl(0 35.7m 1.2u 35.7m 1.201u 400m)

.control
save outp outn ready gain3 gain2 gain1 gain0
tran 0.1n 2.2u 0 0.2n
let out = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2

* WAVEFORMS
set wr_singlescale
set wr_vecnames
wrdata step_up out common ready gain3 gain2 gain1 gain0

* OUTPUT AMPLITUDE BEFORE AND AFTER THE STEP
meas tran vpp_before pp out from=1.1u to=1.2u
meas tran vpp_after pp out from=1.6u to=2.2u
echo "vpp_before = $&vpp_before"
echo "vpp_after = $&vpp_after"
.endc
.end
