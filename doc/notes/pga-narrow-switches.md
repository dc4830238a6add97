# Narrow degeneration switches on vsw

Every degeneration switch of pga_core now takes its gate from vsw, which
switch_gate makes so that a replica switch is 0.4 of a replica rppd. R0's
always-on switch sits on vsw directly and the three switched branches through
degeneration_driver, which runs on pga's vsw pin. switch_driver (k) runs on
VDD, because the output mirror's cascode pass devices need the full gate.
Every switch is 0.5 um long, and its width times its branch resistance (both
halves, typical) is 13.5 um*kOhm, the product that switch_gate gives its
replica. Each branch is therefore R (1 + f), and its switch follows rppd over
the corners.

| Branch | rppd width (um) | Half length (um) | Branch (kOhm, typical) | Switch (um) | Switch before (um) |
|---|---|---|---|---|---|
| R0 | 2 | 14.20 | 3.75 | 3.60 (always on) | 80 |
| R1 | 2 | 10.36 | 2.76 | 4.88 | 80 |
| R2 | 4 | 10.17 | 1.36 | 9.96 | 160 |
| R3 | 8 | 9.37 | 0.63 | 21.6 | 320 |

The switches are 15 to 22 times narrower than before. The layout keeps its
rows and common-centroid placement, with vsw labelled as a port.
degeneration_driver has lost its RC ladders and is two inverters a bit, with
long output devices (see below).

## Gain at the corners

The block benches gain, noise and im3 take their bias lines from the bias
block (IREF 20 uA) and vsw from switch_gate at trim 1000, and drive the
switch gates through degeneration_driver. The halves were set in three
passes of `signoff sim signoff/mintide.toml gain --corner
typical,slow_cold,slow_hot,fast_hot -j 3` on the extracted layout, so that the
middle of each code's spread over the four corners lies within 0.02 dB of its
nominal gain. Gain in dB at 71 MHz from the source (extracted core):

