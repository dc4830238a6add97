# Mintide

Mintide is a feedforward automatic gain control macro for the 71 MHz IF strip
of a duty-cycled sensor-node receiver on IHP SG13G2. It holds a 0.4 Vpp
differential output for inputs from 36 to 400 mVpp, in 3 dB gain steps from
0 to 21 dB. A level detector on the input sets the gain code directly, so
there is no loop around the gain and the code settles as fast as the detector
and the code register. The analog blocks use sg13_hv MOS, rppd resistors and
cap_cmim only, and run from 3.0 to 3.6 V over -40 to 125 C. A small
SystemVerilog sequencer on the 1.2 V logic supply handles wake-up and the code
register.

The architecture follows Alegre, Calvo and Celma, "A Low-Voltage
High-Performance CMOS Feedforward AGC Circuit for Wideband Wireless Receivers"
(ETRI Journal, 2008, Section II), moved to 3.3 V thick-oxide devices with
AC-coupled inputs, a common-mode loop, a clocked wake-up and a power-down.

```
 INP/INN -- Cc --+---- pga: FVF pair -- degeneration -- mirror 5:5 or 7:5 -- RL --+-- OUTP/OUTN
                 |                        ^ d2 d1 d0                ^ k     CMFB -+
          input_bias (replica)           |                         |
                 +-- detector: FVF pair -- rectifier -- Chold || Rhold -- filter -- vhold
                                                                            |
 VREF -- ladder (7 taps) ---------------- comparators h0 h1 h2, h3 via ref_mux
                                                                            | level_down
 CLK PD FREEZE -- sequencer (VDDD): wake-up count, code register -- GAIN[3:0] -- level_up
 IREF -- bias (cascode distribution, power-down switches)
```

## Results

Every figure below is from the schematic, taken from the whole sign-off run
(`signoff run signoff/mintide.toml`, signoff 1.6c) that `.ci/run` made on a
clean clone on 2026-12-23. The typical column is the typical corner, and
the worst column is the worst over the corners that the row names (typical,
slow_cold, slow_hot and fast_hot, with two mismatch samples each for the
step rows).

| row | limit | typical | worst | where |
|---|---|---|---|---|
| step_up_low (Vpp, 400 ns to 1 us after a 21 dB upward step) | at least 0.28 | 0.400 | 0.380 | fast_hot |
| step_up_high (Vpp) | at most 0.56 | 0.404 | 0.414 | slow_cold |
| step_down_low (Vpp, 2 to 2.5 us after a 21 dB downward step) | at least 0.28 | 0.396 | 0.352 | fast_hot |
| step_down_high (Vpp) | at most 0.56 | 0.398 | 0.418 | slow_cold |
| levels_low (Vpp, 36 to 400 mVpp every 1.5 dB) | at least 0.28 | 0.400 | | typical only |
| levels_high (Vpp) | at most 0.56 | 0.481 | | typical only |
| levels_ends_low (Vpp, 36, 142 and 400 mVpp) | at least 0.28 | 0.401 | 0.361 | fast_hot |
| levels_ends_high (Vpp) | at most 0.56 | 0.406 | 0.428 | slow_cold |
| gain_step_min (dB) | at least 2 | 2.92 | 2.80 | fast_hot |
| gain_step_max (dB) | at most 4 | 3.13 | 3.28 | slow_cold |
| bandwidth (MHz, lowest code) | at least 140 | 218 | 188 | slow_hot |
| input_noise (nV/rtHz, 21 dB code) | at most 10 | 5.69 | 7.12 | slow_hot |
| im3_code0 (dBc, 0.2 Vpp) | at most -60 | -76.2 | -72.8 | fast_hot |
| im3_code7 (dBc, 0.2 Vpp) | at most -60 | -83.8 | -79.2 | fast_hot |
| im3_full_code0 (dBc, 0.4 Vpp, stretch) | at most -60 | -63.9 | -60.8 | fast_hot |
| im3_full_code7 (dBc, 0.4 Vpp, stretch) | at most -60 | -71.8 | -67.1 | fast_hot |
| wake_ready (ns) | at most 1000 | 827 | 827 | slow_cold |
| wake_common_mode (mV) | at most 20 | 2.4 | 5.1 | fast_hot |
| wake_reset_code (1 = yes) | at least 1 | 1 | 1 | every corner |
| active_power (mW, 3.3 V, 27 C) | at most 9 | 6.79 | | typical only |
| power_down_current (uA, 125 C, stretch) | at most 1 | 0.031 | 0.067 | fast_hot |
| cmfb_phase_margin (deg) | at least 45 | 81.1 | 79.2 | slow_cold |
| fvf_phase_margin (deg, gain stage) | at least 45 | 66.8 | 64.9 | slow_cold |

The same run printed these figures as well, at typical:

