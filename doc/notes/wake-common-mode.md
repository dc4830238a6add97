# Output common mode at READY with the extracted core

## Failure (fixed)

With pga_core simulated from its extracted layout (layout/extract.tcl), the
wake bench misses the wake_common_mode row at slow_cold: the output common
mode, averaged over the 71 MHz period before READY rises, sits 65.9 mV from
0.75 VDD on the first wake-up (no input) and 24.9 mV on the second (36 mVpp),
against at most 20 mV. The other corners pass, slow_hot by little.

| corner | first wake-up (mV) | second wake-up (mV) | view |
|---|---|---|---|
| typical | 4.30 | 3.94 | extracted core |
| slow_cold | 65.86 | 24.91 | extracted core |
| slow_hot | 18.03 | 16.64 | extracted core |
| fast_hot | 1.51 | 1.36 | extracted core |
| slow_cold | 9.80 | 8.57 | schematic |

The extracted rows are from the whole sign-off that `.ci/run` made on a
clean clone on 2026-12-23 (commit 0a80db6, `signoff run
signoff/mintide.toml`). The schematic row is from `signoff sim
signoff/mintide.toml wake --corner slow_cold --schematic` on the same
netlists.

## Cause

The waveforms of one wake-up at slow_cold (the sign-off's own wake run
folder, rerun in ngspice with more nodes saved and stopped at 1.1 us, once
with the extracted core and once with the schematic in its place) show the
same sequence on both netlists. The bias block is up about 200 ns after PD
falls. pga_core's ibias pin then charges from 10 uA alone: the two 1 pF
k hand-over capacitors and the gates of the sinks, the complement sources and
the line mirrors make about 3 pF, so the pin reaches 1.0 V only at 500 ns and
is still rising at READY (1.26 V at 850 ns). vbp, then the cascode line vcn,
follow it, and the mirror's current arrives at the outputs at 700 to 800 ns,
while the CMFB output vcp still sits at VDD from the time that the outputs
were pulled up by RL alone. The outputs fall to 1.79 V at 800 ns, and the
common-mode loop is still pulling them back as READY rises. The extracted
core is a few tens of nanoseconds later in this sequence than the schematic
(vbp 1.05 V against 0.98 V at 840 ns), which is enough to miss the row. The
cause is the slow charge of the ibias line, not the layout.

## Fix

The bias block gives the core's line a half unit more, 5 uA, while
hold_clear is high, which is the first eight clocks after bias_en (250 ns).
The extra source is a cascoded half unit behind a PMOS switch whose gate is
the macro's clearb, so it is off once the clear ends and carries no current
in power-down (vbp is at VDD there). A full unit was not tried: by
estimate it would drive the line past its final voltage at the fast
corners, and the diode with its 29.7 kOhm degeneration would take about
140 ns to let it back. The
sequencer's count is unchanged, so READY still rises 827 ns after PD falls.

| corner | first wake-up (mV) | second wake-up (mV) | view |
|---|---|---|---|
| typical | 2.40 | 2.09 | extracted core |
| slow_cold | 6.42 | 5.33 | extracted core |
| slow_hot | 12.52 | 11.05 | extracted core |
| fast_hot | 0.02 | 0.12 | extracted core |

From `signoff sim signoff/mintide.toml wake -j 4` with the fix. The whole
sign-off that `.ci/run` made on a clean clone at commit 79b942b, with the
power-down pull-ups below, gave the same figures to 0.04 mV (12.52 mV at
slow_hot, 6.38 mV at slow_cold, first wake-up). At
slow_hot the common mode is still 13 mV low 840 ns after PD falls and tends
to 5 mV low by 1.2 us (the same run, rerun in ngspice with the waveforms
written), so the hot corner is now the closest to the row, at 63% of it.

## A floating node in the fix

The first form of the half unit had its switch at the source and no path
of its own for the node between the half unit and its cascode (kc1). In
power-down both are off, so kc1 was set by leakage alone. The whole-circuit
runs of the wake bench and of `make crossings` found their operating point,
but in `make mismatch` the third mismatch sample of levels_ends at typical
(seed 1) found none ('Transient op failed, timestep too small'). The same
run folder with only `op` in place of the transient failed in the same way,
and converged by gmin stepping in 4.5 s once kc1 had a minimum PMOS to VDD
on en. kc1 and the switch's node ks1 now have one each (XKZ1, XKZ2), as the
other power-down nodes do (note on the power-down operating point). The
devices are off while en is high, and the whole sign-off after the change
gave the wake figures above again.
