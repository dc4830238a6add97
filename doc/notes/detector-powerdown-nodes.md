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
