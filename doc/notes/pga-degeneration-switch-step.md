# Output common-mode step at a change of the degeneration switches

The gates of the three degeneration switches (sd0, sd1, sd2) are driven by
degeneration_driver, one driver per bit. Each is two inverters on vsw followed
by an RC ladder of two rppd resistors and a cap_cmim, scaled with the switch
width so that the three gates move together. The k bit keeps switch_driver,
whose timing the k hand-over depends on.

## Cause

The switches are eight times wider than in the first design, to hold the gain
over temperature (see the note on the gain over corners). When a gate falls,
the channel charge leaves through the two rppd halves into X as a common-mode
current, reaches the outputs through M2 and the mirror, and the CMFB removes
it only afterwards. A rising gate draws the same charge back.

Integrating the gate current in a scratch copy of the d_handover deck at
typical gave the charge between 3.3 V and 1.0 V, where the channels vanish:

| Gate | Switch | Charge (pC) |
|------|--------|-------------|
| sd0 | 80 um | 0.45 |
| sd1 | 160 um | 0.86 |
| sd2 | 320 um | 1.72 |

The CMFB is fast. A 10 uA step of current drawn from the branch-2 midpoints
(two current sources added in a scratch copy of the extracted pga_core, code 0,
typical) moved the one-period average of the output common mode by 8.0 mV at
its peak, 15 ns after the step, and by 0.2 mV from 35 ns after it. The output
therefore follows how fast the midpoint current changes more than the current
itself, and a gate edge helps only if its current starts and ends softly.

## Attack budget

A slower edge delays the gain change. In step_up at slow_hot the code fell
from 1111 to 0000 at 1471.5 ns in one mismatch sample, and the judged window
opened at 1569.7 ns. The gates must pass about 1.0 V early enough for the
output to follow before the window opens. With gates at 1.0 V 76 to 80 ns
after the change the first judged cycle was 0.394 Vpp, and with a ladder
twice as slow it was 2.0 Vpp.

The measured step response sets a bound for any driver. For about 3 pC on the
three gates over a time T from the code change to 1.0 V, the best current
shape (a triangle) gives 26 mV at 75 ns, 20 mV at 86 ns and 18 mV at 90 ns at
typical (convolution with the step response, not a simulation). The slow_hot
window leaves about 80 ns, so no edge from the driver can bring d_handover
within 20 mV at typical, and fast_hot at 3.6 V has more charge still.

## What was tried

Each driver was run in a copy of signoff's d_handover deck at typical
(`signoff sim benches/blocks.toml d_handover --corner typical` with the driver
substituted, then `ngspice -b`), and the first two per-bit ladders also in a
copy of the step_up deck at slow_hot, mismatch sample 1. Drivers and the gain
stage are as in the sign-off (driver schematic, pga_core extracted).

| Driver | d on (mV) | d off (mV) | Gates at 1.0 V after the change | step_up at slow_hot |
|--------|-----------|------------|---------------------------------|---------------------|
| switch_driver, present | 276 | 291 | 1 to 3 ns | 0.392 to 0.396 Vpp |
| Output devices w=0.5 um, l=8 and 24 um | 13 | 25 | sd2 not at 0.33 V in 300 ns | not run |
| Long MOS or rppd current limiter in series with the output devices | 10 to 35 | 15 to 49 | sd2 at 0.33 V in 116 ns to over 300 ns | not run |
| Ladder, bit 0 at 102 kOhm, 0.15 pF, 102 kOhm | 26 | 48 | 63 to 69 ns | 0.394 to 0.397 Vpp |
| Ladder, bit 0 at 204 kOhm, 0.29 pF, 204 kOhm | 14 | 12 | 153 to 171 ns | 0.394 to 2.00 Vpp, missed |
| Ladder, bit 0 at 52 kOhm, 0.56 pF, 116 kOhm (adopted) | 22 | 35 | 72 to 76 ns | 0.392 to 0.396 Vpp |

Earlier scratch runs at typical, not repeated with the present extraction,
changed the switches themselves. Half the present width gave 136 mV and
141 mV and spread the gain of the 18 and 21 dB codes over the nine corners by
0.90 dB (0.86 dB now), and a quarter gave 70 mV and 76 mV with 0.99 dB.
Half-size dummy switches on each midpoint, driven by a local inverter,
cancelled most of the charge (44 mV and 73 mV at the present width), but their
channel capacitance loaded X on code 0 and spread its gain by 0.81 dB. Both
change pga_core, whose layout stays as drawn.

