# Mismatch figures

The comparator section and the earlier detector figures are from the
schematic with the kit's mismatch models and fixed seeds; the first
detector section and the levels_ends section are from the present circuit
with pga_core extracted. A sample is one run. In the comparator bench each of the thirty
instances in a run draws its own mismatch, so one run gives thirty offsets.

## Comparator

comparator_offset bench: thirty comparators at the 90 mV tap behind 29 kOhm,
inp ramped at 2 mV/us up and down across the tap. The offset is the centre of
each instance's rising and falling trips, and the hysteresis their
difference. Two runs at each corner give sixty instances
(`signoff sim benches/blocks.toml comparator_offset --corner CORNER --samples 2 --seed 1`).
The statistics were computed from the sixty pairs of trips in the run logs.

| corner | offset mean (mV) | offset sigma (mV) | 3 sigma (mV) | 3 sigma at 90 mV (dB) | hysteresis mean, min, max (mV) |
|---|---|---|---|---|---|
| typical | -0.10 | 1.59 | 4.76 | 0.45 | 2.22, 1.84, 2.57 |
| slow_cold | -0.41 | 1.52 | 4.56 | 0.43 | 1.77, 1.40, 2.11 |
| slow_hot | -0.48 | 1.56 | 4.67 | 0.44 | 2.60, 2.26, 2.93 |
| fast_hot | +0.39 | 1.64 | 4.91 | 0.46 | 2.90, 2.57, 3.27 |

No instance failed to trip. The comparator_trip bench was not run with
samples, because the offset bench gives six times the draws in fewer runs.
The smallest hysteresis, 1.40 mV at slow_cold, sets the ripple limit at vhold
to 0.70 mVpp.

## Detector on the present circuit

detector_mismatch bench on the macro's load (the detector harness, with
pga_core extracted): 36 mVpp on code 1111, then 400 mVpp on code 0000, each
level averaged over ten periods at its end. Ten fixed-seed samples at each
of the four corners, the detector line of `make mismatch`
(`signoff sim benches/blocks.toml detector_mismatch -j 8 --corner typical,slow_cold,slow_hot,fast_hot --samples 10 --seed 1`),
2026-12-23 at commit 0be68b0 (Rhold 135.75 um). All forty samples ran and
settled. The statistics were computed from the readings in the run logs, in
dB against the nominal 76.4 mV and 849 mV.

| corner | 36 mVpp: range (mV), mean, sigma, 3 sigma (dB) | 400 mVpp: range (mV), mean, sigma (dB) | 36 mVpp against the same run's 400 mVpp: mean, sigma (dB) |
|---|---|---|---|
| typical | 74.69 to 76.74, -0.079, 0.071, 0.21 | 857.4 to 872.9, +0.179, 0.048 | -0.260, 0.044 |
| slow_cold | 78.17 to 80.88, +0.340, 0.086, 0.26 | 883.8 to 900.0, +0.444, 0.054 | -0.105, 0.053 |
| slow_hot | 78.04 to 79.22, +0.254, 0.048, 0.14 | 851.3 to 862.9, +0.090, 0.037 | +0.163, 0.036 |
| fast_hot | 69.76 to 70.78, -0.721, 0.051, 0.15 | 807.6 to 820.0, -0.364, 0.044 | -0.358, 0.035 |

The 36 mVpp sigma, 0.05 to 0.09 dB, is the mismatch item of the threshold
budget at each corner (note on the threshold budget). Ten samples give a
sigma to about a quarter of its value, so the largest, 0.086 dB at
slow_cold, may be that much off either way.

## Detector on the schematic core

Before the gain stage was re-set and drawn, with the schematic of pga_core:
detector_mismatch bench on the macro's load (the detector harness): 36 mVpp
on code 1111, then 400 mVpp on code 0000, each level averaged over ten periods
at its end. The reading at 36 mVpp is given against its nominal 76.4 mV
(849 mV times 0.09) and against the same run's 400 mVpp reading
(`signoff sim benches/blocks.toml detector_mismatch --corner typical --samples 10 --seed 1`).

