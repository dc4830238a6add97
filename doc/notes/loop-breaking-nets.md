# Loop margins from nets only

The loops bench measured the gain stage's FVF margin by cancelling M2's
transconductance with a VCCS whose value came from a device probe
(`@n.xfk.xdut.xm2p.nsg13_hv_nmos[gm]`). Once pga_core is simulated from its
extracted layout the devices are renumbered and that probe fails, while the
nets keep their names. The bench also left out the detector's FVF pair and
the rectifiers' error-amplifier loops.

## Method

M2's transconductance is now measured in a third copy of the stage. X+ is held
at AC ground through a 0 V sense source and 1 F, and a 1 A test current goes
into M2's gate. At 10 kHz the sense current is gm2 times the gate voltage, less
the test current itself, which leaves Y through M1's output conductance into
X. With that current added back the estimate is within 0.03 % of the probe at
typical. Without the correction the estimate read 5 % low in the gain stage and
put the margin 3.7 deg high.

The detector's FVF is broken the same way at M2's gate (Z+, below the level
shift). The plus rectifier's loop is broken at its input, with the error
amplifier's input device cancelled by a VCCS from a probe value. The detector
is not drawn, so the probe stays valid there. Every copy of the stage now has
the detector and the input coupling on gp and gn as the macro has them, in
place of the 150 fF estimate.

## Figures

loops bench, schematic
(`signoff sim signoff/mintide.toml loops --corner typical,slow_cold,slow_hot,fast_hot`),
against the same deck with device-probe kill values in a scratch copy:

| corner | gain stage code 0, nets / probe (deg) | code 7, nets / probe (deg) | detector FVF, nets / probe (deg) | rectifier (deg) | CMFB (deg) |
|---|---|---|---|---|---|
| typical | 66.59 / 66.60 | 84.22 / 84.24 | 79.38 / 79.39 | 69.4 | 81.1 |
| slow_cold | 64.64 / 64.65 | 80.79 / 80.80 | 77.10 / 77.11 | 65.5 | 79.2 |
| slow_hot | 68.22 / 68.24 | 85.98 / 86.00 | 80.51 / 80.53 | 75.7 | 81.9 |
| fast_hot | 69.30 / 69.31 | 89.02 / 89.04 | 82.36 / 82.38 | 77.4 | 84.0 |

Every loop meets 45 deg, so no circuit change was needed. The rectifier's loop
gain is 35 dB at 10 kHz with the 50 nA standing current, so it has a
small-signal loop at rest, with its crossover at 68 MHz (typical). Its phase
passes 180 deg near 3 MHz while the gain is still 13 dB, so a 20 nA current
step into the rectifier input at rest was also run in a scratch deck at
typical. The follower current settled in about 15 ns with an overshoot under
1 % of the step and no ringing.

`cph` unwraps the phase from 10 kHz, and at slow_cold the detector's FVF
starts near 360 deg, so every margin is now taken modulo 360.
