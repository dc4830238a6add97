# Run times

CI's budget for the whole `.ci/run` on a clean clone is 180 CPU minutes and
30 minutes of wall time on the 8-core machine, so that a 2-core machine ends
within CI's 120 minutes. The figures below were measured on the 8-core
machine that CI runs on, with one ngspice thread a run.

## Clean-clone run at 4491060

`.ci/run` on a clean clone at commit 4491060 (2026-12-25, empty HOME) took
61.2 min of wall time and 412.9 CPU minutes, as .ci/run printed them;
pga_core.toml ended SIGNOFF PASS and mintide.toml SIGNOFF OPEN, with the
same benches, corners, samples and faults as the run at 5279296 below and
the same figures but for the bandwidth. It was not run alone: the gain bench
at the six crossings (one ngspice at a time, 2.5 CPU minutes) ran beside it
for three minutes in another folder. No per-run ledger was taken, so the
60 CPU minutes less than the run at 5279296 are not broken down here; that
run's ngspice processes went through the timing wrapper described below.
At 412.9 CPU minutes a 2-core machine would need about 210 minutes, more
than CI's 120.

The same `.ci/run` on a clean clone of the next commit, cb0f68d (documents,
pending reasons and a comment in the model changed), run alone, took 51.6
min of wall time and 364.5 CPU minutes, with the same verdicts and the same
figures to four digits (one, levels_ends_high at fast_hot, moved in its
fifth). The same work thus varies by about 12 % in CPU and
16 % in wall time from run to run on this machine; at 364.5 CPU minutes a
2-core machine would still need about 180 minutes.

The last clean-clone run, of commit 31c4b47 (one note added since cb0f68d),
was cloned beside the project's shared folder as CI's own clone is, so the
sign-off also compared the locked limits (lock PASS in both configurations).
Run alone with an empty HOME, it took 54.4 min of wall time and 363.7 CPU
minutes (361.8 user and 1.9 system), with pga_core.toml SIGNOFF PASS,
mintide.toml SIGNOFF OPEN and the same figures to four digits. That is
still 184 CPU minutes and 24 minutes of wall time over the budget, and
about 180 minutes on a 2-core machine against CI's 120, so ci_cpu and
ci_wall_time stay on the pending list.

## Ledger of the clean-clone run at 5279296

`.ci/run` on a clean clone at commit 5279296 (2026-12-24, empty HOME, run
alone) took 66.6 min of wall time and 473.6 CPU minutes, user and system
of every child, as .ci/run printed them at its end. pga_core.toml ended
SIGNOFF PASS and mintide.toml SIGNOFF OPEN. For this run only, each ngspice
process was started through /usr/bin/time by a wrapper on PATH, which wrote
its user and system seconds into the run's own folder; the wrapper is not
part of the project and was not used in any other run. The CPU minutes of
every run of every bench, and of each planted fault's reruns, are below.
A command bench (model, sweep, trim) runs several ngspice decks, which are
summed into its run. ngspice accounts for 463.7 of the 473.6 CPU
minutes; the rest is the builds, the sequencer's logic and flow benches, the
Python and Icarus parts of the model benches, and the sign-off itself.

