# Threshold budget at the 90 mV tap

The lowest boundary (-19.5 dB, between the 18 and 21 dB codes) is where every
millivolt of error weighs most. Its trip is set by comparator h3 against tap
t0 while d = 111, with the gain stage on code 0111 or 1111. The output limits
leave 1.42 dB for errors on the high side and 1.60 dB on the low side.

## Items

Each item below was measured on the schematic at the four corners, and the worst
corner is named.

| item | worst high-side figure | corner | run |
|---|---|---|---|
| comparator offset, 3 sigma | 0.46 dB (sigma 1.64 mV) | fast_hot | comparator_offset, 2 samples of 30 instances |
| comparator centre | 0.04 dB (+0.39 mV) | fast_hot | comparator_offset |
| hysteresis, half | 0.14 dB (1.45 mV) | fast_hot | comparator_offset |
| ladder, t0 against 90 mV | 0.03 dB | slow_hot | ladder_taps |
| detector scale and proportionality at 36 mVpp | 0.98 dB low | fast_hot | detector_mismatch without mismatch |
| detector mismatch, 3 sigma at 36 mVpp | 0.23 dB (sigma 0.078 dB), 0.26 dB over 14 samples | typical | detector_mismatch, 10 samples |
| gain, codes 0111 and 1111 | 0.55 dB high | slow_cold | gain |

Commands (schematic):
`signoff sim benches/blocks.toml comparator_offset --corner CORNER --samples 2 --seed 1`,
`signoff sim benches/blocks.toml ladder_taps --corner CORNER`,
`signoff sim benches/blocks.toml detector_mismatch --corner typical --samples 10 --seed 1`,
`signoff sim signoff/mintide.toml gain --corner CORNER`.
The detector readings are in the note on the detector scale with the macro's
load.

Added linearly with each item at its own worst corner the sum is 2.44 dB,
which does not close against 1.42 dB.

## Per corner

The corners do not meet at one worst case. The detector reads low at the corners
where the gain stage's gain is low, because both lose the same FVF gain alpha
and the same input coupling. A low reading selects more gain, so the two
cancel in part at the boundary. The table adds the items with their signs at
each corner. Each column gives the item's effect on the output at the boundary
in dB (positive raises it). The high side counts the trip high and the low
side the trip low, and the gain column gives the higher and the lower of
codes 0111 and 1111. The detector mismatch was sampled at typical only and is
used at every corner. The gain bench still loads gp and gn with its 150 fF
estimate of the detector.

| corner | comparator, centre and hysteresis, high / low | ladder | detector | detector mismatch | gain, high / low | high side | low side |
|---|---|---|---|---|---|---|---|
| typical | 0.55 / 0.56 | 0.03 | +0.24 | 0.23 | +0.11 / +0.03 | 1.16 | 0.56 |
| slow_cold | 0.48 / 0.55 | 0.03 | -0.26 | 0.23 | +0.55 / +0.48 | 1.03 | 0.60 |
| slow_hot | 0.52 / 0.61 | 0.03 | -0.19 | 0.23 | -0.55 / -0.62 | 0.04 | 1.69 |
| fast_hot | 0.64 / 0.56 | 0.03 | +0.98 | 0.23 | -0.87 / -0.95 | 1.01 | 0.80 |

The high side closes at every corner this way, and the low side is short at
slow_hot by the gain stage's low gain there. The per-corner sum rests on the
gain stage staying as it is. If the gain stage is corrected over temperature
alone, the detector's 0.98 dB at fast_hot is no longer offset and the high
side there rises to about 1.88 dB. Any correction of alpha or of the input
coupling should therefore act on the detector's FVF as well, for example
through the detector's own FVF current.

## What is left

- The detector's corner spread (+0.5 to -1.0 dB) comes from alpha, the input
  coupling on the high-gain codes, the signal copy's output conductance and
  the rectifier at small inputs, none of them a resistor ratio.
- Halving the comparator offset needs input devices of four times the area,
  which adds about 0.9 pF to vhold (75 fF a comparator today, from a scratch
  AC run) and slows the n1 pole. The comparator delay is already 20 to 21 ns
  at slow_hot against the 20 ns share of the attack budget. Raising the taps
  and the detector scale together by 1.4 (t0 at 126 mV, t6 at 1.0 V, a
  391-unit ladder) would cut the comparator items by 0.17 dB at no cost in
  speed. Neither was done.

## Re-summed with the extracted core

The gain stage was re-set over temperature and pga_core is now simulated
from its extracted layout, so the detector and gain items were measured
again; the others were not, because neither the comparator, the ladder nor
their benches changed since.

- Detector: `signoff sim benches/blocks.toml detector_mismatch -j 2 --corner typical,slow_cold,slow_hot,fast_hot`
  (no mismatch), 2026-12-23 at commit 79b942b, detector harness with
  pga_core extracted.
