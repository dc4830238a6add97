# Real-number model

model/mintide_model.sv models the whole macro in SystemVerilog reals around
the sequencer's RTL, which it instantiates unchanged. Each 1 ns step it forms:

- the amplitude at gp and gn as the source EMF times the input coupling of
  the applied code (`coupling_db`), which falls by about 0.14 dB from code 0
  to code 7 because the gain stage's input capacitance grows with the d bits;
- the held voltage as the detector's measured transfer of that amplitude
  (`detector_in_vpp`, `detector_out_v`, interpolated in log-log), through
  the hold pole (`tau_attack_ns` or `tau_decay_ns`) and the ripple filter
  (`tau_filter_ns`);
- four comparators with their own rising and falling trips about each ladder
  tap (`tap_v`, `trip_up_v`, `trip_down_v`) and a delay, with h3 on the tap
  that h0 to h2 select, as the reference multiplexer does;
- the output amplitude as the source EMF times the code's gain at 71 MHz
  (`gain_db`), following a change of code through the code's own -3 dB pole
  (`bandwidth_mhz`, 3 dB below the code's passband gain at 10 MHz).

The 21 dB code's input noise (`input_noise_nv`) is carried as a figure for
the datasheet and adds nothing to the amplitude. The defaults in the source
are the typical corner.

## Figures from block runs

The two command benches (`model/bench.py model` and `model/bench.py sweep`)
make their own figures at their corner before they run the model. Each run
writes its decks, logs and `figures_*.txt` into its run folder and reads
nothing else. A deck that ngspice stops, a figure it does not print, or an
operating point that needs the transient fallback fails the bench.

| deck | what it gives | cells |
|---|---|---|
| small_signal | .ac of every code from the source: gain at 71 MHz, -3 dB bandwidth against the gain at 10 MHz, amplitude at gp and gn; .noise of the 21 dB code | input_bias, pga_core (extracted), detector |
| detector | one transient of 6.0 us: the held voltage at eleven levels from 30 to 450 mVpp, and the hold and filter time constants from a 36 to 400 mVpp step and a 400 to 30 mVpp step | input_bias, detector |
| ladder | the seven taps from the 1.2 V reference, by .op | ladder |
| comparators | trips up and down across each tap at 4 mV/us, one instance a tap for the model bench and four for the sweep bench, and the delay for a 10 mV step | comparator |

Some choices in these decks were made for run time:

- Every block takes its 10 uA from an ideal bench source into its own diode,
  as in the gain bench. With the bias block in the deck, an enabled front end
  found its operating point only by the transient fallback, since the bias
  block's reference also rests at zero current.
- The detector deck starts in power-down, is released at 20 ns and clears
  the hold until 300 ns, as the sequencer does. Its first level is still
  settling when it ends and is used only as the start of the attack.
- In the detector deck the gain stage is left out and the comparators are a
  240 fF capacitor on vhold. The transfer is taken against the amplitude
  measured at gp and gn, so the gain stage's loading enters through the
  small-signal deck's coupling instead. With the comparators in place a
  5.6 us version of the deck took 388 s of wall time at typical against
  108 s, and read within 0.04 dB (scratch runs on 2026-12-24). With the gain
  stage in place (the detector harness of the block benches) a transient of
  1.2 us took 707 s of CPU at slow_cold.
- The ladder's 227 rppd units are simulated once by .op, and the comparators
  are tied to ideal copies of its taps through the ladder's highest source
  resistance (29 kOhm), as in the comparator offset bench.
- The time constants are the areas above the normalised step responses (the
  sum of the poles' time constants), so the ripple averages out. The hold
  pole is taken at the hold node and the filter as the difference at vhold.

## Agreement with the transistors

The model bench sweeps the model once with the nominal thresholds to find its
own rising trip out of the 21 dB code, then runs the model and one
whole-macro transistor deck through the same sequence: 36 mVpp from
power-down release (1.6 us), 0.5 dB below and 0.5 dB above that trip (1.0 us
each), then 142 and 400 mVpp (0.7 us each). Each level is judged over its
last 250 ns, the transistor output as the mean of its cycle-by-cycle peak to
peak. model.error_db is the largest difference in dB over the five levels.
Near the trip the two levels test the detector, the taps and the comparators
as well as the gain table, because a trip that is more than 0.5 dB away
gives a code 3 dB apart.

## Sweeps

The sweep bench runs the model from 36 to 400 mVpp and back in 0.25 dB
steps, 1.5 us a step. Wherever the code changes between two steps it
bisects the input to 0.01 dB, replaying each trial from the end of the range
that the sweep came from, so the comparators carry the sweep's history. Every
settled output counts, and the bisection's last point before each change is
the worst output at that trip. Each sample runs the sweep twice, with every
threshold at the mean of its tap's four instances plus three pooled sigmas
and minus three, and the rows take the least and largest output of both.

Each sample's detector is its own draw, so its mismatch is in the measured
transfer. A detector three sigma is not added: ten detectors, each behind its
own input coupling, would take about ten times the 108 s of the detector deck
in every one of the eight sweep runs and the eight runs of the planted fault.
The detector's three sigma (0.14 to 0.26 dB at 36 mVpp over the corners) is
covered by the threshold budget, by analysis (note on the threshold budget).

## Results

In the sign-off run of `.ci/run` at commit 3925d03 (2026-12-24) the model
agreed with the transistors within 0.029, 0.010, 0.034 and 0.054 dB at
typical, slow_cold, slow_hot and fast_hot, and took the same code as the
transistors at all five levels of every corner. Its lowest rising trip lay
at 43.0 mVpp at typical, against 42.4 mVpp for the nominal boundary. The
sweeps with the three-sigma thresholds gave 0.288 Vpp at least (slow_hot,
on the way down just below 38.3 mVpp, where the 18 dB code is still held)
and 0.539 Vpp at most (fast_hot, on the way up just below 50 mVpp, where
the 21 dB code is still held), with a pooled comparator offset sigma of 1.55
to 2.03 mV over the eight samples. The low side thus keeps 0.24 dB and the
high side 0.33 dB of margin, where the threshold budget estimated 0.13 dB
at slow_hot and 0.25 dB at fast_hot (note on the threshold budget).