| bench | run | CPU (min) |
|---|---|---|
| d_handover | fast_hot | 1.51 |
| d_handover | slow_cold | 1.75 |
| d_handover | slow_hot | 1.59 |
| d_handover | typical | 1.35 |
| d_handover | all 4 runs | **6.2** |
| gain | fast_hot | 0.42 |
| gain | slow_cold | 0.51 |
| gain | slow_hot | 0.38 |
| gain | typical | 0.42 |
| gain | all 4 runs | **1.7** |
| im3 | fast_hot | 8.34 |
| im3 | fast_hot at 0.4 Vpp | 8.79 |
| im3 | slow_cold | 7.18 |
| im3 | slow_cold at 0.4 Vpp | 9.10 |
| im3 | slow_hot | 7.82 |
| im3 | slow_hot at 0.4 Vpp | 9.28 |
| im3 | typical | 7.73 |
| im3 | typical at 0.4 Vpp | 8.92 |
| im3 | all 8 runs | **67.2** |
| levels | typical | 25.81 |
| levels | all 1 runs | **25.8** |
| levels_ends | fast_hot | 9.99 |
| levels_ends | slow_cold | 16.74 |
| levels_ends | slow_hot | 9.75 |
| levels_ends | typical | 10.40 |
| levels_ends | all 4 runs | **46.9** |
| loops | fast_hot | 3.55 |
| loops | slow_cold | 5.35 |
| loops | slow_hot | 3.28 |
| loops | typical | 4.82 |
| loops | all 4 runs | **17.0** |
| model | fast_hot | 13.15 |
| model | slow_cold | 18.85 |
| model | slow_hot | 12.01 |
| model | typical | 13.53 |
| model | all 4 runs | **57.5** |
| noise | fast_hot | 0.33 |
| noise | slow_cold | 0.45 |
| noise | slow_hot | 0.38 |
| noise | typical | 0.38 |
| noise | all 4 runs | **1.5** |
| power | fast_hot at 125 C | 3.09 |
| power | slow_cold at 125 C | 3.49 |
| power | slow_hot at 125 C | 3.07 |
| power | typical | 3.64 |
| power | typical at 125 C | 3.20 |
| power | all 5 runs | **16.5** |
| step_down | fast_hot sample 1 | 7.85 |
| step_down | fast_hot sample 2 | 7.10 |
| step_down | slow_cold sample 1 | 15.35 |
| step_down | slow_cold sample 2 | 14.28 |
| step_down | slow_hot sample 1 | 7.00 |
| step_down | slow_hot sample 2 | 6.74 |
| step_down | typical sample 1 | 8.74 |
| step_down | typical sample 2 | 10.46 |
| step_down | all 8 runs | **77.5** |
| step_up | fast_hot sample 1 | 5.75 |
| step_up | fast_hot sample 2 | 5.57 |
| step_up | slow_cold sample 1 | 11.43 |
| step_up | slow_cold sample 2 | 10.34 |
| step_up | slow_hot sample 1 | 5.26 |
| step_up | slow_hot sample 2 | 5.68 |
| step_up | typical sample 1 | 5.90 |
| step_up | typical sample 2 | 8.26 |
| step_up | all 8 runs | **58.2** |
| sweep | fast_hot sample 1 | 3.99 |
| sweep | fast_hot sample 2 | 4.06 |
| sweep | slow_cold sample 1 | 4.61 |
| sweep | slow_cold sample 2 | 4.64 |
| sweep | slow_hot sample 1 | 3.69 |
| sweep | slow_hot sample 2 | 3.64 |
| sweep | typical | 2.79 |
| sweep | typical sample 1 | 4.37 |
| sweep | typical sample 2 | 4.45 |
| sweep | all 9 runs | **36.2** |
| switch_gate | fast_hot | 0.18 |
| switch_gate | slow_cold | 0.28 |
| switch_gate | slow_cold sample 1 | 0.28 |
| switch_gate | slow_cold sample 2 | 0.29 |
| switch_gate | slow_hot | 0.17 |
| switch_gate | slow_hot sample 1 | 0.17 |
| switch_gate | slow_hot sample 2 | 0.18 |
| switch_gate | typical | 0.32 |
| switch_gate | all 8 runs | **1.9** |
| trim | fast_hot | 3.20 |
| trim | slow_cold | 3.38 |
| trim | slow_hot | 3.24 |
| trim | typical | 3.22 |
| trim | all 4 runs | **13.0** |
| wake | fast_hot | 4.40 |
| wake | slow_cold | 7.74 |
| wake | slow_hot | 4.57 |
| wake | typical | 5.23 |
| wake | all 4 runs | **21.9** |

| planted fault | rerun | CPU (min) |
|---|---|---|
| detector_shift_cap | loops/fast_hot | 2.49 |
| detector_shift_cap | loops/slow_cold | 2.86 |
| detector_shift_cap | loops/slow_hot | 2.35 |
| detector_shift_cap | loops/typical | 3.49 |
| detector_shift_cap | all 4 runs | **11.2** |
| ladder_unit_length | sweep/typical | 2.54 |
| ladder_unit_length | all 1 runs | **2.5** |
| switch_gate_replica_length | switch_gate/fast_hot | 0.16 |
| switch_gate_replica_length | switch_gate/slow_cold | 0.26 |
| switch_gate_replica_length | switch_gate/slow_hot | 0.18 |
| switch_gate_replica_length | switch_gate/typical | 0.28 |
| switch_gate_replica_length | all 4 runs | **0.9** |

