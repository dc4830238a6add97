# Switch-gate generator

switch_gate makes vsw, the supply of the degeneration drivers and the gate of
R0's always-on switch, so that an NMOS switch's on-resistance is a fixed
fraction f of rppd. A replica bridge runs from node top, fed with 40 uA, to
node bot. One branch is the replica resistor (XRR1 and XRR2, 13.5 kOhm at
typical) over a stack of four 4 um switches in series (1 um as a whole, gates
on vsw). The other branch is a reference leg of 150 equal rppd units. An error
amplifier drives vsw until the stack's top node m meets tap n of the leg, which
makes the stack's on-resistance n/(150 - n) of the replica resistor. TRIM picks
n = 35 + code through a binary tree of pass switches that carries no current,
so code 1000 is tap 43 and f = 43/107 = 0.402.

A follower holds the average of m and bot at hr, so the stack's midpoint sits
where the gain stage's switches sit. It has two PMOS pairs, m against hr and bot
against hr, summed into one load, and a sink on bot. hr only sees gates.

The error amplifier is a current-mirror stage (PMOS pair of 40u/5u a side,
40 uA tail) into a PMOS output (40u/0.5u against a 100 uA sink), with 1.5 pF
of Miller capacitance from vsw to o1 and 5 pF of hold capacitance on vsw. With
en low, vsw and every inner node are tied to a rail.

| port | function |
|---|---|
| vdd, vss | supplies |
| hr | input-bias replica node, 73 kOhm, gate loads only |
| ibias | 10 uA line o7 of the bias block into the block's own NMOS diode |
| en, enb | power-down at VDD level, en high = on |
| trim3 .. trim0, trim3b .. trim0b | TRIM and its complement at VDD level, 1000 = untrimmed |
| vsw | output |

## Sizing rule

Every degeneration switch and every replica unit has L = 0.5 um, and W (um)
times the rppd resistance of its branch at typical (kOhm) is

K = 13.5 um*kOhm

so R0's branch of 3.5 kOhm takes a switch of 3.86 um. A larger K asks for
more on-resistance, so it lowers vsw everywhere and with it the overdrive at
slow_cold. Both ends cannot hold together, and vsw at or below 2.7 V comes
first, so K was lowered from 16 until code 0000 at slow_hot_bcs (ss, 125 C,
3.0 V, best-case passives) came near 2.7 V. An earlier replica at K = 12.8
needed 2.714 V there. At K = 13.5 code 0000 needs 2.635 V, which leaves room
for mismatch (sigma of vsw about 12 mV at slow_hot), and slow_cold keeps
0.323 V of overdrive on code 1111 against the 0.4 V wanted. K = 16 was not run
with the final replica. The overdrive is taken on R0's switch in the bench as
vsw minus v(hr) minus the device's own threshold (a probe of the bench's
switch, at its source).

Two limits of the rule showed up on the way:

- On-resistance times width is not constant below 4 um. At slow_cold, with
  the gate at 1.8 V, a 2 um switch gave 4.20 kOhm*um against 4.80 for 3.86 um
  and 4.85 for 8 um. The replica therefore uses 4 um units, and no switch of
  the gain stage should be narrower than 4 um, or it must be checked against
  the bench.
- rppd carries a large end resistance that tracks the corners differently
  from the sheet. One piece 30.38 um long measured 6.05 (slow_cold) to 7.26
  (fast_hot) times a 4.34 um piece. The reference leg is therefore built of
  equal units. The replica resistor is two pieces of 51.95 um, while the gain
  stage's branch halves are 13 to 19 um, so f against a real branch will move
  over the corners by their difference in end resistance. This was not
  simulated. Building the branches from units of the replica's length would
  remove it.

## Bench

benches/switch_gate.sp (`switch_gate` in signoff/mintide.toml) runs the block
with the real bias block (IREF 20 uA, line o7 into ibias) and input_bias (500
Ohm a side) for hr. vsw feeds one degeneration_driver whose d inputs step from
0000 to 0111 at 1.5 us, driving NMOS gates of 5.06, 10.5 and 22.5 um, and R0's
3.86 um switch on vsw itself. The switches' channels sit at a copy of hr made
by an ideal buffer in the testbench. f is R0's switch (1 mV across it) against
an rppd R0 of 3.5 kOhm, both at the corner. The replica's own ratio is printed
as f_replica. The gain shift of each code is 20 log10((1 + f(1000))/(1 + f)).

