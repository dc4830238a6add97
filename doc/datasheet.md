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
(sign-off run at commit 4491060, extracted core).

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
`.ci/run` on a clean clone at commit 4491060, 2026-12-25. In that run
pga_core is simulated from its extracted layout and every other block from
its schematic (view "extracted core"); the model rows run the real-number
model on figures that its own block decks gave at the same corner, and the
switch-gate rows hold no pga_core (view "schematic"). Every figure is at
TRIM 1000. Where a row has two samples, the typical column gives both.

| parameter | condition | min | typ | max | limit | view |
|---|---|---|---|---|---|---|
| output after a 21 dB upward step, least (Vpp) | 36 to 400 mVpp at 71 MHz, 400 ns to 1 us after the step | 0.394 | 0.413 / 0.413 | 0.421 | at least 0.28 Vpp | extracted core |
| output after a 21 dB upward step, largest (Vpp) | the same | 0.396 | 0.415 / 0.414 | 0.422 | at most 0.56 Vpp | extracted core |
| output after a 21 dB downward step, least (Vpp) | 400 to 36 mVpp, 2 to 2.5 us after the step | 0.377 | 0.417 / 0.415 | 0.444 | at least 0.28 Vpp | extracted core |
| output after a 21 dB downward step, largest (Vpp) | the same | 0.377 | 0.418 / 0.415 | 0.444 | at most 0.56 Vpp | extracted core |
| settled output, least (Vpp) | 36 to 400 mVpp every 1.5 dB, typical only |  | 0.344 |  | at least 0.28 Vpp | extracted core |
| settled output, largest (Vpp) | the same |  | 0.415 |  | at most 0.56 Vpp | extracted core |
| settled output, least (Vpp) | 36, 142 and 400 mVpp | 0.380 | 0.410 | 0.418 | at least 0.28 Vpp | extracted core |
| settled output, largest (Vpp) | the same | 0.396 | 0.417 | 0.444 | at most 0.56 Vpp | extracted core |
| gain step, least (dB) | adjacent codes at 71 MHz | 2.75 | 3.01 | 3.01 | at least 2 dB | extracted core |
| gain step, largest (dB) | the same | 2.99 | 3.04 | 3.17 | at most 4 dB | extracted core |
| -3 dB bandwidth (MHz) | lowest over the eight codes, 3 dB below each code's passband gain at 10 MHz | 141.0 | 167.6 | 167.6 | at least 140 MHz | extracted core |
| input noise density (nV/rtHz) | 71 MHz, 21 dB code, source resistors noiseless | 5.29 | 5.96 | 7.41 | at most 10 nV/rtHz | extracted core |
| IM3, 0 dB code (dBc) | tones at 70 and 71 MHz, 0.2 Vpp composite output | -81.6 | -74.1 | -68.9 | at most -60 dBc | extracted core |
| IM3, 21 dB code (dBc) | the same | -85.2 | -85.2 | -76.8 | at most -60 dBc | extracted core |
| IM3, 0 dB code (stretch) (dBc) | 0.4 Vpp composite output | -69.7 | -61.9 | -56.8 | at most -60 dBc | extracted core |
| IM3, 21 dB code (stretch) (dBc) | 0.4 Vpp composite output | -74.0 | -74.0 | -64.9 | at most -60 dBc | extracted core |
| power-down release to READY (ns) | no input and 36 mVpp | 827.1 | 827.1 | 827.3 | at most 1000 ns | extracted core |
| output common mode at READY against 0.75 VDD (mV) | the same | 0.1 | 2.6 | 13.2 | at most 20 mV | extracted core |
| reset code on GAIN at READY (1 = yes) | the same | 1 | 1 | 1 | at least 1 1 = yes | extracted core |
| active power, every supply (mW) | 3.3 V, 27 C, typical only |  | 7.60 |  | at most 9 mW | extracted core |
| power-down current (stretch) (uA) | 125 C | 0.015 | 0.028 | 0.074 | at most 1 uA | extracted core |
| common-mode loop phase margin (deg) | worst code | 65.7 | 68.5 | 73.1 | at least 45 deg | extracted core |
| FVF loop phase margin (deg) | gain stage and detector, worst code | 59.3 | 62.6 | 66.2 | at least 45 deg | extracted core |
| model against transistors, settled output (dB) | 36 mVpp, 0.5 dB either side of the lowest trip, 142 and 400 mVpp | 0.030 | 0.030 | 0.082 | at most 0.5 dB | model and extracted core |
| failed checks of the sequencer testbench (count) | RTL with the model, Icarus |  | 0 |  | at most 0 count | RTL and model |
| unknown outputs after reset (count) | RTL, Icarus, every flop unknown at start |  | 0 |  | at most 0 count | RTL |
| violations after detailed routing (count) | sequencer, OpenROAD flow |  | 0 |  | at most 0 count | routed sequencer |
| worst setup slack (ns) | slow and fast Liberty corners, 5 % derate, 32 MHz |  | 23.8 |  | at least 0 ns | routed sequencer |
| worst hold slack (ns) | the same |  | 0.101 |  | at least 0 ns | routed sequencer |
| settled output over 0.25 dB sweeps, least (Vpp) | 36 to 400 mVpp up and down, thresholds at mean plus and minus 3 sigma | 0.286 | 0.322 / 0.320 | 0.325 | at least 0.28 Vpp | model, block figures with extracted core |
| settled output over 0.25 dB sweeps, largest (Vpp) | the same | 0.474 | 0.524 / 0.530 | 0.534 | at most 0.56 Vpp | model, block figures with extracted core |
| settled output over 0.25 dB sweeps, largest (Vpp) | typical, nominal devices |  | 0.500 |  | at most 0.56 Vpp | model, block figures with extracted core |
| output common-mode step, d switches closing (mV) | code 0 to 6, one-period average, 0.4 Vpp at 71 MHz | 11.0 | 11.8 | 28.9 | at most 10 mV | extracted core |
| output common-mode step, d switches opening (mV) | code 6 to 0, the same | 13.2 | 18.2 | 38.8 | at most 10 mV | extracted core |
| switch-gate loop phase margin (deg) | trim codes 0000, 1000 and 1111 | 61.9 | 65.1 | 71.4 | at least 45 deg | schematic |
| switch-gate loop phase margin with mismatch (deg) | two samples at slow_cold and slow_hot | 60.8 |  | 69.7 | at least 45 deg | schematic |
| vsw, highest over the trim codes (V) | sixteen trim codes | 1.88 | 1.97 | 2.36 | at most 2.7 V | schematic |
| degeneration switch overdrive, least (V) | sixteen trim codes | 0.32 | 0.44 | 0.70 | at least 0.4 V | schematic |
| vsw settling to 1 % after bias enable (ns) | TRIM 1000 | 476.6 | 505.6 | 744.3 | at most 250 ns | schematic |
| gain error from the vsw droop at 0000 to 0111 (dB) | TRIM 1000 | 0.07 | 0.11 | 0.17 | at most 0.05 dB | schematic |
| gain error of any code, untrimmed (dB) | TRIM 1000, 71 MHz | 0.26 | 0.26 | 0.78 | at most 0.5 dB | extracted core |
| trim range either side of 1000, least (dB) | codes 0 and 7 | 0.09 | 0.10 | 0.11 | at least 0.5 dB | extracted core |
| trim step, largest (dB) | codes 0 and 7 | 0.041 | 0.054 | 0.063 | at most 0.1 dB | extracted core |
| gain monotonic over the trim (1 = yes) | codes 0 and 7 | 1 | 1 | 1 | at least 1 1 = yes | extracted core |
| gain error of any code after a trim at 27 C and 3.3 V (dB) | -40 to 125 C, 3.0 to 3.6 V | 0.87 | 0.90 | 0.92 | at most 0.25 dB | extracted core |

