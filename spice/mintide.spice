.include bias.spice
.include pga.spice
.include detector.spice
.include ladder.spice
.include comparator.spice
.include ref_mux.spice
.include level_down.spice
.include level_up.spice
.include switch_gate.spice
.include sequencer.spice

.subckt mintide vdd vddd vss inp inn outp outn iref vref clk pd freeze ready gain3 gain2 gain1 gain0 trim3 trim2 trim1 trim0

* BIAS AND SIGNAL PATH
Xbias vdd vss iref en enb clearb ib_input ib_core ib_detector ib_c0 ib_c1 ib_c2 ib_c3 ib_switch_gate bias
Xpga vdd vss vsw inp inn gp gn outp outn k d2 d1 d0 ib_input ib_core en hr pga
Xgate vdd vss hr ib_switch_gate en enb tr3 tr2 tr1 tr0 tr3b tr2b tr1b tr0b vsw switch_gate
Xdetector vdd vss gp gn vhold clear ib_detector en detector

* THRESHOLDS AND COMPARATORS
Xladder vref vss en t0 t1 t2 t3 t4 t5 t6 ladder
Xc0 vdd vss vhold t1 h0 ib_c0 en comparator
Xc1 vdd vss vhold t3 h1 ib_c1 en comparator
Xc2 vdd vss vhold t5 h2 ib_c2 en comparator
Xmux vdd vss t0 t2 t4 t6 h0 h1 h2 ref3 ref_mux
Xc3 vdd vss vhold ref3 h3 ib_c3 en comparator

* LOGIC
Xdown0 vdd vddd vss h0 l0 level_down
Xdown1 vdd vddd vss h1 l1 level_down
Xdown2 vdd vddd vss h2 l2 level_down
Xdown3 vdd vddd vss h3 l3 level_down
Xseq clk pd freeze l3 l2 l1 l0 bias_en hold_clear ready gain3 gain2 gain1 gain0 sequencer
Xup_en vdd vddd vss bias_en en enb level_up
Xup_clear vdd vddd vss hold_clear clear clearb level_up
Xup_k vdd vddd vss gain3 k kb level_up
Xup_d2 vdd vddd vss gain2 d2 d2b level_up
Xup_d1 vdd vddd vss gain1 d1 d1b level_up
Xup_d0 vdd vddd vss gain0 d0 d0b level_up

* TRIM, STATIC
Xup_tr3 vdd vddd vss trim3 tr3 tr3b level_up
Xup_tr2 vdd vddd vss trim2 tr2 tr2b level_up
Xup_tr1 vdd vddd vss trim1 tr1 tr1b level_up
Xup_tr0 vdd vddd vss trim0 tr0 tr0b level_up
.ends
