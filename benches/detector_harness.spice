* The detector as the macro loads it: gain stage and input coupling on gp and
* gn, its bias from the bias block, and vhold into the four comparators with
* the ladder and reference mux. Each deck drives node amp (source EMF in Vpp),
* clear, and the gain code nodes sd0, sd1, sd2, sk and skb.
.include ../spice/bias.spice
.include ../spice/input_bias.spice
.include ../spice/pga_core.spice
.include ../spice/detector.spice
.include ../spice/ladder.spice
.include ../spice/comparator.spice
.include ../spice/ref_mux.spice

* SUPPLIES
* The detector has a supply of its own, so its current is read alone. The
* bench currents have one too.
Vdd vdd 0 {vdd}
Vsys vsys 0 {vdd}
Vbench vbench 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Iref vbench iref 20u
Vref vref_src 0 1.2
Rref vref_src vref 100

* INPUT, 500 OHM PER SIDE
Bsrcp srcp 0 V={vdd/2 + v(amp)/4*sin(2*pi*71e6*time)}
Bsrcn srcn 0 V={vdd/2 - v(amp)/4*sin(2*pi*71e6*time)}
Rsp srcp inp 500
Rsn srcn inn 500

* BIAS AND GAIN STAGE
* clearb high: the core line's start-up boost is off, as after the wake count
Xbias vsys 0 iref en enb vsys ib_input ib_core ib_detector ib_c0 ib_c1 ib_c2 ib_c3 ib_switch_gate bias
Xin vsys 0 inp inn gp gn ib_input en hr input_bias
* The gain stage is here as the load on gp and gn. Its gates and vsw are tied
* to VDD rather than to switch_gate, which leaves that load close to the
* macro's but not equal to it.
Xcore vsys 0 gp gn outp outn sd0 sd1 sd2 sk skb ib_core en vsys pga_core
Cop outp 0 150f
Con outn 0 150f

* DETECTOR
Xdut vdd 0 gp gn vhold clear ib_detector en detector

* THRESHOLDS AND COMPARATORS
Xladder vref 0 en t0 t1 t2 t3 t4 t5 t6 ladder
Xc0 vsys 0 vhold t1 h0 ib_c0 en comparator
Xc1 vsys 0 vhold t3 h1 ib_c1 en comparator
Xc2 vsys 0 vhold t5 h2 ib_c2 en comparator
Xmux vsys 0 t0 t2 t4 t6 h0 h1 h2 ref3 ref_mux
Xc3 vsys 0 vhold ref3 h3 ib_c3 en comparator
Ch0 h0 0 20f
Ch1 h1 0 20f
Ch2 h2 0 20f
Ch3 h3 0 20f
