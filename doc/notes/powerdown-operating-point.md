# Operating point of the whole macro in power-down

## Failure

Every whole-circuit bench starts in power-down. At slow_cold the operating
point of the whole macro failed both gmin and source stepping in step_up,
step_down, levels_ends and wake, and was reached only by ngspice's transient
fallback. At ss, -40 C, 3.6 V one of two mismatch draws of step_up and of
step_down found no operating point at all ('Transient op failed, timestep too
small'), and so did the run without mismatch with res and cap at bcs.

In the fallback operating point, with PD high, these nodes were set by leakage
alone: xbias.n2 at 2.14 V, the CMFB tail of pga_core at 2.17 V, its diode oa at
2.60 V, the detector's pc at 2.52 V, the rectifiers' o at 2.61 V and every
comparator's mirror2 at 2.49 V.

## Cause

Power-down turned off both devices on either side of each of these nodes and
gave the node no path of its own to a rail. At -40 C the leakage that then
sets it is tiny and its conductance is below what gmin stepping can resolve,
so the Newton iteration had nothing to hold on to.

## Fix

Each such node has a minimum-size switch to the rail that its off devices
would pull it to, driven by the block's own en or enb:

- bias: XMS4 pulls n2 to VDD.
- pga_core and input_bias: the CMFB tail and oa, the mirror drains dfp/dfn,
  dsp/dsn, dkp/dkn and the replica node vr (note on the gain stage's floating
  nodes).
- detector, rectifiers and comparators: pc, the rectifiers' o, tail, gate and
  coupling nodes, and each comparator's mirror2 (note on the detector's
  floating nodes).

## Run

The powerdown_op bench (benches/powerdown_op.sp) loads the whole macro in its
harness with PD high, runs only `op`, and prints the supply current and the
six nodes above. It ran with ten mismatch samples at ss, -40 C, 3.6 V with
res and cap at wcs (slow_cold_high) and at bcs (slow_cold_high_bcs), with
pga_core simulated from its extracted layout:

    make crossings     (first step)
    signoff sim benches/crossings.toml powerdown_op --corner slow_cold_high,slow_cold_high_bcs --samples 10

| corner | samples | direct | by gmin stepping | by source stepping | transient fallback | IDD in power-down |
|---|---|---|---|---|---|---|
| slow_cold_high | 10 | 2 | 8 | 0 | 0 | 0.71 to 0.74 pA |
| slow_cold_high_bcs | 10 | 2 | 8 | 0 | 0 | 0.70 to 0.74 pA |

These figures are from
`signoff sim benches/crossings.toml powerdown_op --corner slow_cold_high,slow_cold_high_bcs --samples 10`
(the first step of `make crossings`) on 2026-12-23 at commit 73a02d3, with
the bias block's start-up source and the pull-ups on its inner nodes (note
on the wake-up common mode). Each of the six nodes sits at 3.6 V, the
supply, in all twenty samples. The same runs before the pull-ups were added
also converged in all twenty draws, but one draw of levels_ends at typical
did not (same note). In one of the sixteen runs that needed gmin stepping
ngspice first reported a singular matrix at the midpoint of a split rppd of
the gain stage (xrip); the other fifteen gave no such warning.

The whole sign-off that `.ci/run` made on a clean clone on 2026-12-23 at
commits 0a80db6 and 79b942b, with pga_core from layout/extract.tcl, printed no
transient-fallback note at any corner.
