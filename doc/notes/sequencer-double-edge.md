# Sequencer counted every clock edge twice

The first co-simulation of the sequencer raised READY 431 ns after power-down release instead of about 840 ns.

Cause: the input bridge had separate low and high thresholds, so each rising CLK edge went 0, X, 1 in the RTL. Verilog takes both 0 to X and X to 1 as a posedge, so the counter advanced on both halves of each rising edge.

Fix: the input bridge in spice/sequencer.spice has one threshold, half of VDDD. READY then rose 837 ns after release at typical.