| figure | value |
|---|---|
| gain of codes 0 to 7 at 71 MHz from the source (dB) | 0.08, 3.00, 6.05, 8.97, 12.05, 14.98, 18.11, 21.03 |
| CMFB loop gain (dB) | 37.3 |
| M1 and M2 Vds margin above Vdsat at the current peak, 0.2 Vpp (mV) | 208, 213 |
| GAIN changes after settling, levels and levels_ends | 0 |
| step_up judged window start and clock wait, two samples (ns) | 397 and 29, 372 and 3 |

The whole sign-off ends SIGNOFF OPEN. The rows not met yet are those of
parts not built yet: model_agreement (the real-number model), logic_bench and
logic_reset (the sequencer's bench around the model and its reset test), and
flow_violations, flow_setup_slack and flow_hold_slack (the sequencer's
OpenROAD flow). signoff/pending lists them with the other open items. These
include the detector's FVF loop margin, which the loops bench does not
measure yet, and the threshold budget, which no longer closes once the
detector's mismatch at 36 mVpp is counted. The design notes in doc/notes/ give
the detector's own figures and each design failure met so far.

## Tools

The project needs these on the machine:

- ngspice 45 with the kit's OSDI models, and the IHP SG13G2 kit under
  `$PDK_ROOT/ihp-sg13g2`
- Icarus Verilog (iverilog, vvp), for the sequencer in the whole-circuit
  benches through d_cosim and for its testbench
- GNU make
- Magic with the kit's technology files, which draws pga_core from
  layout/pga_core.tcl, and KLayout with its Python module (klayout), which
  adds the rppd marker layer to the GDS and draws the layout picture
- `signoff`, the project's sign-off command, which runs every bench at its
  corners and holds each figure to the specification. Its last line is the
  verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
  failure is on the pending list, signoff/pending.

`.ci/run` installs the Debian packages that are missing, installs the klayout
package from PyPI if the Python it uses lacks it, and stops if the kit or
`signoff` is not there.

## Use

```
make demo    # the 21 dB upward step at the typical corner, with its figures
make test    # sequencer testbench, signoff run on signoff/pga_core.toml and signoff/mintide.toml, then the open items
make layout  # build/gds/pga_core.gds from the Magic script
```

`make crossings` runs the block benches, levels_ends and step_up at the
crossings of the supply, temperature and passive ranges (benches/crossings.toml),
and the power-down operating point at ss, -40 C, 3.6 V with ten mismatch
samples. `make mismatch` runs levels_ends with ten mismatch samples at
typical, slow_cold and fast_hot, and the comparator and detector mismatch
benches at every corner. Neither runs in CI. Their results are in
doc/notes/corner-crossings.md and doc/notes/mismatch.md.

`make blocks` runs the block benches that have no row of their own (bias
start-up, level shifters, ladder taps, comparator trip points, reference
multiplexer, detector transfer) at the typical corner, or at `CORNER=...`.

## Ports

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | sequencer and the low side of the level shifters |
| VSS | ground | 0 | common ground and substrate |
| INP, INN | input | AC-coupled | 36 to 400 mVpp differential, from 500 ohm per side |
| OUTP, OUTN | output | common mode 0.75 VDD | 0.4 Vpp differential into 150 fF per side |
| IREF | input | about 0.9 V | bench current, 20 uA into the pin |
| VREF | input | 1.2 V | bench reference voltage, 100 ohm source |
| CLK | input | VDDD | bench clock, 32 MHz |
| PD | input | VDDD | power-down, high = off, asynchronous |
| FREEZE | input | VDDD | high holds the present gain code, synchronous to CLK |
| READY | output | VDDD | high once the output is valid |
| GAIN[3:0] | output | VDDD | applied code {k, d2, d1, d0}, reset code 0000 (0 dB) |

PD is the only reset of the sequencer. PD must be high while VDD and VDDD
rise, and must stay high for at least two CLK periods after both supplies are
within range. A receiver that wants the macro on at once still pulses PD this
way at power-up.

## Gain codes

| input (dB below 400 mVpp) | above -1.5 | -1.5 to -4.5 | -4.5 to -7.5 | -7.5 to -10.5 | -10.5 to -13.5 | -13.5 to -16.5 | -16.5 to -19.5 | below -19.5 |
|---|---|---|---|---|---|---|---|---|
| gain (dB) | 0 | 3 | 6 | 9 | 12 | 15 | 18 | 21 |
| GAIN {k,d2,d1,d0} | 0000 | 1000 | 0001 | 1001 | 0011 | 1011 | 0111 | 1111 |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits; pga and mintide are the parents |
| layout/ | the Magic script that draws pga_core, the marker-layer step and the picture script |
| rtl/ | the sequencer |
| benches/ | ngspice decks, and benches/blocks.toml for the block benches |
| signoff/ | the sign-off configurations (the macro, and pga_core as a drawn block), the specification's limits and the pending list |
| tests/ | the sequencer testbench; tests/faults/ holds the planted faults |
| doc/ | the design review table and the design notes |
