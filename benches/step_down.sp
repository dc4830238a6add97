whole macro, 21 dB downward input step
.include mintide_harness.spice
.param t_release=20n
Vpd2 pd_again 0 0
Vamp amp 0 pwl(0 400m 1.2u 400m 1.201u 35.7m)

.control
save outp outn
tran 0.1n 3.7u 0 0.2n
let out = v(outp) - v(outn)

* OUTPUT AMPLITUDE, CYCLE BY CYCLE, 2 TO 2.5 US AFTER THE STEP
let period = 1/71e6
let vpp_min = 10
let vpp_max = 0
let t1 = 3.2u
while t1 < 3.7u - period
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
echo "vpp_min = $&vpp_min"
echo "vpp_max = $&vpp_max"
.endc
.end
