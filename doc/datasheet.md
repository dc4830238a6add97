# Mintide datasheet

Mintide is a feedforward automatic gain control macro for the 71 MHz IF strip
of a duty-cycled receiver on IHP SG13G2. It accepts 36 to 400 mVpp
differential at its input and holds the output near 0.4 Vpp differential by
choosing one of eight gains, 0 to 21 dB in 3 dB steps. A level detector on
the input drives a comparator bank, and the code it gives sets the gain stage
on the same input. No loop closes around the gain, so a new level is followed
as fast as the detector and the code register allow. The analog part runs
from 3.0 to 3.6 V over -40 to 125 C on sg13_hv MOS, rppd resistors and
cap_cmim. A small sequencer on the 1.2 V logic supply handles power-down,
wake-up and the code register.

The architecture follows the feedforward AGC of Alegre, Calvo and Celma, "A
Low-Voltage High-Performance CMOS Feedforward AGC Circuit for Wideband
Wireless Receivers" (ETRI Journal, 2008, Section II). Mintide moves it to
3.3 V thick-oxide devices and adds AC-coupled inputs, a common-mode loop, a
clocked wake-up and a power-down.

## Block diagram

```
 INP/INN -- Cc --+---- gain stage: FVF pair -- degeneration -- mirror 5:5 or 7:5 -- RL --+-- OUTP/OUTN
                 |                             ^ d2 d1 d0      ^ k                 CMFB -+
          input bias (replica)                 |               |
                 +-- detector: FVF pair -- rectifier -- Chold || Rhold -- filter
                                                                             | vhold
 VREF -- ladder (7 taps) --------------------------------------------------- comparators h0 h1 h2, h3 via reference mux
                                                                             | level shifters
 CLK PD FREEZE -- sequencer (VDDD): wake-up count, code register ----------- GAIN[3:0] -- level shifters -- d2 d1 d0, k
 TRIM[3:0] -- level shifters -- switch-gate generator (replica switch and rppd, hr) -- vsw to the d drivers and R0's switch
 IREF -- bias (cascode distribution, power-down switches)
```

- The gain stage is a degenerated pair with flipped-voltage-follower inputs
  and rppd loads. Three thermometer-switched degeneration branches (d2, d1,
  d0) give 0 to 18 dB in 6 dB steps, and the output mirror ratio of 1 or 7:5
  (k) adds the 3 dB step. A common-mode loop holds the outputs at 0.75 VDD.
- The detector uses the same transconductor core with about 6 dB of gain. A
  full-wave current-mirror rectifier charges a hold capacitor shunted by an
  rppd resistor, so the held voltage is proportional to the input amplitude.
- An rppd ladder across VREF gives the thresholds. Comparators h0, h1 and h2
  set the d bits, and h3 sets k against the tap 3 dB above the lower edge of
  the band that the d bits select.
- The inputs are AC-coupled (8 pF per side), and their common mode is set by
  a replica of one follower half.
- Every degeneration switch takes its gate from vsw, which the switch-gate
  generator sets so that a replica switch is a fixed fraction f of a replica
  rppd resistor (0.40 at TRIM 1000). Each switch is sized at the same
  fraction of its own branch, so each branch is R (1 + f) and follows rppd
  over the corners. TRIM[3:0] moves f in sixteen steps.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | sequencer and the low side of the level shifters |
| VSS | ground | 0 | common ground and substrate |
| INP, INN | input | AC-coupled | 36 to 400 mVpp differential, from 500 ohm per side |
| OUTP, OUTN | output | common mode 0.75 VDD | 0.4 Vpp differential into 150 fF per side |
| IREF | input | about 0.9 V | bias current, 20 uA into the pin |
| VREF | input | 1.2 V | reference voltage of the threshold ladder, 100 ohm source |
| CLK | input | VDDD | clock, 32 MHz |
| PD | input | VDDD | power-down, high = off, asynchronous |
| FREEZE | input | VDDD | high holds the present gain code, synchronous to CLK |
| READY | output | VDDD | high once the output is valid |
| GAIN[3:0] | output | VDDD | applied code {k, d2, d1, d0}, reset code 0000 (0 dB) |
| TRIM[3:0] | input | VDDD, static | switch-gate trim, 1000 = untrimmed; set while PD is high |

