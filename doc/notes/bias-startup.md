# Bias distribution stuck at zero current after power-down

The first whole-circuit power run drew 21 uA from VDD with bias_en high. The
bias block's own bench had passed, because it started from an operating point
with the block already enabled.

## Cause

The NMOS cascode gate vbnc is made by a diode fed from the PMOS line, and the
PMOS line only carries current once the NMOS cascode conducts. Power-down pulls
vbnc to VSS and vbp to VDD, which is exactly the zero-current state of that
loop, so the block stayed there after release. IREF still sat at 0.92 V and
every output was near 0 V.

## Fix

A weak PMOS (0.5/20 um, gate on enb) puts about 2 uA into vbnc while the block
is enabled, and is off in power-down. The bias_lines bench now starts in
power-down and releases at 200 ns. The outputs reach 90% of their final
current 94 ns after release at typical, 103 ns at slow_cold and 93 ns at
fast_hot (schematic, `make blocks` run of bias_lines). The kick moves vbnc a
little and leaves the output currents within 1% of their earlier values.