The gain at 71 MHz is 0.28 to 0.84 dB below each code's passband gain at
10 MHz, the most on the 21 dB code at slow_hot, where the bandwidth row
holds by 1.0 MHz (gain bench, same run, extracted core). Outside CI, the
gain bench at the six crossings of benches/crossings.toml at the same commit
gives 145.0 MHz at least and gain steps of 2.75 to 3.22 dB (extracted core;
note on corner crossings).

## Output common mode at a code change

A change of the gain code moves the output common mode for a short time,
which a DC-coupled next stage sees on every code change of the attack. The
k bit switches mirror units whose hand-over is matched, and moves the
one-period average of the output common mode by 7.5 and 11.2 mV at typical
(k_handover block bench, extracted pga_core, switch_gate at TRIM 1000; note
on the narrow degeneration switches). The d bits switch the degeneration
switches, now 15 to 22 times narrower than before, through plain inverters on
vsw. Their channel charge still reaches the X nodes faster than the
common-mode loop follows.

| code change | one-period average of the output common mode | run |
|---|---|---|
| code 0 to 6 (d switches closing), four corners | 11 to 29 mV | d_handover bench of the sign-off run at commit 4491060, extracted pga_core |
| code 6 to 0 (d switches opening), four corners | 13 to 39 mV | the same |

