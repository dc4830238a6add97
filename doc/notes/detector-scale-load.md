# Detector scale with the macro's load

The detector read 0.55 dB lower in the whole circuit than in its block bench,
and 0.56 dB low at fast_hot (797 mV at 400 mVpp against 849 mV). Both come
from effects that no resistor ratio sets.

## Block bench against the macro

The block bench loaded gp and gn with 100 fF for the gain stage and vhold with
240 fF, and fed the bias from an ideal 10 uA source. The detector benches now
include a common harness that connects the detector exactly as the macro
does: input_bias and pga_core on gp and gn with 150 fF on each output, the
bias block's cascoded output for ibias, and vhold into the four comparators
with the ladder and reference mux. Each level runs on its own gain code,
applied 0.2 us after the step as the code register would.

At 400 mVpp (code 0000) the reading moved by -0.13 dB, but at 36 mVpp (code
1111) by -0.49 dB. The gate swing itself is lower: M1 of the gain stage
follows its gate less well on the high-gain codes, where its source sees the
low degeneration, so its gate capacitance is less bootstrapped and the input
coupling divides more. The gate swing accounts for -0.46 of the -0.49 dB at
36 mVpp (typical), and for -0.16 of the -0.18 dB between the two loads at
400 mVpp at fast_hot. The rest (bias block, comparator load) was not split
further.

The whole circuit gives the same reading as the harness. At typical, 400 mVpp
and code 0000 read 835.3 mV in a whole-macro run (a scratch deck on
benches/mintide_harness.spice, 1.2 us) against 836.9 mV in the harness, both before the Rhold change below (-0.02 dB).

## Corners

A 400 mVpp and a 36 mVpp scratch deck on the harness (0.6 us each) split the
reading into the gate swing against the source, the FVF's X/G gain (alpha),
the signal copy against the degeneration current, and the rectified mean
against the copy's peak over pi. Schematic, before the Rhold change below:

| corner | vhold at 400 mVpp (mV) | gate / source | alpha | copy | rectifier | vhold at 36 mVpp (mV) | gate / source | rectifier |
|---|---|---|---|---|---|---|---|---|
| typical | 836.9 | 0.910 | 0.794 | 1.001 | 1.005 | 71.28 | 0.876 | 0.970 |
| slow_cold | 866.3 | 0.920 | 0.805 | 1.011 | 1.003 | 75.27 | 0.894 | 0.981 |
| slow_hot | 830.0 | 0.918 | 0.776 | 0.993 | 1.016 | 74.92 | 0.884 | 1.048 |
| fast_hot | 781.0 | 0.895 | 0.767 | 0.982 | 1.004 | 65.66 | 0.848 | 0.969 |

