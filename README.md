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
                 |                        ^ d2 d1 d0 (on vsw)       ^ k     CMFB -+
          input_bias (replica, hr)       |                         |
                 +-- detector: FVF pair -- rectifier -- Chold || Rhold -- filter -- vhold
                                                                            |
 VREF -- ladder (7 taps) ---------------- comparators h0 h1 h2, h3 via ref_mux
                                                                            | level_down
 CLK PD FREEZE -- sequencer (VDDD): wake-up count, code register -- GAIN[3:0] -- level_up
 TRIM[3:0] -- level_up -- switch_gate (replica of the degeneration switches, hr) -- vsw
 IREF -- bias (cascode distribution, power-down switches)
```

Every degeneration switch, R0's always-on one included, takes its gate from
vsw. switch_gate sets vsw so that a replica switch is a fixed fraction f
(0.40 at TRIM 1000) of a replica rppd resistor, and every switch is sized at
the same fraction of its own branch, so the switches are narrow and follow
rppd over the corners. TRIM[3:0] is a static input on VDDD that moves f in
sixteen steps; 1000 is untrimmed, and every row of the specification is
judged there.

## Results

Every figure below comes from the whole sign-off (`signoff run
signoff/mintide.toml`, signoff 1.6c) that `.ci/run` made on a clean clone on
2026-12-25 at commit 4491060. In that run pga_core is simulated from its
extracted layout (layout/extract.tcl) and every other block from its
schematic, so the view column says "extracted core" for the transistor rows
that hold the gain stage and "schematic" for the switch_gate bench, which
holds no pga_core. The model rows run the real-number model (model/) on
figures that its own block decks gave at the same corner, with the same
extracted core. The worst column is the worst over the corners that the row
names (typical, slow_cold, slow_hot and fast_hot, with two mismatch samples
each for the step and sweep rows); the range is over the same runs. Every
row is judged at TRIM 1000. The run ended SIGNOFF PASS for
signoff/pga_core.toml and SIGNOFF OPEN for signoff/mintide.toml: every row
of the specification is met, and the project's own rows marked missed stand
on the pending list with their figures. Every planted fault was caught (four of four).

| row | limit | worst | where | range | view |
|---|---|---|---|---|---|
| step_up_low (Vpp) | at least 0.28 | 0.394 | slow_hot sample 2 | 0.394 to 0.421 | extracted core |
| step_up_high (Vpp) | at most 0.56 | 0.422 | slow_cold sample 1 | 0.396 to 0.422 | extracted core |
| step_down_low (Vpp) | at least 0.28 | 0.377 | slow_hot sample 2 | 0.377 to 0.444 | extracted core |
| step_down_high (Vpp) | at most 0.56 | 0.444 | slow_cold sample 1 | 0.377 to 0.444 | extracted core |
| levels_low (Vpp, typical only) | at least 0.28 | 0.344 | typical |  | extracted core |
| levels_high (Vpp, typical only) | at most 0.56 | 0.415 | typical |  | extracted core |
| levels_ends_low (Vpp) | at least 0.28 | 0.380 | fast_hot | 0.380 to 0.418 | extracted core |
| levels_ends_high (Vpp) | at most 0.56 | 0.444 | slow_cold | 0.396 to 0.444 | extracted core |
| gain_step_min (dB) | at least 2 | 2.75 | fast_hot | 2.75 to 3.01 | extracted core |
| gain_step_max (dB) | at most 4 | 3.17 | slow_cold | 2.99 to 3.17 | extracted core |
| bandwidth (MHz, 3 dB below each code's passband gain at 10 MHz) | at least 140 | 141.0 | slow_hot | 141.0 to 167.6 | extracted core |
| input_noise (nV/rtHz) | at most 10 | 7.41 | slow_hot | 5.29 to 7.41 | extracted core |
| im3_code0 (dBc) | at most -60 | -68.9 | fast_hot | -81.6 to -68.9 | extracted core |
| im3_code7 (dBc) | at most -60 | -76.8 | slow_hot | -85.2 to -76.8 | extracted core |
| im3_full_code0 (dBc, stretch) | at most -60 | -56.8, missed | fast_hot composite_vpp=0.4 | -69.7 to -56.8 | extracted core |
| im3_full_code7 (dBc, stretch) | at most -60 | -64.9 | slow_hot composite_vpp=0.4 | -74.0 to -64.9 | extracted core |
| wake_ready (ns) | at most 1000 | 827.3 | slow_hot | 827.1 to 827.3 | extracted core |
| wake_common_mode (mV) | at most 20 | 13.2 | slow_hot | 0.1 to 13.2 | extracted core |
| wake_reset_code (1 = yes) | at least 1 | 1 | every corner |  | extracted core |
| active_power (mW, typical only) | at most 9 | 7.60 | typical |  | extracted core |
| power_down_current (uA, stretch) | at most 1 | 0.074 | fast_hot temp=125 | 0.015 to 0.074 | extracted core |
| cmfb_phase_margin (deg) | at least 45 | 65.7 | slow_cold | 65.7 to 73.1 | extracted core |
| fvf_phase_margin (deg) | at least 45 | 59.3 | slow_cold | 59.3 to 66.2 | extracted core |
| model_agreement (dB) | at most 0.5 | 0.082 | slow_hot | 0.030 to 0.082 | model and extracted core |
| logic_bench (count) | at most 0 | 0 | Icarus, no corner |  | RTL and model |
| logic_reset (count) | at most 0 | 0 | Icarus, no corner |  | RTL |
| flow_violations (count) | at most 0 | 0 | slow and fast Liberty |  | routed sequencer |
| flow_setup_slack (ns) | at least 0 | 23.8 | slow and fast Liberty, 5 % derate |  | routed sequencer |
| flow_hold_slack (ns) | at least 0 | 0.101 | slow and fast Liberty, 5 % derate |  | routed sequencer |
| sweep_low (Vpp) | at least 0.28 | 0.286 | slow_hot sample 2 | 0.286 to 0.325 | model, block figures with extracted core |
| sweep_high (Vpp) | at most 0.56 | 0.534 | slow_cold sample 2 | 0.474 to 0.534 | model, block figures with extracted core |
| sweep_typical_high (Vpp, typical only) | at most 0.56 | 0.500 | typical |  | model, block figures with extracted core |
| d_handover_on (mV) | at most 10 | 28.9, missed | slow_hot | 11.0 to 28.9 | extracted core |
| d_handover_off (mV) | at most 10 | 38.8, missed | slow_hot | 13.2 to 38.8 | extracted core |
| switch_gate_phase_margin (deg) | at least 45 | 61.9 | slow_cold | 61.9 to 71.4 | schematic |
| switch_gate_phase_margin_mismatch (deg, two samples at slow_cold and slow_hot) | at least 45 | 60.8 | slow_cold sample 1 | 60.8 to 69.7 | schematic |
| vsw_headroom (V) | at most 2.7 | 2.36 | slow_hot | 1.88 to 2.36 | schematic |
| switch_overdrive (V) | at least 0.4 | 0.32, missed | slow_cold | 0.32 to 0.70 | schematic |
| switch_gate_settling (ns) | at most 250 | 744.3, missed | slow_hot | 476.6 to 744.3 | schematic |
| switch_gate_droop (dB) | at most 0.05 | 0.17, missed | slow_cold | 0.07 to 0.17 | schematic |
| untrimmed_gain_error (dB) | at most 0.5 | 0.78, missed | slow_cold | 0.26 to 0.78 | extracted core |
| trim_range (dB) | at least 0.5 | 0.09, missed | slow_cold | 0.09 to 0.11 | extracted core |
| trim_step (dB) | at most 0.1 | 0.063 | fast_hot | 0.041 to 0.063 | extracted core |
| trim_monotonic (1 = yes) | at least 1 | 1 | every corner |  | extracted core |
| trimmed_gain_error (dB) | at most 0.25 | 0.92, missed | slow_cold | 0.87 to 0.92 | extracted core |

Gain of codes 0 to 7 at 71 MHz from the source at TRIM 1000, in dB, from the
same run's gain bench (extracted core, bias lines from the bias block, vsw
from switch_gate):

| corner | vsw (V) | codes 0 to 7 |
|---|---|---|
| typical | 1.796 | 0.13, 3.14, 6.18, 9.19, 12.21, 15.22, 18.24, 21.24 |
| slow_cold | 1.769 | 0.31, 3.32, 6.49, 9.50, 12.63, 15.63, 18.78, 21.79 |
| slow_hot | 2.082 | -0.23, 2.75, 5.68, 8.67, 11.60, 14.58, 17.49, 20.47 |
| fast_hot | 1.960 | -0.05, 2.96, 5.84, 8.85, 11.69, 14.70, 17.45, 20.45 |

At 71 MHz each code is already 0.28 to 0.84 dB below its passband gain at
10 MHz (the most on the 21 dB code at slow_hot; same run, extracted core),
and the -3 dB bandwidth is taken against the passband gain. The bandwidth row holds by 1.0 MHz, on the
21 dB code at slow_hot. The gain bench at the six crossings of
benches/crossings.toml, run apart from CI at the same commit, gives 145.0 MHz
at least (note on corner crossings).

The sweep bench measured a comparator offset sigma of 1.55 to 2.03 mV over its
eight samples. The stretch row im3_full_code0 is printed as missed and gates
nothing (note on IM3 at full swing). signoff/pending lists every row that is
not met yet, with its figures and cause: the output common-mode step at a
change of the d bits, the switch-gate's overdrive at slow_cold, its settling
and droop, the trim's reach on code 0 and the gain errors before and after
a trim, the gain of the high codes at the crossings (code 7 up to 0.83 dB
from nominal), and CI's CPU and wall time. The datasheet (doc/datasheet.md)
gives the macro's figures with minimum, typical and maximum, and the design
notes in doc/notes/ give the figures behind each item and each design
failure met so far.

## Tools

The project needs these on the machine:

- ngspice 45 with the kit's OSDI models, and the IHP SG13G2 kit under
  `$PDK_ROOT/ihp-sg13g2`
- Icarus Verilog (iverilog, vvp), for the sequencer in the whole-circuit
  benches through d_cosim, for the real-number model and for the sequencer's
  testbenches
- Python 3 (standard library only), which runs the model benches and their
  tests
- OpenROAD-flow-scripts in `$FLOW_HOME` with its ihp-sg13g2 platform,
  OpenROAD and Yosys, for the sequencer's flow
- GNU make
- Magic with the kit's technology files, which draws pga_core from
  layout/pga_core.tcl, and KLayout with its Python module (klayout), which
  adds the rppd marker layer to the GDS and draws the layout picture
- matplotlib from PyPI, for `make plots` only, which installs it by name
  where it is missing
- `signoff`, the project's sign-off command, which runs every bench at its
  corners and holds each figure to the specification. Its last line is the
  verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
  failure is on the pending list, signoff/pending.

`.ci/run` installs the Debian packages that are missing, installs the klayout
package from PyPI if the Python it uses lacks it, and stops if the kit, the
flow or `signoff` is not there.

## Use

On a fresh clone, in this order:

```
make demo    # builds the RTL and the extracted core, then the 21 dB upward step at the typical corner
make test    # sequencer and model tests, then signoff run on signoff/pga_core.toml and signoff/mintide.toml, then the open items
```

```
make layout  # build/gds/pga_core.gds from the Magic script, and build/pex/pga_core.spice, the netlist that the sign-off simulates
make logic   # the sequencer's self-checking testbench around the model, and its reset test, in Icarus
make flow    # the sequencer through the OpenROAD flow into build/flow
make plots   # the datasheet's curves, simulated into build/plots and drawn into doc/ by doc/plots.py
```

`make crossings` runs the block benches, levels_ends and step_up at the
crossings of the supply, temperature and passive ranges (benches/crossings.toml),
and the power-down operating point at ss, -40 C, 3.6 V with ten mismatch
samples. `make mismatch` runs levels_ends with ten mismatch samples at
typical, slow_cold and slow_hot, the comparator and detector mismatch
benches at every corner, and the switch_gate bench with ten samples at
slow_cold and slow_hot. Neither runs in CI. Their results are in
doc/notes/corner-crossings.md, doc/notes/mismatch.md and
doc/notes/switch-gate.md; the crossings and the mismatch runs of the
whole macro were not run again on the narrow switches.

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
| layout/ | the Magic script that draws pga_core, its extraction script, the marker-layer step and the picture script |
| rtl/ | the sequencer |
| model/ | the real-number model of the macro, its input-sequence and sweep testbench, and the command benches that make its figures (bench.py, measure.py) |
| flow/ | the sequencer's OpenROAD flow: configuration, constraints and the script that the flow bench runs |
| benches/ | ngspice decks, and benches/blocks.toml for the block benches |
| signoff/ | the sign-off configurations (the macro, and pga_core as a drawn block), the specification's limits and the pending list |
| tests/ | the sequencer testbenches, the tests of the model benches' measurement code, tests/cases/ with the stand-in model for the sweep tests, and tests/faults/ with the planted faults |
| doc/ | the datasheet with its plots and their generator (plots.py), the design review table and the design notes |