The project's rows hold this step to 10 mV. It is not met, and stands on the
pending list.

## Fine trim

TRIM[3:0] picks one of sixteen taps of the switch-gate generator's reference
leg, which sets f, the ratio of every degeneration switch's on-resistance to
its branch's rppd. The gain falls as the code rises. Shift of the gain from
TRIM 1000 at typical, in dB (trim bench of the sign-off run at commit
4491060, extracted core, the switch-gate generator and drivers from their
schematics):

| TRIM | 0000 | 0010 | 0100 | 0110 | 1000 | 1010 | 1100 | 1110 | 1111 |
|---|---|---|---|---|---|---|---|---|---|
| code 0 | +0.14 | +0.10 | +0.07 | +0.03 | +0.00 | -0.03 | -0.06 | -0.09 | -0.10 |
| code 7 | +0.42 | +0.32 | +0.21 | +0.11 | +0.00 | -0.11 | -0.21 | -0.32 | -0.38 |

vsw at typical runs from 1.69 to 1.97 V over the sixteen codes, and from
1.69 to 2.36 V over the four corners. The trim moves code 7 by about 0.3 to
0.46 dB either way, but code 0 by only 0.09 to 0.15 dB: two 654 ohm
resistors of the cascode bias meet at R0's midpoints and shunt R0's switch
(note on the narrow degeneration switches). A trim at 27 C and 3.3 V, held
from -40 to 125 C and 3.0 to 3.6 V, leaves a worst gain error of 0.87 to 0.92 dB
over the four corners' process and passives, against 0.25 dB, because the
temperature drift of the high codes is not yet shaped out. These rows stand
on the pending list.

## Typical curves

The curves come from `make plots`, which runs the decks of benches/plots.toml
and the model bench through the sign-off command into build/plots/, and then
draws them with doc/plots.py. pga_core is simulated from its extracted layout
and every other block from its schematic. The three curves below were drawn
at commit 3925d03, on the gain stage with wide degeneration switches gated
from VDD and without the switch-gate generator, and were not drawn again for
the narrow switches; the layout picture is of the present pga_core.

![Gain against frequency](plot_gain_frequency.png)

Gain from the 500 ohm source against frequency for every code, extracted
pga_core with wide switches, typical (thick) and slow_cold, slow_hot and
fast_hot (thin), commit 3925d03.

![Output after 21 dB input steps](plot_steps.png)

Whole circuit at typical with nominal devices, extracted pga_core with wide
switches (make plots, 2026-12-24, at commit 3925d03): differential output
and its common mode averaged over one 71 MHz period after a 21 dB step up and
down, with the GAIN changes marked and dashed lines at the peaks of 0.28 and
0.56 Vpp.

![Output amplitude against input level](plot_transfer.png)

Output amplitude against input level from the model's sweep in 0.25 dB steps
at the four corners, up and down, with the comparator thresholds at their
nominal values, and the whole circuit's points at the five levels of the
model bench (extracted pga_core with wide switches). Both come from the model
bench of the sign-off run at commit 3925d03; the rows sweep_low and
sweep_high add the three-sigma thresholds, which this plot leaves out.

![Layout of pga_core](pga_core_layout.png)

Layout of pga_core (gain stage, common-mode loop and degeneration array with
its narrow switches), 103.2 by 467.4 um.

## Comparison with the published design