At fast_hot against typical the 400 mVpp reading loses 0.30 dB in alpha
(body effect and the FVF's source resistance against the degeneration), 0.14
dB in the input coupling (cap_cmim at bcs against the MOS gate capacitance)
and 0.16 dB in the signal copy, whose M2 carries part of the degeneration
current through its output conductance because its drain is X. At 36 mVpp the
coupling on code 1111 loses another 0.3 dB and the rectifier 0.3 dB. The
resistor ratio Rhold/Rdeg moves by under 0.03 dB over the four corners.

Alpha and the input coupling act on the gain stage in the same way, and its
gain at fast_hot is 0.33 dB low on code 0 and 0.95 dB low on code 7 (gain
bench, schematic). A detector that reads low selects more gain, so at the
code boundaries these shared parts largely cancel in the output amplitude.

## Rhold

Rhold was raised by 4.2 % (l = 140.55 um), which puts 400 mVpp 0.36 dB above
849 mV at typical and splits the typical 36 mVpp error between the two ends.
The readings against the nominal 849 mV and 76.4 mV are below. slow_cold and
fast_hot are from the detector_mismatch bench without mismatch on the present
netlist (`signoff sim benches/blocks.toml detector_mismatch --corner CORNER`,
schematic). typical and slow_hot are the scratch-deck readings above scaled by
the new Rhold, which at fast_hot and slow_cold agreed with the direct runs
within 0.03 dB.

| corner | vhold at 400 mVpp (mV) | against 849 mV (dB) | vhold at 36 mVpp (mV) | against 76.4 mV (dB) |
|---|---|---|---|---|
| typical | 872.3 | +0.23 | 74.30 | -0.24 |
| slow_cold | 902.6 | +0.53 | 78.71 | +0.26 |
| slow_hot | 865.1 | +0.16 | 78.09 | +0.19 |
| fast_hot | 814.1 | -0.37 | 68.27 | -0.98 |

The scale cannot be held within 0.3 dB of 849 mV at the four corners by the
detector alone. What is reachable without touching the gain stage is +0.53 to
-0.98 dB, set by alpha, the input coupling and the rectifier at 36 mVpp. The
threshold budget carries these measured figures.

detector_transfer on the present netlist at typical
(`signoff sim benches/blocks.toml detector_transfer --corner typical`,
schematic) reads 872.2 mV at 400 mVpp, 74.40 mV at 36 mVpp and 310.9 mV at
142 mVpp, with the 36 mVpp reading 0.47 dB low and the 142 mVpp reading
0.04 dB high against the 400 mVpp scale. Tau is 90.3 ns, attack 151 ns, decay
268 ns and the ripple 0.35 mVpp, under half the smallest hysteresis. The other
corners of detector_transfer were not rerun, because one run takes about 25
minutes with the macro's load on the shared machine.

## With the extracted core

The readings above were made with the schematic of pga_core before the
gain stage was re-set over temperature. With the present netlist, in the
detector harness with pga_core extracted
(`signoff sim benches/blocks.toml detector_mismatch -j 2 --corner typical,slow_cold,slow_hot,fast_hot`,
no mismatch, 2026-12-23, commit 79b942b):

| corner | vhold at 400 mVpp (mV) | against 849 mV (dB) | vhold at 36 mVpp (mV) | against 76.4 mV (dB) |
|---|---|---|---|---|
| typical | 901.0 | +0.52 | 78.64 | +0.25 |
| slow_cold | 928.3 | +0.78 | 82.54 | +0.67 |
| slow_hot | 891.1 | +0.42 | 81.43 | +0.55 |
| fast_hot | 846.6 | -0.02 | 72.94 | -0.40 |

Every reading has moved up, by 0.25 to 0.58 dB against the table above
(the least at 400 mVpp at slow_cold, the most at 36 mVpp at fast_hot). Most of the rise is the re-set gain stage's larger
input coupling (the last section). The spread over the corners is now +0.67 to
-0.40 dB at 36 mVpp (1.07 dB, against 1.24 dB before), and the scale is no
longer centred: the threshold budget misses its low side at slow_hot, and
a shorter Rhold is the estimate there (note on the threshold budget).

## Rhold shortened

Rhold (XRH) is 135.75 um instead of 140.55 um, 3.4 % shorter, so that the
readings are centred over the four corners. The same command at commit
0be68b0 (no mismatch, 2026-12-23, pga_core extracted):

| corner | vhold at 400 mVpp (mV) | against 849 mV (dB) | vhold at 36 mVpp (mV) | against 76.4 mV (dB) |
|---|---|---|---|---|
| typical | 870.4 | +0.22 | 75.97 | -0.05 |
| slow_cold | 896.8 | +0.48 | 79.75 | +0.37 |
| slow_hot | 860.9 | +0.12 | 78.68 | +0.25 |
| fast_hot | 817.8 | -0.33 | 70.46 | -0.70 |

Every reading moved down by 0.30 dB, as estimated from Rhold's length. The
spread at 36 mVpp is +0.37 to -0.70 dB, 1.07 dB, which is still more than
the 0.3 dB proportionality item that the budget first had; the threshold
budget carries the measured figure at each corner.

## Why the readings rose with the extracted core

Between the two tables above the gain stage was re-set over temperature,
which doubled the input coupling Cc from 4 pF to 8 pF (note on the gain
over corners), and pga_core came to be simulated from its layout. The
detector takes its signal from gp and gn, behind Cc, so a larger Cc loses
less to the divider with M1's gate capacitance, most on code 1111, where
M1's Cgd is multiplied by the Y swing. One run with Cc at 4 pF on a scratch
copy of commit 0be68b0 (XCCP and XCCN 51.6 um square, not committed;
`signoff sim benches/blocks.toml detector_mismatch --corner typical`)
read 72.56 mV at 36 mVpp and 841.0 mV at 400 mVpp, against 75.97 mV and
870.4 mV with 8 pF: Cc accounts for 0.40 dB of the 0.49 dB rise at 36 mVpp
and 0.30 dB of the 0.28 dB rise at 400 mVpp at typical. The rest, within
0.1 dB, was not split between the layout and the other changes of the
re-set. The other corners were not run with 4 pF.
