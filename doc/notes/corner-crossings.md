# Corner crossings

The four sign-off corners put ss with -40 C and 125 C, and ff with 125 C, all
at their own supply and with res and cap at wcs. The specification's ranges
also allow these crossings, which benches/crossings.toml names:

| name | process | VDD (V) | temperature (C) | res and cap |
|---|---|---|---|---|
| slow_cold_high | ss | 3.6 | -40 | wcs |
| fast_hot_low | ff | 3.0 | 125 | bcs |
| slow_cold_bcs | ss | 3.0 | -40 | bcs |
| slow_hot_bcs | ss | 3.0 | 125 | bcs |
| fast_hot_wcs | ff | 3.6 | 125 | wcs |
| slow_cold_high_bcs | ss | 3.6 | -40 | bcs (power-down operating point only) |

Every figure below is from one run of `make crossings` on 2026-12-23, on
commit c5cb217 (the bias block's start-up source included, before its two
power-down pull-ups were added; every run here found its operating point,
and the runs were not repeated after the change), with pga_core
simulated from its extracted layout (layout/extract.tcl) and every other
block from its schematic. The command behind the tables is

    signoff sim benches/crossings.toml bias_lines shifters ladder_taps comparator_trip \
        ref_mux_select detector_mismatch gain noise loops levels_ends step_up \
        -j 6 --corner slow_cold_high,fast_hot_low,slow_cold_bcs,slow_hot_bcs,fast_hot_wcs

and for the power-down operating point

    signoff sim benches/crossings.toml powerdown_op -j 6 \
        --corner slow_cold_high,slow_cold_high_bcs --samples 10

The row names are the specification's; benches/crossings.toml includes the
sign-off configuration, so each row is judged at the crossings as well. The
step_up rows run their two fixed-seed mismatch samples there too. The
other benches ran without mismatch.

## Rows of the specification at the crossings

| row | limit | worst | where | range over the crossings |
|---|---|---|---|---|
| step_up_low (Vpp) | at least 0.28 | 0.390 | slow_hot_bcs | 0.390 to 0.430 |
| step_up_high (Vpp) | at most 0.56 | 0.431 | slow_cold_high | 0.392 to 0.431 |
| levels_ends_low (Vpp) | at least 0.28 | 0.382 | fast_hot_low | 0.382 to 0.412 |
| levels_ends_high (Vpp) | at most 0.56 | 0.432 | slow_cold_high | 0.388 to 0.432 |
| gain_step_min (dB) | at least 2 | 2.71 | fast_hot_wcs | 2.71 to 3.01 |
| gain_step_max (dB) | at most 4 | 3.23 | slow_cold_bcs | 3.02 to 3.23 |
| bandwidth, 3 dB below the 71 MHz gain (MHz) | at least 140 | 167.5 | fast_hot_wcs | 167.5 to 207.7 |
| input_noise (nV/rtHz) | at most 10 | 7.33 | fast_hot_wcs | 5.03 to 7.33 |
| cmfb_phase_margin (deg) | at least 45 | 65.5 | slow_cold_high | 65.5 to 73.9 |
| fvf_phase_margin (deg) | at least 45 | 53.2 | slow_cold_bcs | 53.2 to 58.3 |

Every row is met at every crossing. In levels_ends every crossing settles
on codes 0, 9 and 15 for 400, 142 and 36 mVpp, with no code change in the
judged windows.

## Gain of each code against its nominal

Gain at 71 MHz from the source, gain bench, in dB against 0, 3, ... 21 dB:

| crossing | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| slow_cold_high | +0.38 | +0.39 | +0.19 | +0.20 | +0.38 | +0.39 | **+0.54** | **+0.55** |
| fast_hot_low | -0.23 | -0.23 | -0.29 | -0.29 | -0.24 | -0.24 | -0.48 | -0.48 |
| slow_cold_bcs | -0.03 | -0.02 | +0.04 | +0.06 | +0.28 | +0.29 | +0.40 | +0.41 |
| slow_hot_bcs | -0.34 | -0.34 | -0.35 | -0.35 | -0.26 | -0.26 | -0.46 | -0.47 |
| fast_hot_wcs | +0.20 | +0.20 | -0.09 | -0.09 | -0.07 | -0.06 | -0.20 | -0.20 |

