# Switch gate in the macro

Placing switch_gate and the TRIM level shifters in the macro and in the
block benches met three failures. Each was found at the typical or
slow_cold corner and mended before the clean-clone run at commit 5279296.

## TRIM nets shorted the ladder taps

- Symptom: levels_ends at typical settled on the 12 dB code at every level,
  with 0.033 Vpp at 36 mVpp, and the model's whole-macro deck read 17.7 dB
  from the model (`signoff sim signoff/mintide.toml levels_ends model
  --corner typical`).
- Cause: the level-shifted TRIM bits were named t0 to t3 inside mintide,
  the names of the ladder's taps, so the shifters drove four taps to the
  rails.
- Fix: the TRIM nets are tr0 to tr3 and tr0b to tr3b. The same decks then
  gave 0.410 to 0.417 Vpp and a model error of 0.030 dB.

## Loops bench stalled at slow_cold

- Symptom: in the first clean-clone run with switch_gate in the loops bench,
  the run at slow_cold had not finished after the bench's 30 minutes, so
  cmfb_phase_margin and fvf_phase_margin gave no value there.
- Cause: each of the bench's operating points, with ten copies of the stage
  and one generator, went through long gmin stepping from scratch.
- Fix: nodesets on vsw, hr and three inner nodes of the generator, a 1 TOhm
  shunt on every node and 400 first iterations. The run at slow_cold then took
  4.1 CPU minutes in a scratch rerun and 5.35 in the clean-clone run at
  5279296, where it gave 65.7 deg (CMFB) and 59.3 deg (FVF).

## Block benches on the bias block

- Symptom: with the bias block in place of ideal 10 uA sources, the gain
  bench at typical reached some operating points only through ngspice's
  transient fallback, and so did one operating point of the trim bench with
  ideal lines.
- Cause: the bias block also rests at zero current, and the generator's loop
  has a dead state with vsw at VSS.
- Fix: the same nodesets and shunt in gain, noise, im3 and the trim bench.
  The gain bench at typical then gave the same gains within 1e-6 dB with no
  fallback.

The power-down current and the power-down operating point that the
generator broke are in the note on the switch-gate generator.