- The sixteen codes come from one DC sweep of the code source, each point
  starting from the last.
- The phase margin is taken at codes 0000, 1000 and 1111 by Blackman's formula
  with the port at vsw. The killed run holds m at AC ground through 1 F. A loop
  held at a rail has no crossover and prints 0.
- One transient from power-down gives settle_ns (en rising to vsw within 1 %
  of the operating point of code 1000), hr_settle_ns (the same for hr), and the
  droop at the 0000 to 0111 step. droop_db is taken from the replica's own
  ratio, 20 log10((1 + f_peak)/(1 + f_before)).

The bench takes 24.2 s of user and 0.5 s of system CPU at slow_cold
(`/usr/bin/time -f '%U %S %e' signoff sim signoff/mintide.toml switch_gate
--corner slow_cold`).

## Figures

Schematic, from `signoff sim benches/blocks.toml switch_gate --corner C` for
the four corners and `signoff sim benches/crossings.toml switch_gate --corner
slow_hot_bcs` for the crossing.

| corner | f at 1000 | vsw over the codes (V) | least overdrive (V) | margin (deg) | crossover at 0000 / 1111 (MHz) |
|---|---|---|---|---|---|
| typical | 0.393 | 1.695 to 1.971 | 0.443 | 65.1 | 1.09 / 2.57 |
| slow_cold | 0.389 | 1.703 to 1.880 | 0.323 | 62.0 | 1.78 / 3.88 |
| slow_hot | 0.395 | 1.928 to 2.359 | 0.624 | 70.4 | 0.57 / 1.44 |
| fast_hot | 0.394 | 1.782 to 2.281 | 0.696 | 71.4 | 0.54 / 1.41 |
| slow_hot_bcs | 0.395 | 2.057 to 2.635 | 0.763 | 73.3 | 0.39 / 1.16 |

| corner | trim range low / high (dB) | largest step (dB) | monotonic | settle (ns) | hr settle (ns) | droop (mV) | droop (dB) | vsw in power-down (V) |
|---|---|---|---|---|---|---|---|---|
| typical | 0.610 / 0.565 | 0.083 | yes | 418 | 340 | 164 | 1.42 | 3.4e-9 |
| slow_cold | 0.599 / 0.555 | 0.082 | yes | 406 | 359 | 145 | 2.74 | 1.3e-12 |
| slow_hot | 0.616 / 0.572 | 0.084 | yes | 615 | 417 | 198 | 0.93 | 3.8e-7 |
| fast_hot | 0.619 / 0.576 | 0.084 | yes | 621 | 330 | 204 | 0.74 | 1.8e-6 |
| slow_hot_bcs | 0.619 / 0.577 | 0.085 | yes | 633 | 383 | 238 | 0.75 | 3.8e-7 |

Ten mismatch samples, `signoff sim benches/blocks.toml switch_gate --corner C
--samples 10 --seed 1`, schematic:

| figure | slow_cold | slow_hot |
|---|---|---|
| f at 1000 | 0.375 to 0.396 | 0.387 to 0.399 |
| sigma of the gain from f (dB) | 0.041 | 0.026 |
| sigma of the gain from the replica's own ratio (dB) | 0.017 | 0.018 |
| vsw over the codes (V) | 1.688 to 1.890 | 1.913 to 2.381 |
| least overdrive (V) | 0.315 to 0.334 | 0.614 to 0.636 |
| margin (deg) | 61.4 to 62.9 | 70.0 to 71.0 |
| trim range low (dB) | 0.568 to 0.614 | 0.601 to 0.626 |
| trim range high (dB) | 0.523 to 0.575 | 0.555 to 0.582 |
| largest step (dB) | 0.076 to 0.085 | 0.081 to 0.086 |
| monotonic | every sample | every sample |

The replica's own ratio carries the amplifier's offset and the reference
leg's mismatch, since the loop takes out the stack's own. Its 3 sigma is
0.052 dB at slow_cold and 0.053 dB at slow_hot, against 0.05 dB. The spread of
f on R0's switch adds the stack's mismatch and that of the bench's own switch
and resistor.

## In the sign-off