Codes 6 and 7 are 0.04 and 0.05 dB outside the 0.5 dB that the design holds
each code to, at ss, -40 C, 3.6 V. Going from 3.0 V to 3.6 V at slow_cold
raises code 7 by 0.11 dB (21.44 dB in the whole sign-off at slow_cold, 21.55
dB here). Over the four corners and the crossings code 7 spans 20.52 to
21.55 dB, 1.03 dB, so no shift of the degeneration halves alone brings it
within 0.5 dB of 21 dB at both ends. This stands in the pending list
(crossing_gain_codes) with these figures.

## Supply dependence of codes 6 and 7

Code 7 rises by 0.11 to 0.13 dB from 3.0 V to 3.6 V at both temperatures.
An operating point of the gain bench on code 1111 (schematic; the gain run
folders copied and run by `ngspice -b` with `op` and device probes,
2026-12-23) puts the cause in the common-mode sources XPCP and XPCN. The
output common mode is 0.75 VDD, so their Vds is 0.49 V at ss, -40 C, 3.0 V
and 0.68 V at 3.6 V, against a Vdsat of 0.22 V, and their gds falls from
25.4 uS to 12.0 uS (19.7 uS at ff, 125 C, 3.0 V). Their 1 kOhm source
resistors divide that by about three (an estimate; gm was not printed),
about 4.5 uS of change beside RL's 308 uS, or 0.13 dB. The gds of M1, M2,
the mirror cascodes and the sinks moves by 2 % or less between the two
supplies.

One change was tried on a scratch copy of commit 0be68b0 (not committed): XPCP and XPCN at
160/1 um in place of 80/0.5 um, the same W/L. Gain bench, schematic,
`signoff sim benches/crossings.toml gain --schematic --corner
slow_cold,slow_cold_high,fast_hot,fast_hot_low`:

| code 7 (dB) | ss, -40 C, 3.0 V | ss, -40 C, 3.6 V | ff, 125 C, 3.6 V | ff, 125 C, 3.0 V | least bandwidth, 3 dB below the 71 MHz gain (MHz) |
|---|---|---|---|---|---|
| CM sources 80/0.5 um | 21.469 | 21.593 | 20.855 | 20.727 | 203.2 |
| CM sources 160/1 um | 21.489 | 21.555 | 20.834 | 20.753 | 191.5 |

The supply step halves (0.066 and 0.081 dB) and the least bandwidth falls
by 5 to 8 %. By these figures it would narrow code 7's span over the
corners and crossings from 1.03 dB to about 0.97 dB, which leaves 0.015 dB
either side once re-centred; that is an estimate, not a run on the
extracted core. It was not made: it needs the CM sources redrawn, four
times their gate capacitance on vcp, which sets the common-mode loop's
dominant pole and the wake-up common mode, and the whole sign-off again,
for a margin smaller than the spread between the schematic and the
extracted core. A common-mode level further below VDD would give the
sources more Vds, and moves every block that the output common mode
reaches; it was not tried.

## Block benches

| bench, figure | slow_cold_high | fast_hot_low | slow_cold_bcs | slow_hot_bcs | fast_hot_wcs |
|---|---|---|---|---|---|
| bias_lines, start-up (ns) | 87.7 | 113.7 | 104.2 | 132.2 | 96.8 |
| bias_lines, output at 0.8 V / 2.2 V (uA) | 9.53 / 9.53 | 9.71 / 9.71 | 9.48 / 9.48 | 9.67 / 9.66 | 9.75 / 9.75 |
| bias_lines, current in power-down (nA) | 0.00004 | 1.1 | 0.00002 | 0.5 | 1.4 |
| shifters, level_up rise / fall (ns) | 1.02 / 1.53 | 1.27 / 0.50 | 1.17 / 1.38 | 1.56 / 1.15 | 1.02 / 0.54 |
| shifters, switch driver rise (ns) | 1.69 | 2.06 | 1.94 | 2.62 | 1.73 |
| shifters, level_down rise / fall (ns) | 0.94 / 0.18 | 0.35 / 0.33 | 0.81 / 0.30 | 0.72 / 0.35 | 0.44 / 0.20 |
| ladder_taps, t0 (mV) | 89.77 | 89.71 | 89.74 | 89.69 | 89.76 |
| ladder_taps, worst tap error (dB) | 0.027 | 0.033 | 0.030 | 0.035 | 0.028 |
| comparator_trip, hysteresis at 90 mV (mV) | 1.61 | 2.72 | 1.61 | 2.43 | 2.78 |
| comparator_trip, delay rising / falling (ns) | 16.3 / 13.8 | 18.7 / 18.3 | 14.9 / 14.9 | 19.5 / 20.6 | 20.8 / 18.3 |
| ref_mux_select, settling (ns) | 11.7 | 12.8 | 9.2 | 15.2 | 13.4 |
| detector_mismatch, 36 mVpp reading (mV) | 83.3 | 72.7 | 79.2 | 73.9 | 79.9 |
| detector_mismatch, 400 mVpp reading (mV) | 928.4 | 845.4 | 891.8 | 848.8 | 889.7 |
| detector_mismatch, 36 mVpp against 400 mVpp scale (dB) | -0.03 | -0.40 | -0.12 | -0.29 | -0.02 |
| loops, FVF detector / rectifier margin (deg) | 77.0 / 60.8 | 82.5 / 80.4 | 78.8 / 69.5 | 82.2 / 80.5 | 80.6 / 72.8 |