## Gain codes

The input level is given in dB below 400 mVpp at the source. Every boundary
lies midway between two codes, so the output stays within 1.5 dB of 0.4 Vpp
when every gain and threshold is at its nominal value.

| input (dB below 400 mVpp) | gain (dB) | GAIN {k, d2, d1, d0} |
|---|---|---|
| above -1.5 | 0 | 0000 |
| -1.5 to -4.5 | 3 | 1000 |
| -4.5 to -7.5 | 6 | 0001 |
| -7.5 to -10.5 | 9 | 1001 |
| -10.5 to -13.5 | 12 | 0011 |
| -13.5 to -16.5 | 15 | 1011 |
| -16.5 to -19.5 | 18 | 0111 |
| below -19.5 | 21 | 1111 |

## Sequencer

The sequencer runs on CLK and is reset only by PD. While PD is high the bias
is off, the detector's hold capacitor is shorted, READY is low and GAIN is
0000, all asynchronously. The release of PD passes through a two-flop
synchroniser, and a counter then times the wake-up. Counting rising CLK
edges from the first one after PD falls:

| edge | event |
|---|---|
| 2 | the synchronised release reaches the counter |
| 3 | bias enabled, counter at 1 |
| 11 | hold capacitor released (the counter has reached 8) |
| 27 | READY asserted (the counter has reached 24, where it stops) |

READY therefore rises 26 to 27 CLK periods after PD falls, 813 to 844 ns at
32 MHz. The wake bench measured 827.3 ns at most over the four corners
(sign-off run at commit 3925d03, extracted core).

GAIN is one register in the CLK domain. It holds 0000 until the first edge
after READY rises. From then on it loads the comparator code on a rising
edge only when both conditions hold:

- the two latest samples of the comparator outputs, each taken after a
  two-flop synchroniser, agree,
- the synchronised FREEZE is low.

A change of the comparator outputs therefore reaches GAIN on the fourth
rising edge after it, 3 to 4 CLK periods (94 to 125 ns at 32 MHz) plus the
level shifters. The agreement rule matters at a coarse change, because h3's
reference is re-pointed and the comparators can show a code one 3 dB step
beyond the band for up to 20 ns. Such a code never reaches GAIN: the
logic testbench freezes 64 coarse crossings with h3 20 ns behind its
reference and finds none, and scratch runs rejected excursions of up to
30 ns, just under one CLK period (note on the margin of the GAIN register's
agreement).

FREEZE stops the register from the third rising edge after it is asserted,
so a code may still load on the first two. The code held on GAIN stays there
until FREEZE is released, and loading resumes from the third edge after the
release.

### Power-up

PD must be high while VDD and VDDD rise, and must stay high for at least two
CLK periods after both supplies are within range. A receiver that wants the
macro on at once still pulses PD this way at power-up.

## Electrical characteristics

VDD 3.0 to 3.6 V, VDDD 1.08 to 1.32 V, -40 to 125 C, input from 500 ohm per
side, 150 fF per output side. Minimum and maximum are over the four
sign-off corners (typical: tt, 3.3 V, 27 C; slow_cold: ss, 3.0 V, -40 C;
slow_hot: ss, 3.0 V, 125 C; fast_hot: ff, 3.6 V, 125 C, with the passives
at their worst or best case to match), and over two fixed-seed mismatch
samples where the row has them. Every figure is from the sign-off run of
`.ci/run` on a clean clone at commit 3925d03, 2026-12-24. In that run
pga_core is simulated from its extracted layout and every other block from
its schematic (view "extracted core"); the model rows run the real-number
model on figures that its own block decks gave at the same corner. Where a
row has two samples, the typical column gives both.