### Where the time goes

- The whole-circuit decks take most of it: step_down 77.5, step_up 58.2,
  levels_ends 46.9, levels 25.8, wake 21.9 and power 16.5 CPU minutes. For
  the same number of accepted time points as before (levels_ends at typical
  29,886 against 29,935), each run now takes 30 to 60 % longer, so the cost
  is in the devices that switch_gate (about 80 MOS and 158 rppd units, 150
  of them in the reference leg) and the four trim level shifters add.
- im3 takes 67.2 CPU minutes in eight runs, against about 15 before, since its
  deck now holds the bias block and switch_gate at 25 ps steps.
- model 57.5 (four runs, most of it the whole-macro deck), sweep 36.2 (nine
  runs), loops 17.0, trim 13.0 and d_handover 6.2.
- The planted faults rerun 14.6 CPU minutes, 11.2 of them the detector fault's
  four loops runs.

### Against the budget

The run is 294 CPU minutes over the budget of 180, and 37
minutes over the 30 minutes of wall time. At this CPU a 2-core machine would
need about 240 minutes, more than CI's 120, so ci_cpu and ci_wall_time
stay on the pending list with these figures. The run before the switch-gate
generator and the narrow switches (commit deb5e30) took 233 CPU minutes and
41.5 minutes; the ladder fault's eight sweep reruns, about 38 CPU minutes and
10 minutes of wall time, are now one rerun at the typical corner, but the
generator in every deck that holds the gain stage cost more than that.

## Earlier runs

The sections below record the runs before the switch-gate generator.

### Benches at the typical corner

CPU time of `signoff sim signoff/mintide.toml BENCH --corner typical`, one
bench at a time, measured with /usr/bin/time (user seconds) while the detector
was still being changed. The whole-circuit figures are therefore close to,
not exactly, those of the final netlist. The whole sign-off below is the
final netlist.

| bench | runs at typical | CPU (min) | runs in the whole sign-off |
|---|---|---|---|
| step_up | 2 mismatch samples | 6.6 | 8 |
| step_down | 2 mismatch samples | 9.5 | 8 |
| levels | 1 | 14.8 | 1 |
| levels_ends | 1 | 4.5 | 4 |
| wake | 1 | 1.8 | 4 |
| power | 2 (27 C and 125 C) | 3.7 | 5 |
| im3 | 2 (0.2 and 0.4 Vpp) | 3.6 | 8 |
| gain | 1 | 0.1 | 4 |
| noise | 1 | 0.1 | 4 |
| loops | 1 | 0.1 | 4 |

The whole-circuit benches run the sequencer in Icarus through d_cosim and
take most of the time. levels is the longest single run, so it bounds the
wall time of the whole sign-off from below.

## Whole sign-off