The tables above are from the block's own runs before it joined the macro.
The sign-off run of `.ci/run` on a clean clone at commit 5279296 holds the
revision with the power-down fixes below and the plain degeneration drivers
(schematic): phase margin 61.9 to 71.4 deg over the four corners and 60.8 to
69.7 deg with two mismatch samples at slow_cold and slow_hot, vsw 1.88 to
2.36 V over the trim codes, least overdrive 0.32 V at slow_cold, settling
477 to 744 ns and a droop worth 0.07 to 0.17 dB of gain. The tails now start
from VSS at enable, which made the settling 60 to 130 ns slower than in the
tables above. With the plain drivers the droop fell from 0.74 to 2.74 dB to
0.07 to 0.17 dB, still above 0.05 dB.

## What is not met

- Overdrive at slow_cold is 0.32 V against 0.4 V, as the sizing rule above
  explains.
- vsw settles 477 to 744 ns after en rises in the sign-off, against 250 ns. hr itself settles
  330 to 417 ns after en in this bench, and the loop's crossover falls to
  0.39 MHz at slow_hot_bcs on code 0000, because the loop gain goes with the
  inverse of the switch's overdrive.
- The droop at 0000 to 0111 is worth 0.07 to 0.17 dB of gain in the
  sign-off, against 0.05 dB. With the RC-ladder drivers it was 0.74 to
  2.74 dB, since they charged 3.9 pF from vsw at that step.
- The replica's ratio spreads by 0.052 dB at 3 sigma, just over 0.05 dB.

## Not run

- Mismatch at typical and fast_hot, and the other crossings of
  benches/crossings.toml.
- The margin at codes other than 0000, 1000 and 1111.
- The supply current of the block. By design it is about 210 uA.
- A layout.

## Planted fault

tests/faults/switch_gate_replica_length.patch draws XRR2 5.195 um long in
place of 51.95 um, and the sign-off aims it at the row vsw_headroom. At typical (`signoff sim benches/blocks.toml switch_gate
--corner typical` on a patched copy, schematic) f at 1000 falls from 0.393 to
0.218, trim_range_low_db from 0.610 to 0.387 and trim_range_high_db from 0.565
to 0.371, and vsw_max_v rises from 1.971 to 2.723 V. The trim ranges fall
below 0.5 dB at typical, slow_cold and slow_hot alike. At slow_hot vsw reaches
2.974 V and the loop is held at the rail on code 0000.

## Design failures

- In the whole macro the power-down current at 125 C rose from 0.03 uA to
  366 uA (power bench, typical corner at 125 C). The amplifier's and the
  follower's tails were pulled to VDD in power-down while their pairs' gates
  sat near VSS and their loads were pulled to VSS, so every pair conducted
  from VDD to VSS through the pull-ups. The tails now go to VSS, which puts
  the pairs off, and the power bench at typical and 125 C gives 0.028 uA.
- With the tails at VSS, the macro's power-down operating point at typical
  found no solution, not even through ngspice's transient fallback: the
  bridge's top node hung on 150 resistors at zero current. An NMOS now ties
  top to VSS in power-down, and the operating point converges directly.

- The first amplifier had 16u/16u mirror loads. Their poles sat near 10 MHz,
  close to the loop's crossover, and a step of one code rang at about 2.5 MHz
  with a slow decay at typical. The loads went to 12u/6u and the output
  device's standing current to 100 uA, and the margins are now 62 to 73 deg
  (tables above).
- Blackman's formula with the output device's gm killed gave a crossover of
  10 to 18 MHz and about 90 deg while the step rang. The Miller capacitor
  still closes the loop with that gm killed. The port moved to vsw, with m
  held at AC ground in the killed run. That gives 1 to 4 MHz, which matches
  the transients.
- A replica of 2 um units set R0's 3.86 um switch to f = 0.474 at slow_cold
  in place of 0.40, from the narrow-width effect above. The units are now
  4 um.
- With m and bot in parallel on one pair, the follower held their average
  13 mV above hr at typical, from the square law at 174 mV across the stack.
  Two pairs summed into one load hold it within 0.1 mV.
- At enable the follower's tails fall from VDD, and 10u/5u gates on hr took hr
  to -0.4 V. hr settled about 300 ns later than with hr buffered from the
  block in a scratch deck. The hr devices are 6u/3u now, and hr dips to
  -0.13 V.
- An operating point from scratch twice found a dead state, once with the
  bias block at zero current and once, with mismatch at slow_cold, with vsw
  at VSS after ngspice's transient fallback. The first matrix was singular at
  the rppd models' inner nodes. The bench gives starting values for the bias
  and the loop and a 1 TOhm shunt on every node, and steps the codes by a DC
  sweep. No run since needed the fallback. The power-down operating point of
  every run converged directly.
