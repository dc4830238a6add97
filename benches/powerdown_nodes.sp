Detector, comparators, ladder and reference mux in power-down: levels of once-floating nodes and supply current
.include ../spice/input_bias.spice
.include ../spice/pga_core.spice
.include ../spice/detector.spice
.include ../spice/comparator.spice
.include ../spice/ladder.spice
.include ../spice/ref_mux.spice

* SUPPLIES, BIAS LINES AND CONTROL IN POWER-DOWN
Vdd vdd 0 {vdd}
* the open bias inputs hang on a supply of their own, so off_na is the blocks alone
Vbench vbench 0 {vdd}
Ven en 0 0
Vclear clear 0 {vdd}
Vref vref_src 0 1.2
Rref vref_src vref 100
Rbias_det vbench ib_det 1g
Rbias_c0 vbench ib_c0 1g
Rbias_c1 vbench ib_c1 1g
Rbias_c2 vbench ib_c2 1g
Rbias_c3 vbench ib_c3 1g
Rbias_in vbench ib_in 1g
Rbias_core vbench ib_core 1g

* INPUT AND GAIN STAGE GATES
Rsp inp 0 500
Rsn inn 0 500
Xin vdd 0 inp inn gp gn ib_in en hr input_bias
Xcore vdd 0 gp gn outp outn 0 0 0 0 vdd ib_core en 0 pga_core

* DETECTOR, LADDER AND COMPARATORS AS IN THE MACRO
Xdet vdd 0 gp gn vhold clear ib_det en detector
Xladder vref 0 en t0 t1 t2 t3 t4 t5 t6 ladder
Xc0 vdd 0 vhold t1 h0 ib_c0 en comparator
Xc1 vdd 0 vhold t3 h1 ib_c1 en comparator
Xc2 vdd 0 vhold t5 h2 ib_c2 en comparator
Xmux vdd 0 t0 t2 t4 t6 h0 h1 h2 ref3 ref_mux
Xc3 vdd 0 vhold ref3 h3 ib_c3 en comparator

.control
op
print all

* LEVELS ONCE FLOATING, AND THE SUPPLY CURRENT
let pc_v = v(xdet.pc)
let rect_o_v = v(xdet.xrp.o)
let rect_gk_v = v(xdet.xrp.gk)
let mirror2_v = v(xc0.mirror2)
let tail_v = v(xc0.tail)
let common2_v = v(xc0.common2)
let hyst_m_v = v(xc0.hyst_m)
let off_na = -i(vdd)*1e9
echo "pc_v = $&pc_v"
echo "rect_o_v = $&rect_o_v"
echo "rect_gk_v = $&rect_gk_v"
echo "mirror2_v = $&mirror2_v"
echo "comparator_tail_v = $&tail_v"
echo "common2_v = $&common2_v"
echo "hyst_m_v = $&hyst_m_v"
echo "off_na = $&off_na"
.endc
.end