Seed 1, 10 samples:

| quantity | mean | sigma | 3 sigma |
|---|---|---|---|
| 36 mVpp reading against 76.4 mV (dB) | -0.264 | 0.078 | 0.235 |
| 400 mVpp reading against 849 mV (dB) | +0.209 | 0.050 | 0.151 |
| 36 mVpp reading against the same run's 400 mVpp scale (dB) | -0.473 | 0.040 | 0.120 |

With the four samples of seed 2 (`--samples 4 --seed 2`) added, 14 samples:

| quantity | mean | sigma | 3 sigma |
|---|---|---|---|
| 36 mVpp reading against 76.4 mV (dB) | -0.257 | 0.087 | 0.262 |
| 400 mVpp reading against 849 mV (dB) | +0.209 | 0.052 | 0.157 |
| 36 mVpp reading against the same run's 400 mVpp scale (dB) | -0.466 | 0.044 | 0.133 |

The mean of the 36 mVpp reading is the detector's systematic error at typical
on the macro's load (see the note on the detector scale with the macro's
load), and the sigma is the mismatch item of the threshold budget. No sample
failed. Ten samples were run at typical only, because a sample takes 7 to 10 minutes
on the shared machine and forty of them did not fit. Two samples at fast_hot
(`--corner fast_hot --samples 2 --seed 1`) read 36 mVpp at 67.94 and
68.22 mV (-1.02 and -0.98 dB against 76.4 mV) and 400 mVpp at 809.2 and
811.3 mV, which is too few for a sigma. slow_cold and slow_hot were not
sampled.

## levels_ends on the present circuit

`make mismatch` runs levels_ends with ten fixed-seed samples (seed 1) at
typical, at slow_cold (where levels_ends_high is worst) and at slow_hot
(where levels_ends_low is worst), with pga_core extracted. Its levels_ends
line ran whole on 2026-12-23 at commit 0be68b0
(`signoff sim signoff/mintide.toml levels_ends -j 8 --corner typical,slow_cold,slow_hot --samples 10 --seed 1`,
38 minutes of wall time, with one other run beside it for its first 20
minutes). Each level is
judged as in the row (settled output, 400, 142 and 36 mVpp).

| corner | samples | vpp_min range, mean, sigma (Vpp) | vpp_max range, mean, sigma (Vpp) | without mismatch (min / max) |
|---|---|---|---|---|
| typical | 10 | 0.4017 to 0.4118, 0.4055, 0.0028 | 0.4148 to 0.4253, 0.4192, 0.0030 | 0.4044 / 0.4181 |
| slow_cold | 10 | 0.4047 to 0.4138, 0.4089, 0.0026 | 0.4237 to 0.4336, 0.4288, 0.0029 | 0.4077 / 0.4276 |
| slow_hot | 10 | 0.3835 to 0.3900, 0.3863, 0.0020 | 0.3998 to 0.4091, 0.4030, 0.0030 | 0.3853 / 0.4015 |

Every sample settled on codes 0, 9 and 15, as the runs without mismatch
did, with no code change in the judged windows, and every sample meets both
rows (0.28 and 0.56 Vpp) by over 0.10 Vpp. The sigma of the settled output
is 0.002 to 0.003 Vpp, about 0.05 dB. An earlier start of the same line at
commit 79b942b, before Rhold was shortened, was stopped after ten samples
at typical, four at slow_cold and three at slow_hot; its typical figures
were the same to 0.1 mV, since the settled codes did not change.

An earlier start of the same runs, before the bias block's start-up source
had its power-down pull-ups, lost its third sample at typical: the
operating point failed ('Transient op failed, timestep too small'). That
was a floating node of the start-up source (note on the wake-up common
mode). Adding the two pull-ups changes the order of the devices and so the
draws, so the third sample above is not the same draw.

## Not run on the present circuit

- comparator_offset was not rerun: neither the comparator nor its bench has
  changed since the figures above, and the comparator bench does not
  include pga_core.