- Gain, codes 0111 and 1111 (the gain bench's codes 6 and 7): the whole
  sign-off at commit 79b942b (README results).
- Comparator, ladder and detector mismatch: as in the table above; the
  detector's 3 sigma (0.23 dB) is still the one from ten samples at
  typical on the schematic core; new samples on the present circuit were
  started and stopped before they ended (note on mismatch).

| corner | detector at 36 / 400 mVpp against 76.4 / 849 mV (dB) | detector effect | gain, high / low | high side | low side |
|---|---|---|---|---|---|
| typical | +0.25 / +0.52 | -0.25 | +0.27 / +0.27 | 0.83 | 0.81 |
| slow_cold | +0.67 / +0.78 | -0.67 | +0.44 / +0.44 | 0.51 | 1.04 |
| slow_hot | +0.55 / +0.42 | -0.55 | -0.42 / -0.44 | -0.19 | **1.87** |
| fast_hot | -0.40 / -0.02 | +0.40 | -0.35 / -0.36 | 0.95 | 0.77 |

The high side now closes at every corner (0.95 dB at worst against 1.42
dB). The low side misses at slow_hot by 0.27 dB (1.87 dB against 1.60 dB):
there the detector reads 0.55 dB high at 36 mVpp, where it read 0.19 dB
high before, and the gain is 0.44 dB low, so both select an output below
its centre. Added linearly, each item at its own worst corner, the sums are
1.74 dB (high) and 1.98 dB (low).

The detector now reads high at three corners of four. Since vhold is Rhold
times the rectified current, a shorter Rhold moves every reading down by
the same ratio: 3.4 % less (about 0.30 dB) would give, by the table above,
a low side of 1.57 dB at slow_hot and a high side of 1.25 dB at fast_hot,
and close both at the four corners. It is an estimate from these runs, not
a run; the change was not made, because every whole-circuit row would then
need the whole sign-off again. The item stays in the pending list.

The rows that the budget serves are met with margin at every corner and
crossing: the least settled output is 0.385 Vpp at slow_hot in levels_ends
and 0.382 Vpp at ff, 125 C, 3.0 V (note on the corner crossings), against
0.28 Vpp.

## With Rhold shortened and the detector mismatch at every corner

Rhold was then made 3.4 % shorter (135.75 um), and the detector items were
measured again at each corner on the present circuit:

- Detector: `signoff sim benches/blocks.toml detector_mismatch -j 4 --corner typical,slow_cold,slow_hot,fast_hot`
  (no mismatch), 2026-12-23 at commit 0be68b0 (note on the detector scale
  with the macro's load).
- Detector mismatch: ten samples at each corner, the detector line of
  `make mismatch`, same commit (note on mismatch); 3 sigma of the 36 mVpp
  reading at that corner.
- Gain, comparator and ladder: as in the section above; the gain stage,
  comparator and ladder did not change.

| corner | comparator, high / low | ladder | detector at 36 mVpp (dB) | detector effect | detector mismatch, 3 sigma | gain, high / low | high side | low side |
|---|---|---|---|---|---|---|---|---|
| typical | 0.55 / 0.56 | 0.03 | -0.05 | +0.05 | 0.21 | +0.27 / +0.27 | 1.11 | 0.48 |
| slow_cold | 0.48 / 0.55 | 0.03 | +0.37 | -0.37 | 0.26 | +0.44 / +0.44 | 0.84 | 0.77 |
| slow_hot | 0.52 / 0.61 | 0.03 | +0.25 | -0.25 | 0.14 | -0.42 / -0.44 | 0.02 | 1.47 |
| fast_hot | 0.64 / 0.56 | 0.03 | -0.70 | +0.70 | 0.15 | -0.35 / -0.36 | 1.17 | 0.40 |

With the items added with their signs at each corner, and the random items
(comparator offset and detector mismatch, each at 3 sigma) added linearly,
both sides close at the four corners: 1.17 dB at worst against 1.42 dB on
the high side (fast_hot) and 1.47 dB against 1.60 dB on the low side
(slow_hot). The section above had estimated 1.25 and 1.57 dB with the
detector mismatch of the schematic core at every corner.

Added linearly with each item at its own worst corner, which puts the
detector at fast_hot and the gain at slow_cold together, the sums are 2.07
dB (high) and 1.71 dB (low); no corner has that combination, because the
detector reads low where the gain is low.

The five crossings of the note on the corner crossings were not run again. Their detector readings were made with Rhold at 140.55
um; moved down by the 0.30 dB that the shorter Rhold gave at every corner,
and summed with the comparator and mismatch items of the corner of the same
process and temperature and the crossing's own gain, they give at most 1.17
dB high (ss, -40 C, 3.0 V, bcs) and 1.03 dB low (ff, 125 C, 3.6 V, wcs).
That is an estimate from those runs, not a sum of runs on this circuit.

## The model's sweeps

The sweep rows now run the budget's case on the model at every corner: the
comparators at their mean plus and minus three sigma from four instances a
tap, each sample's own detector draw in its measured transfer, and the input
bisected to 0.01 dB at every trip. In the sign-off run at commit 3925d03 the
least output was 0.288 Vpp (slow_hot) and the largest 0.539 Vpp (fast_hot),
0.24 and 0.33 dB inside the limits, where the sums above leave 0.13 and
0.25 dB. The detector's own three sigma is not in the sweeps (note on the
real-number model), so the budget above remains its only cover.