| parameter | condition | min | typ | max | limit | view |
|---|---|---|---|---|---|---|
| output after a 21 dB upward step, least (Vpp) | 36 to 400 mVpp at 71 MHz, 400 ns to 1 us after the step | 0.384 | 0.401 / 0.398 | 0.410 | at least 0.28 Vpp | extracted core |
| output after a 21 dB upward step, largest (Vpp) | the same | 0.386 | 0.402 / 0.400 | 0.411 | at most 0.56 Vpp | extracted core |
| output after a 21 dB downward step, least (Vpp) | 400 to 36 mVpp, 2 to 2.5 us after the step | 0.375 | 0.411 / 0.407 | 0.421 | at least 0.28 Vpp | extracted core |
| output after a 21 dB downward step, largest (Vpp) | the same | 0.375 | 0.412 / 0.408 | 0.421 | at most 0.56 Vpp | extracted core |
| settled output, least (Vpp) | 36 to 400 mVpp every 1.5 dB, typical only |  | 0.340 |  | at least 0.28 Vpp | extracted core |
| settled output, largest (Vpp) | the same |  | 0.414 |  | at most 0.56 Vpp | extracted core |
| settled output, least (Vpp) | 36, 142 and 400 mVpp | 0.385 | 0.404 | 0.408 | at least 0.28 Vpp | extracted core |
| settled output, largest (Vpp) | the same | 0.397 | 0.418 | 0.428 | at most 0.56 Vpp | extracted core |
| settled output over 0.25 dB sweeps, least (Vpp) | 36 to 400 mVpp up and down, thresholds at mean plus and minus 3 sigma | 0.288 | 0.323 / 0.318 | 0.328 | at least 0.28 Vpp | model, block figures with extracted core |
| settled output over 0.25 dB sweeps, largest (Vpp) | the same | 0.484 | 0.529 / 0.528 | 0.539 | at most 0.56 Vpp | model, block figures with extracted core |
| model against transistors, settled output (dB) | 36 mVpp, 0.5 dB either side of the lowest trip, 142 and 400 mVpp | 0.010 | 0.029 | 0.054 | at most 0.5 dB | model and extracted core |
| gain step, least (dB) | adjacent codes at 71 MHz | 2.75 | 2.93 | 2.93 | at least 2 dB | extracted core |
| gain step, largest (dB) | the same | 3.05 | 3.17 | 3.18 | at most 4 dB | extracted core |
| -3 dB bandwidth (MHz) | lowest over the eight codes | 164.7 | 188.6 | 191.4 | at least 140 MHz | extracted core |
| input noise density (nV/rtHz) | 71 MHz, 21 dB code, source resistors noiseless | 5.41 | 5.94 | 7.34 | at most 10 nV/rtHz | extracted core |
| IM3, 0 dB code (dBc) | tones at 70 and 71 MHz, 0.2 Vpp composite output | -81.2 | -73.6 | -68.2 | at most -60 dBc | extracted core |
| IM3, 21 dB code (dBc) | the same | -85.3 | -85.3 | -74.9 | at most -60 dBc | extracted core |
| IM3, 0 dB code (stretch) (dBc) | 0.4 Vpp composite output | -69.3 | -61.4 | -56.1 | at most -60 dBc | extracted core |
| IM3, 21 dB code (stretch) (dBc) | 0.4 Vpp composite output | -73.9 | -73.9 | -62.9 | at most -60 dBc | extracted core |
| power-down release to READY (ns) | no input and 36 mVpp | 827.1 | 827.1 | 827.3 | at most 1000 ns | extracted core |
| output common mode at READY against 0.75 VDD (mV) | the same | 0.1 | 2.4 | 12.5 | at most 20 mV | extracted core |
| reset code on GAIN at READY (1 = yes) | the same |  | 1 |  | 1 (yes) | extracted core |
| active power, every supply (mW) | 3.3 V, 27 C, typical only |  | 6.78 |  | at most 9 mW | extracted core |
| power-down current (stretch) (uA) | 125 C | 0.013 | 0.024 | 0.063 | at most 1 uA | extracted core |
| common-mode loop phase margin (deg) | worst code | 65.7 | 68.6 | 73.1 | at least 45 deg | extracted core |
| FVF loop phase margin (deg) | gain stage and detector, worst code | 53.7 | 55.7 | 58.3 | at least 45 deg | extracted core |
| failed checks of the sequencer testbench (count) | RTL with the model, Icarus |  | 0 |  | 0 | RTL and model |
| unknown outputs after reset (count) | RTL, Icarus, every flop unknown at start |  | 0 |  | 0 | RTL |
| violations after detailed routing (count) | sequencer, OpenROAD flow |  | 0 |  | 0 | routed sequencer |
| worst setup slack (ns) | slow and fast Liberty corners, 5 % derate, 32 MHz |  | 23.8 |  | at least 0 ns | routed sequencer |
| worst hold slack (ns) | the same |  | 0.101 |  | at least 0 ns | routed sequencer |

