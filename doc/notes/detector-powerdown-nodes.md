# Operating point lost in power-down with mismatch

The second mismatch sample of step_up and step_down at typical stopped at
time zero with "Transient op failed, timestep too small", and every node of
the last iteration was NaN. The first sample and the nominal run were fine.

## Cause

The benches start in power-down. In the detector, power-down turned off the
rectifiers' error-amplifier tails, their class-AB stacks and followers, the
cascoded signal-copy loads and the FVF pair, but left the nodes between those
devices with no path to a rail (the tail, gate and coupling nodes of each
rectifier, the load cascode sources, the signal-copy cascode sources, X of the
FVF pair and the rectifier reference). Their voltages were set only by
leakage, which the Newton iteration could not resolve for some mismatch
draws. The trouble node named by ngspice was the rectifier's tail. The same
nodes also leaked about 0.6 uA from VDD in power-down.

## Fix

Each of those nodes has a minimum-size switch to its off rail, on en or enb.
The rectifier cell takes en and enb as ports for this. The switches add about
1 fF to each node, which does not move the detector's figures. The class-AB
gates of the rectifiers are the exception, for the reason in the note on the
detector's wake-up.

## Nodes left on diodes and leakage

The switches above still left a few nodes hanging on an idle diode or on
leakage in power-down. At slow_cold a transient-fallback operating point put
the detector's pc at 2.52 V, each rectifier's output mirror node o at 2.61 V
and every comparator's mirror2 at 2.49 V. The powerdown_nodes bench, which
holds the detector, ladder, comparators and reference mux as the macro
connects them with en low, showed the rest: the rectifiers' start-up node gk
at 1.19 V, and in each comparator the tail at 1.15 V, common2, hyst_m and n1.
Gmin and source stepping both failed there.

Each of those nodes now has a minimum-size switch to a rail: pc, o and
mirror2 to vdd on en, and gk, q and the comparator's tail, n1, common2 and
hyst_m to vss on enb. The comparator's tail goes to vss rather than vdd,
because the input gates sit near ground in power-down and a tail held high
would conduct through the input pair.

With the switches the operating point converges without stepping at
slow_cold and at ss, -40 C, 3.6 V, and every node of these blocks sits
within 50 mV of a rail
(`signoff sim benches/blocks.toml powerdown_nodes --corner slow_cold`, and
with `--at vdd=3.6`, schematic). The current drawn from vdd by these blocks
together with the gain stage and input bias is 42 nA at fast_hot
(`--corner fast_hot`, schematic). The gain stage's CMFB nodes oa and tail,
which this bench showed at 2.85 V and 2.30 V at slow_cold, were tied to VDD
in the same round (see the note on floating nodes of the gain stage).