The step_up figures of the first two ladders are from sample 1 alone, the
others from signoff's two samples. The weak output devices failed for two
reasons. Their large gates coupled the fast inverter edge straight into the
switch gate, and their edges were far too slow for the attack window. A
current limiter kicked the gate at the first edge through its own channel
charge or its own capacitance, and its current starts abruptly. The ladder
has neither fault, and its rppd and cap_cmim hold the timing over the corners
(72 to 76 ns at typical, 75 to 80 ns at slow_hot).

A resistor of 10 kOhm (bit 0 scale 70 kOhm) in the pull-up of the second
inverter slowed only the rising gate and brought the on step from 41 to
30 mV at slow_hot and from 22 to 16 mV at typical. It was left out, because
the gate then took 95 ns to reach 1.5 V at slow_hot, and the levels rows judge
a level from 350 ns after an input change that the code follows within about
215 ns at typical.

## Fix

degeneration_driver replaces the three switch_driver instances in the gain
stage. Bit 0 has 52 kOhm, 0.56 pF and 116 kOhm, bit 1 half the resistance and
twice the capacitance, bit 2 a quarter and four times. The gates settle at
vsw and at 0 V as before (3.31 V and 3 mV in d_handover at typical), so the
switches see the same gate voltage, and the driver draws no static current.
Every node is held by an inverter, directly or through a ladder resistor,
also in power-down. The ladder adds 3.9 pF of cap_cmim, in four plates.

## Figures after

`signoff sim benches/blocks.toml d_handover --corner typical,slow_cold,slow_hot,fast_hot -j 3`,
driver schematic, pga_core extracted. The figures before are the same deck
with the three switch_driver instances, run by `ngspice -b`.

| Corner | on before (mV) | off before (mV) | on after (mV) | off after (mV) |
|--------|----------------|-----------------|---------------|----------------|
| typical | 276 | 291 | 22.5 | 35.3 |
| slow_cold | 271 | 237 | 39.7 | 29.3 |
| slow_hot | 257 | 223 | 40.8 | 30.9 |
| fast_hot | 264 | 339 | 22.9 | 43.7 |

The whole circuit with this driver (`signoff sim signoff/mintide.toml
step_up --corner slow_cold,slow_hot -j 2`, `... step_down --corner slow_hot`,
two mismatch samples each, pga_core extracted, other blocks schematic):

| Bench | Corner | vpp_min (Vpp) | vpp_max (Vpp) |
|-------|--------|---------------|---------------|
| step_up | slow_cold | 0.4096 | 0.4107 |
| step_up | slow_hot | 0.3916 | 0.3959 |
| step_down | slow_hot | 0.3774 | 0.3805 |

step_up prints no common-mode figure. The two slow_hot samples were run
again by `ngspice -b` with the outputs and gates written out. In sample 2 all
four bits fell at 1471.5 ns, the gates passed 1.0 V 76 to 80 ns later, 18 ns
before the window, and the one-period average of the output common mode rose
by 62 mV at most, k included, and stayed within 9 mV of its level from
1520 ns. In sample 1 the d bits fell at 1440.2 ns (42 mV), and k followed at
1502.7 ns while the gates were still falling (35 mV). With switch_driver the
same change at 1471.4 ns gave 262 mV.

The gain bench drives the switch gates of pga_core from sources, so it does
not see the driver and its figures cannot change (steps 2.75 to 3.18 dB,
least bandwidth 165 MHz over the four corners, 3 dB below the 71 MHz gain).
k_handover at typical gives 11.2 mV (k up) and 7.1 mV (k down), with
switch_driver as before. powerdown_op at slow_cold, slow_cold_high,
slow_cold_high_bcs, typical and fast_hot found the operating point without
ngspice's transient fallback. The wake bench at slow_cold and typical gives
6.4 mV and 2.4 mV at READY, with READY 827 ns after the release, because the
code stays 0000 through the wake-up.

## Open

The step is 22 to 44 mV at the four corners, eight times smaller than before
but above the 20 mV of the wake-up limit, and the attack window at slow_hot
leaves the driver no more time. Closing it needs a change in the gain stage,
such as a faster CMFB or charge compensation at the midpoints, or a lower
switch gate voltage through the vsw trim, which moves the gain codes.