## Output common mode at a code change

A change of the gain code moves the output common mode for a short time,
which a DC-coupled next stage sees on every code change of the attack. The
k bit switches mirror units whose hand-over is matched, and moves the
one-period average of the output common mode by 7.1 and 11.2 mV (k_handover
block bench at typical, extracted pga_core, 2026-12-24). The d bits switch wide
degeneration switches whose channel charge goes into the gain stage's X
nodes. Their gates are driven through an RC ladder for each bit, so the
charge leaves over about 75 ns and the common-mode loop follows most of it.

| code change | one-period average of the output common mode | run |
|---|---|---|
| code 0 to 6 and back (d bits only), four corners | 22 to 44 mV | d_handover block bench, drivers from their schematic, pga_core extracted, 2026-12-24 |
| 21 dB upward step at slow_hot, every bit at once (sample 2) | +62 mV at most, within 9 mV from 49 ns after the change | step_up deck at slow_hot rerun with its waveforms written, pga_core extracted, 2026-12-24 (note on the degeneration switch step) |
| 21 dB upward step at slow_hot, d bits then k 62 ns later (sample 1) | 42 mV, then 35 mV | the same run |

This step is above the 20 mV that the wake row allows at READY and is not
signed off (see below).

## Typical curves

The curves come from `make plots`, which runs the decks of benches/plots.toml
and the model bench through the sign-off command into build/plots/, and then
draws them with doc/plots.py. pga_core is simulated from its extracted layout
and every other block from its schematic.

![Gain against frequency](plot_gain_frequency.png)

Gain from the 500 ohm source against frequency for every code, extracted
pga_core, typical (thick) and slow_cold, slow_hot and fast_hot (thin).

![Output after 21 dB input steps](plot_steps.png)

Whole circuit at typical with nominal devices, extracted pga_core (make
plots, 2026-12-24, at commit 3925d03):
differential output and its common mode averaged over one 71 MHz period
after a 21 dB step up and down, with the GAIN changes marked and dashed lines
at the peaks of 0.28 and 0.56 Vpp.

![Output amplitude against input level](plot_transfer.png)

Output amplitude against input level from the model's sweep in 0.25 dB steps
at the four corners, up and down, with the comparator thresholds at their
nominal values, and the whole circuit's points at the five levels of the
model bench (extracted pga_core). Both come from the model bench of the
sign-off run at commit 3925d03; the rows sweep_low and sweep_high add the
three-sigma thresholds, which this plot leaves out.

![Layout of pga_core](pga_core_layout.png)

Layout of pga_core (gain stage, common-mode loop and degeneration array),
116.0 by 473.6 um.

## Comparison with the published design

The table sets Mintide beside the design of Alegre, Calvo and Celma (Table 1
of their paper). Their figures are simulated in 0.35 um CMOS (Section III).
Ours come from the sign-off run at commit 3925d03, extracted core, as worst
figures over typical, slow_cold, slow_hot and fast_hot unless the row says
otherwise.

