whole macro, 21 dB upward input step
.include mintide_harness.spice
.param t_release=20n
Vpd2 pd_again 0 0
Vamp amp 0 pwl(0 35.7m 1.2u 35.7m 1.201u 400m)

.control
save vdd vddd outp outn clk xdut.h0 xdut.h1 xdut.h2 xdut.h3 gain3 gain2 gain1 gain0
tran 0.1n 2.2u 0 0.2n
let out = v(outp) - v(outn)

* LAST COMPARATOR EDGE AND ITS SAMPLING CLOCK
* The deck runs one clock phase. The judged window opens early by the part
* of the clock period that this phase left unused, which covers every phase.
let half = mean(v(vdd))/2
let logic_half = mean(v(vddd))/2
let t_last = 1.2u
let edge0 = 0
let edge1 = 0
let edge2 = 0
let edge3 = 0
meas tran edge0 when v(xdut.h0)=half cross=last from=1.2u
meas tran edge1 when v(xdut.h1)=half cross=last from=1.2u
meas tran edge2 when v(xdut.h2)=half cross=last from=1.2u
meas tran edge3 when v(xdut.h3)=half cross=last from=1.2u
if edge0 > t_last
  let t_last = edge0
end
if edge1 > t_last
  let t_last = edge1
end
if edge2 > t_last
  let t_last = edge2
end
if edge3 > t_last
  let t_last = edge3
end
meas tran sample_edge when v(clk)=logic_half rise=1 from=$&t_last
let unused = 31.25n - (sample_edge - t_last)
let t_from = 1.2u + 400n - unused
let t_to = 1.2u + 1u

* OUTPUT AMPLITUDE, CYCLE BY CYCLE
let period = 1/71e6
let vpp_min = 10
let vpp_max = 0
let t1 = t_from
while t1 < t_to - period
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
let window_ns = (t_from - 1.2u)*1e9
let wait_ns = (sample_edge - t_last)*1e9
echo "vpp_min = $&vpp_min"
echo "vpp_max = $&vpp_max"
echo "window_start_ns = $&window_ns"
echo "sample_wait_ns = $&wait_ns"
.endc
.end