Every block works at every crossing. Two figures sit at the edge of their
budgets rather than of a row:

- The comparator's delay reaches 20.8 ns (rising, fast_hot_wcs) and 20.6 ns
  (falling, slow_hot_bcs) against the 20 ns share of the attack budget, as it
  does at slow_hot and fast_hot (note on the comparator delay). The step_up
  rows, which carry the attack as a whole, are met at every crossing with
  0.11 Vpp to spare.
- The detector's scale moves with the crossing: at 36 mVpp it reads 72.7 mV
  at fast_hot_low and 83.3 mV at slow_cold_high against its nominal 76.4 mV.
  This goes into the threshold budget (note on the threshold budget).

## Gain bench on the narrow switches

The tables above are of the gain stage with wide switches gated from VDD.
On the present gain stage (narrow switches on vsw from switch_gate at TRIM
1000, bias lines from the bias block) only the gain bench has run at the
crossings, on 2026-12-25 at commit 4491060, extracted core:

    signoff sim benches/crossings.toml gain -j 1 --corner \
        slow_cold_high,fast_hot_low,slow_cold_bcs,slow_hot_bcs,fast_hot_wcs,slow_cold_high_bcs

Gain at 71 MHz from the source, in dB; the bandwidth is the lowest code's,
3 dB below its passband gain at 10 MHz:

| crossing | vsw (V) | codes 0 to 7 (dB) | step min / max (dB) | bandwidth (MHz) |
|---|---|---|---|---|
| slow_cold_high | 1.774 | 0.37 / 3.38 / 6.53 / 9.54 / 12.66 / 15.67 / 18.82 / 21.83 | 3.01 / 3.15 | 169.3 |
| fast_hot_low | 1.954 | -0.12 / 2.88 / 5.77 / 8.77 / 11.61 / 14.62 / 17.36 / 20.36 | 2.75 / 3.00 | 152.9 |
| slow_cold_bcs | 1.837 | 0.17 / 3.18 / 6.40 / 9.42 / 12.54 / 15.55 / 18.63 / 21.64 | 3.01 / 3.22 | 187.7 |
| slow_hot_bcs | 2.259 | -0.25 / 2.75 / 5.72 / 8.73 / 11.62 / 14.63 / 17.40 / 20.40 | 2.78 / 3.00 | 149.4 |
| fast_hot_wcs | 1.805 | 0.08 / 3.09 / 5.90 / 8.90 / 11.76 / 14.76 / 17.61 / 20.62 | 2.81 / 3.01 | 145.0 |
| slow_cold_high_bcs | 1.841 | 0.20 / 3.22 / 6.42 / 9.44 / 12.55 / 15.56 / 18.65 / 21.66 | 3.01 / 3.21 | 190.0 |

The gain steps (2.75 to 3.22 dB) and the bandwidth (145.0 MHz at least) meet
their rows at every crossing; the least bandwidth over the corners and the
crossings is slow_hot's 141.0 MHz (sign-off run at the same commit). Code 7
is 0.83 dB above 21 dB at slow_cold_high and 0.64 dB below it at
fast_hot_low, so five of the six crossings leave a code more than 0.5 dB
from its nominal gain, as the four corners do at TRIM 1000
(untrimmed_gain_error on the pending list).

## Power-down operating point

At ss, -40 C, 3.6 V, ten mismatch samples with res and cap at wcs and ten at
bcs all converge without the transient fallback; the note on the power-down
operating point gives the figures.

## Not run at the crossings

The wake, step_down, levels, im3 and power benches did not run at the
crossings. Each whole-circuit run takes 10 to 15 minutes here, so of those
only levels_ends and step_up ran. The detector_transfer,
fvf_margins, k_handover, d_handover, powerdown_nodes and comparator_offset
block benches did not run here either; comparator_offset runs with its
mismatch samples in `make mismatch`.
