# Run time of the whole circuit with the extracted core

## Failure

Once pga_core was simulated from its extracted layout, the whole sign-off no
longer finished in CI's time. In a `.ci/run` on a clean clone (2026-12-23,
08:12) step_up at slow_cold ran past signoff's 30-minute limit for one run,
levels and levels_ends at typical were still running at 24 minutes, and each
im3 run, 1.8 CPU minutes on the schematic, had taken 26 minutes without
finishing, on a machine that was also running other simulations at a lower
priority. That run was stopped after about 78 minutes.

## Cause

The sign-off's extraction gives every finger of every device its own
instance, and every coupling capacitor down to the smallest: 452 devices
(364 MOS) and 1467 capacitors for a core whose schematic has about 100
devices. Each MOS finger is a full PSP evaluation, and the coupling
capacitors fill the matrix.

Scratch decks made from the sign-off's own run folders, shortened, run with
`ngspice -b` beside other jobs; the figure is the user CPU time that
/usr/bin/time gave:

| deck | pga_core | CPU (s) |
|---|---|---|
| step_up, typical, first 0.6 us | schematic | 81 |
| | extracted, no capacitors | 138 |
| | extracted | 203 |
| step_up, slow_cold, first 0.6 us | schematic | 146 |
| | extracted | still running after 10 minutes of wall time, stopped |
| im3, typical, one code, 0.15 us | schematic | 15 |
| | extracted | over 105, stopped |
| | extracted, no capacitors | 77 |
| | extracted, fingers merged, all capacitors | 62 |
| | extracted, fingers merged, coupling from 0.5 fF | 17.5 |

ngspice's KLU solver (`.option klu`) on the extracted step_up deck was slower
than the default one (still running at more than twice the default's time,
stopped); a wider timestep bound (0.4 ns for 0.2 ns) saved 18 %, and was not kept, because it
changes what the cycle-by-cycle amplitude measures.

## Fix

layout/extract.tcl extracts the core as the sign-off does (flat, capacitance
only) with Magic's `ext2spice merge conservative`, which joins the parallel
fingers of one device into one instance with M, and `ext2spice cthresh 0.5`.
The kit's MOS subcircuits hand M to the model as its multiplier, and take
the mismatch sigma from the whole area (delvto over sqrt(m l w)), so a merged
device draws the mismatch of the drawn device. The Makefile then puts the
schematic's port order back, leaves out the capacitors to metal pieces that
reach no device (102 capacitors, whose floating metal made the operating
point singular), and sets pre_layout=0 on every MOS. The configuration points
the sign-off at this netlist (`extracted` on the pga_core cell), and the
sign-off checks that it matches the schematic and holds at least half of
Magic's capacitance.

The layout script labels every inner net as well as the ports, so that the
netlist keeps the schematic's names (loops, im3 and powerdown_op reach xp,
yp, cms, vcp, tail and oa).

## A first try that was wrong

Without pre_layout=0 the kit's models add their own estimate of the gate
overlap and fringe capacitance, which the extraction already holds. The
lowest code's bandwidth at slow_hot, 3 dB below its 71 MHz gain, fell from
162.3 MHz (sign-off's
extraction) to 147.6 MHz, and the 21 dB code from 20.52 to 20.16 dB. The
same happened with the fingers unmerged (147.5 MHz), which showed that
merging was not the cause.

## Agreement with the sign-off's own extraction

gain bench at slow_hot (`signoff sim signoff/mintide.toml gain --corner
slow_hot`):

| netlist | code 0 | code 1 | code 6 | code 7 (dB) | lowest-code bandwidth, 3 dB below the 71 MHz gain (MHz) |
|---|---|---|---|---|---|
| sign-off's extraction | -0.040 | 2.940 | 17.543 | 20.518 | 162.3 |
| layout/extract.tcl | -0.112 | 2.868 | 17.581 | 20.556 | 164.7 |

The differences (0.07 dB, 1.5 %) are what the capacitance left out (coupling
under 0.5 fF and the capacitors to floating metal) leaves; they were not
split between the two.

## Whole sign-off

With this netlist the whole `.ci/run` on a clean clone took 57 minutes of
wall time and 350 CPU minutes (2026-12-23, commit 0a80db6), against about 78
minutes without finishing before. That is still above the 30-minute aim; the
note on run times gives why, and the pending list holds it.

