# Output common mode at READY with the extracted core

## Failure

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

## What is known

READY rises 826 ns after PD falls at every corner, set by the sequencer's
count. The schematic settles within 10 mV there at slow_cold, the extracted
core does not, and the first wake-up, from a cold start of every bias line,
is worse than the second. So the extracted capacitance slows the start-up of
the gain stage's common mode at -40 C, where the CMFB loop and the bias lines
are slowest. Which node holds it back (the CMFB tail and vcp lines with their
wiring, the bypass capacitors on ibias, vbp and the cascode line, or the
output nodes) has not been traced yet.

## Not done yet

The fix is not made. Candidates, to be tried in this order: a waveform of
cms, vcp, the bias lines and the outputs over the first microsecond at
slow_cold on both netlists, to find the slow node; then either a faster
start of that node (a start-up pull during the wake count) or a longer count
before READY, which the wake_ready row allows (827 ns against 1000 ns). The
row stays in the pending list with its figure.
