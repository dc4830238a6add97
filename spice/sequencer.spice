* The sequencer's RTL runs in Icarus through d_cosim. The bridges stand for
* its standard-cell inputs and outputs on VDDD. The input threshold is one
* level, because a band between two would pass X to the RTL, and a 0-X-1
* edge is two posedges there.
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer"]
.model sequencer_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model sequencer_out dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n

.subckt sequencer clk pd freeze l3 l2 l1 l0 bias_en hold_clear ready g3 g2 g1 g0
Ain [clk pd freeze l3 l2 l1 l0] [dclk dpd dfreeze dl3 dl2 dl1 dl0] sequencer_in
Aseq [dclk dpd dfreeze dl3 dl2 dl1 dl0] [dbias_en dhold_clear dready dg3 dg2 dg1 dg0] sequencer_rtl
Aout [dbias_en dhold_clear dready dg3 dg2 dg1 dg0] [bias_en hold_clear ready g3 g2 g1 g0] sequencer_out
.ends