With the schematic of pga_core, `signoff run signoff/mintide.toml` took 22.9 min of wall time and 134 CPU
minutes (time's real and user), for 50 simulations over the four corners.
The run before the detector's wake-up fix took 26.1 min and 160 CPU minutes.
The CI wall time of a whole `.ci/run` on a clean clone is printed at the end
of its log, and is recorded in the table below.

| run | wall (min) |
|---|---|
| .ci/run on a clean clone, 2026-12-23, whole sign-off OPEN | 22.8 |
| .ci/run on a clean clone, 2026-12-23 (commit 5ad2de4), pga_core from the sign-off's finger-split extraction | stopped after about 78 min; step_up at slow_cold passed the 30-minute limit of a run |
| .ci/run on a clean clone, 2026-12-23 (commit 0a80db6), pga_core from layout/extract.tcl, whole sign-off FAIL on wake_common_mode | 57.0 (350 CPU minutes, 1.5 of them system) |
| .ci/run on a clean clone, 2026-12-23 (commit 1b7c6ad), the same circuit with wake_common_mode pending, whole sign-off OPEN | 57.1 (336 CPU minutes) |
| .ci/run on a clean clone, 2026-12-23 (commit 79b942b), bias start-up source, levels at 0.7 us a level, whole sign-off OPEN; `make mismatch` runs shared the machine for its last 17 minutes | 61.6 (390 CPU minutes, 1.8 of them system) |
| .ci/run on a clean clone, 2026-12-23 (commit 544aac0), Rhold shortened, levels at 0.7 us a level, whole sign-off OPEN, run alone | 32.5 (205 CPU minutes, 0.9 of them system) |
| .ci/run on a clean clone, 2026-12-24 (commit e6cf847), levels at 0.6 us a level, whole sign-off OPEN, run alone | 33.6 (230 CPU minutes, 1.1 of them system) |
| .ci/run on a clean clone, 2026-12-24 (commit b6dc295, documents changed since e6cf847), whole sign-off OPEN, run alone | 39.9 (274 CPU minutes, 1.3 of them system) |

## With the extracted core

Once every bench simulates pga_core from its layout, the whole `.ci/run`
took 57 to 62 minutes of wall time and 336 to 390 CPU minutes in three runs
on 2026-12-23, and 32.5 and 33.6 minutes with 205 and 230 CPU minutes in the
two latest runs, against the 30-minute aim (/usr/bin/time around
`.ci/run`, run alone on the 8-core machine except where the table says
otherwise). pga_core.toml takes under a minute of it. The note on the run
time of the extracted core gives why the sign-off's own finger-split
extraction was slower still, and how the merged extraction was made.

Between the run at 79b942b and the run at 544aac0 the circuit changed only
in the detector's Rhold, which adds no device, yet every run took about
half its former CPU time (levels_ends at slow_cold 9.6 minutes against 15
to 21 in the earlier runs). The machine's own speed was not measured, so
the cause of that halving is not known, and the wall times of runs on
different days do not compare closely. The same circuit and decks took
33.6 minutes at e6cf847 and 39.9 minutes at b6dc295, an hour apart.

The run is long for two reasons. The sixteen step runs start first, and the
slow_cold ones take the longest of them; levels (one run of 14.5 us at
typical) starts only after them, and in one of the runs of 2026-12-23 it
took about 39 minutes on its own (ps showed it at 31 minutes with no other
run left), so it sets the end of the sign-off. It still ends last in the two
latest runs, 10 minutes after the start and 19 to 20 minutes long.
The im3 runs, which were 1.8 CPU minutes each on the schematic, take several
minutes each with the extracted core at 25 ps steps. The aim is missed and
stands in the pending list (ci_wall_time).


## Attempts to shorten the whole sign-off

The sign-off starts its runs in the order of the specification's rows
(step_up, step_down, levels, levels_ends, gain, noise, im3, wake, power,
loops; read off the start times of the run folders of the clean-clone run
at commit 0a80db6). levels started 17 minutes in and ran 35 minutes, and
every other run had ended by 41 minutes. With about 330 CPU minutes in all,
eight cores cannot finish in less than about 41 minutes however the runs
are ordered.

1. A larger largest time step. levels_ends at typical with its largest step
   at 0.4 ns instead of 0.2 ns took 743 s of CPU against 750 s, with
   vpp_min and vpp_max within 0.1 mV (the sign-off's own run folder, rerun
   by hand with the step changed). At reltol 1e-4 the step is set by the
   truncation error of the 71 MHz signal and the clock edges, not by the
   largest step, so nothing was gained and the decks keep 0.2 ns. Loosening
   reltol was not tried: the kit's MOS models stop with 'timestep too small'
   without it.
2. Shorter levels. Each level after the first is held 0.7 us instead of
   0.9 us, judged from 0.4 us after the change (benches/levels.sp gives the
   settling that was measured). The run is 11.7 us instead of 14.5 us of
   simulated time. This leaves levels the last run to end. In the run at
   commit 79b942b it still took 36.5 minutes (2188 s, against 2077 s for
   14.5 us before). Every run of that sign-off was slower than in the run
   at 0a80db6 (levels_ends at slow_cold 1245 s against 906 s, 390 CPU
   minutes against 350), and the machine was shared with other runs for
   its last 17 minutes, so the gain of the shorter deck was not seen.
3. The merged-finger extraction (note on the run time of the extracted
   core), which took the first CI with the extracted core from over 78
   minutes to 57.
4. The KLU matrix solver. ngspice 45 uses Sparse 1.3 unless a deck asks
   for KLU. levels_ends at typical with `.options klu` added to a scratch
   copy of the whole-circuit harness had run 14.5 CPU minutes and was
   stopped unfinished, where the same run with Sparse ended in 6.4 CPU
   minutes (385 s); both were started together on 2026-12-23 on the
   circuit of commit 0be68b0, among six runs on the machine. The decks
   keep the default solver. Where the time goes (device evaluation or the
   matrix) was not profiled.
5. Shorter levels again. The first level is held 1.4 us and every other
   level 0.6 us, judged over its last 0.25 us: 9.8 us of simulated time in
   place of 11.7 us, with the same settled codes and vpp_min and vpp_max
   within 0.1 mV at typical (15.9 CPU minutes run alone). In the clean-clone
   run at commit e6cf847 levels still ended last, 29.6 minutes into the
   sign-off's simulations after starting at 10.1, and every run was about
   10 % slower than in the run at 544aac0 (loops at slow_cold 3.8 minutes
   against 2.9), so the whole took 33.6 minutes against 32.5.

In the two latest runs the simulations took 29 to 30 minutes (the sixteen
step runs first, levels from 10 minutes in to the end), the planted fault
3 to 3.5 minutes after them and pga_core's sign-off half a minute before
them. The sign-off's own order starts levels after the step runs, and the
step rows run two mismatch samples at every corner, as the specification
asks.

The 30-minute aim is not met and stands in the pending list with the wall
time of the last complete run.

## Model, sweep, logic and flow benches

Each new deck was timed on its own before the benches were written, and the
slow parts were cut (note on the real-number model). The figures below are
CPU times (user seconds of /usr/bin/time around `signoff sim` or ngspice)
on 2026-12-24, on the 8-core machine while other runs shared it; where only
the wall time was taken, the table says so. The detector deck as used is
6.0 us, 0.4 us longer than the versions timed here.

| deck or bench | corner | CPU | what was cut |
|---|---|---|---|
| detector transient of the detector harness, 1.2 us, gain stage extracted | slow_cold | 707 s | the gain stage left out of the model's deck |
| model's detector deck, 5.6 us, with the four comparators | typical | 388 s (wall) | the comparators replaced by 240 fF (0.04 dB) |
| model's detector deck, 5.6 us, with 240 fF | typical | 108 s (wall) | |
| comparator deck with the ladder in it, 6 instances a tap | slow_cold | 376 s (wall) | the ladder by .op, 4 instances a tap, 4 mV/us |
| comparator deck, 4 instances a tap, 4 mV/us | typical | 41 s | |
| model bench (blocks, model, whole macro of 5.0 us) | typical | 683 s | |
| model bench | slow_cold | 1031 s | |
| model bench | slow_hot and fast_hot together | 1399 s | |
| sweep bench, one sample | fast_hot | 285 s | |
| logic bench and reset test | none | 7 s | |
| flow, 2 cores | none | 70 s | |
| switch_gate block bench (16 codes by DC sweep, 3 codes of AC, 2 us transient) | slow_cold | 24 s | |

The four model runs add about 52 CPU minutes, the eight sweep runs about 38
and the planted ladder fault's eight sweep runs about 38 more. The model
bench's whole-macro deck is most of its time.

The whole .ci/run on a clean clone at commit d33b7f2, run alone, took 40.0
min of wall time and 250 CPU minutes (2400 s; 15017 s user, 81 s system), with
pga_core.toml SIGNOFF PASS and mintide.toml SIGNOFF PASS. In that run the
sweep rows ran their two samples at typical alone, because a row's samples
run only at the typical corner unless its corners are named; the next run
names them.

At commit 3925d03, with the sweep rows at the four corners, the whole
.ci/run on a clean clone took 45.5 min of wall time and 258 CPU minutes
(2730 s; 15501 s user, 79 s system), run alone, with both configurations
SIGNOFF PASS. The sign-off's simulations took 30.9 min and its three planted
faults 14.2 min. The ladder fault reruns the sweep bench at every corner
and sample, eight runs, which the sign-off ran two at a time. The 30-minute
aim is missed by about 15 minutes and stays in the pending list.

At commit deb5e30 (documents, plots and one check in model/bench.py changed
since 3925d03) the same clean-clone run took 41.5 min and 233 CPU minutes
(2490 s; 13960 s user), run alone, with both configurations SIGNOFF PASS.