| parameter | Alegre, Calvo and Celma | Mintide |
|---|---|---|
| technology | 0.35 um CMOS | IHP SG13G2, sg13_hv MOS |
| supply | 1.8 V | 3.0 to 3.6 V, logic 1.08 to 1.32 V |
| output | 400 mVpp differential | 0.4 Vpp differential, 0.340 to 0.428 Vpp settled over the step and level benches |
| bandwidth | 100 MHz | 164.7 MHz at the worst code and corner |
| gain range | 0 to 21 dB (+/-3 dB) | 0 to 21 dB, steps of 2.75 to 3.18 dB |
| settling time | 0.25 us | output within 0.28 to 0.56 Vpp from 400 ns after a 21 dB rise and 2 us after a 21 dB fall |
| distortion (IM3, 71 MHz) | below -60 dB | -68.2 dBc at 0.2 Vpp, -56.1 dBc at 0.4 Vpp (0 dB code, fast_hot) |
| noise | 51 nV/rtHz at 0 dB | 7.34 nV/rtHz at the input on the 21 dB code, source resistors noiseless |
| consumption | 0.9 mA | 6.78 mW from every supply at 3.3 V, 27 C, typical |

Notes on the comparison:

- Mintide runs from about twice the supply and draws about four times the
  power of the published design (6.78 mW against 1.6 mW, Section III), with
  1.6 times its bandwidth at the worst corner.
- Our noise figure is the input-referred noise on the highest gain code, and
  theirs is the in-band noise at 0 dB, so the two do not compare directly.
  The 0 dB code was not simulated for noise.
- Our step rows judge the output amplitude in a window after the step at
  every corner, not a settling time. In the step curves above (make plots,
  typical, extracted core, nominal devices) the last GAIN change comes
  240 ns after the 21 dB rise and 397 ns after the 21 dB fall, and the
  degeneration switches' gates take about 75 ns more to move. The code
  register adds 3 to 4 CLK periods to every change, which the published
  design, with no register, does not have. Its attack time is below 40 ns
  (Section III).
- At 0.4 Vpp the IM3 of the 0 dB code misses -60 dBc at fast_hot. This is a
  stretch row of our specification, and the 0.2 Vpp rows are met at every
  corner.

## Not signed off

The sign-off run above ends SIGNOFF PASS for the macro and for pga_core.
What follows is outside its rows, or a stretch row it prints as missed.

- The output common-mode step at a change of the d bits is 22 to 44 mV
  (section above), more than the 20 mV that the wake row allows at READY.
  No row holds it, and it stays on the pending list with three attempts.
- At ss, -40 C, 3.6 V, a crossing outside the four corners, codes 6 and 7
  are 0.54 and 0.55 dB above their nominal gain against a 0.5 dB target
  (note on the corner crossings, make crossings on 2026-12-23). Every row
  holds there.
- IM3 at 0.4 Vpp on the 0 dB code is -56.1 dBc at fast_hot, a stretch row
  (note on IM3 at full swing).
- The sequencer has no LVS, because the flow's LVS fails as installed. It
  is routed with no violation and meets setup and hold at both Liberty
  corners.
- pga_core is the only block drawn. Every other block is simulated from
  its schematic with estimated wire loads.
- The model's sweeps take each sample's own detector draw in its measured
  transfer and the comparators at plus and minus three sigma. The
  detector's own three sigma (0.14 to 0.26 dB at 36 mVpp over the corners)
  is not in the sweeps and is covered by the threshold budget (note on the
  threshold budget).
- Noise is from .noise on the small-signal circuit, because ngspice has no
  periodic noise analysis; the clocked parts add none in it.
- `signoff run --release` was run on the same clean clone at commit
  3925d03 after `.ci/run` and ended SIGNOFF PASS for signoff/mintide.toml
  and for signoff/pga_core.toml. The release bars judge the rows; the items
  above stand in the project's pending list, outside them.
