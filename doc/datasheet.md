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
(sign-off run at commit e6cf847, extracted core).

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
beyond the band for up to 20 ns. Such a code never reaches GAIN.

FREEZE stops the register from the third rising edge after it is asserted,
so a code may still load on the first two. The code held on GAIN stays there
until FREEZE is released, and loading resumes from the third edge after the
release.

### Power-up

PD must be high while VDD and VDDD rise, and must stay high for at least two
CLK periods after both supplies are within range. A receiver that wants the
macro on at once still pulses PD this way at power-up.

## Electrical characteristics

Every row of the specification with its limit and the worst figure over its corners from the final sign-off run, extracted core.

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
and the model's sweep through the sign-off command into build/plots/, and then
draws them with doc/plots.py. pga_core is simulated from its extracted layout
and every other block from its schematic.

![Gain against frequency](plot_gain_frequency.png)

Gain from the 500 ohm source against frequency for every code, extracted
pga_core, typical (thick) and slow_cold, slow_hot and fast_hot (thin).

![Output after 21 dB input steps](plot_steps.png)

Whole circuit at typical with nominal devices, extracted pga_core:
differential output and its common mode averaged over one 71 MHz period
after a 21 dB step up and down, with the GAIN changes marked and dashed lines
at the peaks of 0.28 and 0.56 Vpp.

![Output amplitude against input level](plot_transfer.png)

Output amplitude against input level from the model's sweep in 0.25 dB steps
at the four corners, up and down, with the whole circuit's points (extracted
pga_core).

![Layout of pga_core](pga_core_layout.png)

Layout of pga_core (gain stage, common-mode loop and degeneration array),
116.0 by 473.6 um.

## Comparison with the published design

The table sets Mintide beside the design of Alegre, Calvo and Celma (Table 1
of their paper). Their figures are simulated in 0.35 um CMOS (Section III).
Ours come from the sign-off run at commit e6cf847, extracted core, as worst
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
| consumption | 0.9 mA | 6.74 mW from every supply at 3.3 V, 27 C, typical |

Notes on the comparison:

- Mintide runs from about twice the supply and draws about four times the
  power of the published design (6.74 mW against 1.6 mW, Section III), with
  1.6 times its bandwidth at the worst corner.
- Our noise figure is the input-referred noise on the highest gain code, and
  theirs is the in-band noise at 0 dB, so the two do not compare directly.
  The 0 dB code was not simulated for noise.
- Our step rows judge the output amplitude in a window after the step at
  every corner, not a settling time. In the step curves above (make plots,
  typical, extracted core, nominal devices) the last GAIN change comes
  240 ns after the 21 dB rise and 397 ns after the 21 dB fall. The code
  register adds 3 to 4 CLK periods to every change, which the published
  design, with no register, does not have. Its attack time is below 40 ns
  (Section III).
- At 0.4 Vpp the IM3 of the 0 dB code misses -60 dBc at fast_hot. This is a
  stretch row of our specification, and the 0.2 Vpp rows are met at every
  corner.

## Not signed off

The rows and parts that the final sign-off run leaves open, from the pending list, each with its figure.