The table sets Mintide beside the design of Alegre, Calvo and Celma (Table 1
of their paper). Their figures are simulated in 0.35 um CMOS (Section III).
Ours come from the sign-off run at commit 4491060, extracted core, as worst
figures over typical, slow_cold, slow_hot and fast_hot unless the row says
otherwise.

| parameter | Alegre, Calvo and Celma | Mintide |
|---|---|---|
| technology | 0.35 um CMOS | IHP SG13G2, sg13_hv MOS |
| supply | 1.8 V | 3.0 to 3.6 V, logic 1.08 to 1.32 V |
| output | 400 mVpp differential | 0.4 Vpp differential, 0.344 to 0.444 Vpp settled over the step and level benches |
| -3 dB bandwidth, 150 fF loads | 100 MHz | 141.0 MHz at the worst code and corner, 167.6 MHz at typical |
| gain range | 0 to 21 dB (+/-3 dB) | 0 to 21 dB, steps of 2.75 to 3.17 dB |
| settling time | 0.25 us | output within 0.28 to 0.56 Vpp from 400 ns after a 21 dB rise and 2 us after a 21 dB fall |
| distortion (IM3, 71 MHz) | below -60 dB | -68.9 dBc at 0.2 Vpp, -56.8 dBc at 0.4 Vpp (0 dB code, fast_hot) |
| noise | 51 nV/rtHz at 0 dB | 7.41 nV/rtHz at the input on the 21 dB code, source resistors noiseless |
| consumption | 0.9 mA | 7.60 mW from every supply at 3.3 V, 27 C, typical |

Notes on the comparison:

- Mintide runs from about twice the supply and draws about five times the
  power of the published design (7.60 mW against 1.6 mW, Section III),
  with 1.4 times its -3 dB bandwidth at the worst code and corner. Both
  are taken against the passband gain with 150 fF on each output; theirs is
  a simulation for which the paper names no corner (Section III).
- Our noise figure is the input-referred noise on the highest gain code, and
  theirs is the in-band noise at 0 dB, so the two do not compare directly.
  The 0 dB code was not simulated for noise.
- Our step rows judge the output amplitude in a window after the step at
  every corner, not a settling time. The code register adds 3 to 4 CLK
  periods to every change, which the published design, with no register,
  does not have. Its attack time is below 40 ns (Section III).
- At 0.4 Vpp the IM3 of the 0 dB code misses -60 dBc at fast_hot. This is a
  stretch row of our specification, and the 0.2 Vpp rows are met at every
  corner.

## Not signed off

The sign-off run above ends SIGNOFF PASS for pga_core and SIGNOFF OPEN for
the macro. Every row of the specification is met at TRIM 1000. What follows
is on the pending list, outside the specification's rows, or a stretch row
it prints as missed.

- The output common-mode step at a change of the d bits is 11 to 29 mV closing
  and 13 to 39 mV opening against the project's 10 mV, and more than the 20 mV
  that the wake row allows at READY at the hot and cold slow corners.
- The switch-gate generator keeps only 0.32 V of overdrive on the
  degeneration switches at slow_cold against 0.4 V, since vsw at or below
  2.7 V comes first at hot with best-case passives. vsw settles 477 to 744 ns
  after the bias is enabled, after hold_clear falls at 250 ns but before
  READY, and its droop at a 0000 to 0111 change is worth 0.07 to 0.17 dB of gain
  against 0.05 dB.
- The untrimmed gain of codes 6 and 7 is up to 0.78 dB from nominal
  against 0.5 dB, the trim reaches code 0 weakly, and a trim at 27 C leaves
  0.87 to 0.92 dB over temperature and supply (section above).
- At the crossings outside the four corners only the gain bench has run on
  the narrow switches: code 7 is 0.83 dB above 21 dB at ss, -40 C, 3.6 V
  and 0.64 dB below it at ff, 125 C, 3.0 V with best-case passives. The
  other benches of make crossings last ran on the gain stage with wide
  switches.
- IM3 at 0.4 Vpp on the 0 dB code is -56.8 dBc at fast_hot, a stretch row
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
- CI's own cost, 413 CPU minutes and 61.2 minutes of wall time on 8 cores
  for this run, is over its budget of 180 and 30 (note on run times).