| Corner | vsw (V) | 0 | 3 | 6 | 9 | 12 | 15 | 18 | 21 | bw_min, 3 dB below the 71 MHz gain (MHz) | step min / max (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 1.769 | 0.11 | 3.11 | 6.11 | 9.12 | 12.12 | 15.13 | 18.15 | 21.16 | 187.5 | 3.00 / 3.02 |
| slow_cold | 1.706 | 0.22 | 3.23 | 6.29 | 9.29 | 12.38 | 15.39 | 18.52 | 21.52 | 189.8 | 3.00 / 3.13 |
| slow_hot | 2.084 | -0.23 | 2.76 | 5.68 | 8.67 | 11.60 | 14.59 | 17.49 | 20.47 | 163.7 | 2.90 / 2.99 |
| fast_hot | 1.968 | -0.04 | 2.97 | 5.85 | 8.86 | 11.71 | 14.71 | 17.46 | 20.47 | 174.3 | 2.75 / 3.01 |

Codes 0 to 5 are within 0.41 dB of nominal. Codes 6 and 7 span 1.06 dB over
the four corners (0.86 dB before), so the best centring leaves 0.54 dB at
slow_cold and slow_hot, which misses the 0.5 dB budget by 0.04 dB. The
crossings were not run.

## Design failures met

- Off-grid finger widths broke LVS. The first widths were rounded to 0.01 um,
  so a finger of 1.075 um had a half-width off the 5 nm grid, and one unit of
  the R0 switch lost its gate contact (a floating gate net in LVS). Every
  switch width is now a multiple of 0.01 um times its finger count.
- The replica source sits at hr, not at X. In scratch runs with an ideal loop
  in place of switch_gate, hr stood 15 to 45 mV above the common mode of X
  (most at slow_cold), so the core switches had more overdrive than the
  replica and read low against f. With the same ideal loop taking X's common
  mode instead of hr, the spread of code 7 fell from 1.07 to 0.79 dB. This is
  the main lever left for codes 6 and 7, and it lies in switch_gate.
- Plain edges do not meet the common-mode step. With fast inverters the
  step at a change of the d bits was 17 to 19 mV at typical and 32 to 42 mV at
  slow_cold and slow_hot (scratch deck with a fixed vsw). The charge leaves
  while the gate is between vsw and the channel threshold, the top third of
  the swing, so even a 30 ns edge moves it within about 10 ns. Long output
  devices (PMOS 1.5 um wide and 8, 6 and 3 um long, NMOS 0.5 um wide and 12,
  9 and 6 um long for bits 0, 1 and 2) bring the rising step down by about a
  third, and falling edges of 25 to 37 ns gained only 3 to 6 mV. Half-width
  dummy switches on the complement gate would cancel the charge, but the
  driver's complement outputs would need three more pins on pga_core.

## Common-mode steps

`signoff sim benches/blocks.toml d_handover --corner X` and the same for
k_handover, extracted core, switch_gate at trim 1000 with a 10 uA bench
current on its bias pin:

| Corner | d on (mV) | d off (mV) | k up (mV) | k down (mV) |
|---|---|---|---|---|
| typical | 11.0 | 17.7 | 11.2 | 7.5 |
| slow_cold | 23.1 | 33.8 | 12.1 | 6.8 |
| slow_hot | 28.6 | 38.7 | 13.5 | 7.2 |
| fast_hot | 11.0 | 13.2 | 10.7 | 9.2 |

The d step is no worse than with the RC ladders (22 to 44 mV) but misses the
10 mV budget at every corner. The k step is as before (11.2 and 7.1 mV at
typical).

## Other figures

Extracted core, bias block and switch_gate as above, `signoff sim
signoff/mintide.toml noise --corner typical,slow_cold,slow_hot,fast_hot -j 2`
and `... im3 --corner typical,slow_cold,slow_hot,fast_hot -j 3` (the im3
bench also runs the 0.4 Vpp rows):

| Figure | typical | slow_cold | slow_hot | fast_hot | limit |
|---|---|---|---|---|---|
| noise, code 7 (nV/rtHz) | 5.99 | 5.39 | 7.41 | 6.99 | at most 10 |
| IM3 code 0, 0.2 Vpp (dBc) | -74.2 | -81.8 | -76.1 | -68.9 | at most -60 |
| IM3 code 7, 0.2 Vpp (dBc) | -85.4 | -84.0 | -76.8 | -82.1 | at most -60 |
| IM3 code 0, 0.4 Vpp (dBc) | -61.9 | -69.9 | -64.3 | -56.8 | stretch, -60 |
| IM3 code 7, 0.4 Vpp (dBc) | -74.2 | -72.5 | -64.9 | -70.3 | stretch, -60 |

At 0.4 Vpp the worst code 0 figure is 0.7 dB better than before (-56.1 dBc)
and the worst code 7 figure 2.0 dB better (-62.9 dBc). `signoff run
signoff/pga_core.toml` ends SIGNOFF PASS (DRC, LVS, bandwidth, the layout
fault). The gain bench at typical first reached some operating points only
through ngspice's transient fallback, because the bias block also rests at
zero current. gain, noise and im3 now give ngspice starting values for the
bias block and the loop, a 1 TOhm shunt on every node and more iterations, as
the switch_gate bench does, and the gain bench at typical then gave the same
gains within 1e-6 dB with no fallback.

With the bias block in place of the ideal 10 uA sources on pga_core and
input_bias (a scratch copy of each deck, same corners), every code's gain
moves by 0.04 dB or less, the least bandwidth (3 dB below the 71 MHz gain)
falls by 1.4 to 1.7 MHz and the
noise of code 7 rises by 0.02 nV/rtHz or less. The IM3 deck was not run with
the ideal sources.

## Run cost at slow_cold

| Bench | CPU (s) | wall (s) |
|---|---|---|
| gain | 30.0 | 29.3 |
| noise | 24.7 | 24.4 |
| im3 (0.2 and 0.4 Vpp) | 1118.0 | 609.1 |
| d_handover | 112.3 | 111.9 |
| k_handover | 102.3 | 101.7 |

Each bench was timed alone with `/usr/bin/time` around `signoff sim ...
--corner slow_cold` on a machine shared with other runs. im3 took 3.6 CPU
minutes for its two runs before, and 18.6 now with the bias block and
switch_gate in the deck, far over the aim of 2 CPU minutes a corner. gain and
noise stay near half a CPU minute.

## Trim reaches code 0 weakly

The trim bench (`python3 model/trim.py` through the sign-off, row trim_range)
moves code 7 by 0.42 to 0.46 dB each way over the sixteen trim codes, but
code 0 by only 0.09 to 0.15 dB. At slow_hot vsw goes from 2.36 to 1.93 V over
the trim, which by the replica's own law moves R0's switch from about 1.2 to
2.1 kOhm, and should move code 0 by about 1.3 dB. The cause is the cascode
bias network: XRCB and XRCB2 (654 Ohm each) join R0's two midpoints through
ncb, so about 1.3 kOhm lies across R0's switch. With the wide switch (23 Ohm)
this shunt did nothing. Now it carries most of R0's signal, R0 no longer
follows f, and the trim and the untrimmed centring of code 0 both suffer. The
mend is to take the cascode bias from the midpoints through resistors well
above R0's switch (or from X itself), then set the halves again. It was not
made in this cut, and trim_range, untrimmed_gain_error and
trimmed_gain_error stay on the pending list.

## Not done

- The halves were set on an earlier revision of switch_gate. With the final
  revision code 7 reads up to 21.79 dB at slow_cold, so the halves must be
  set again once R0's shunt is mended.
- The detector harness (detector_transfer and detector_mismatch) still ties
  pga_core's vsw to VDD and drives the gates from VDD, since there the gain
  stage is only the load on gp and gn. powerdown_nodes ties vsw to VSS, as
  switch_gate does in power-down. Every other deck with pga_core takes vsw
  from switch_gate at TRIM 1000.
- The edge times of the adopted driver were not measured. They lie between
  those of the two scratch drivers above, which were at most 37 ns (10 to
  90%) at slow_hot, so the 30 ns limit is not shown.
- Half-width dummy switches on the complement gate were not tried, because
  they need the driver's complement outputs on three more pins of pga_core.
- No run at the crossings or with mismatch.
