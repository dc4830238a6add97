Design review
=============

The plan was reviewed against the specification before any circuit work, by
working concrete cases through it at the worst corner. A second reading later
added cases C1 to C4, a review of the first whole circuit added F1 to F7,
the drawn core F8 and F9, its review F10 to F12, the review of the
model's plan M1 to M5, the review of the landed model Q3, the review of the
switch-gate plan P1 to P5, and a reading of the bandwidth bench B1. Each row
gives the failing case, its severity, what was done and the run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - GAIN followed the comparators combinationally once READY rose. With no
       input the code is 1111, so GAIN left 0000 on READY's own edge and the
       k swap moved the output common mode just as the wake rows are judged.
     - blocking
     - GAIN is a CLK-domain register that holds 0000 until the first clock
       edge after READY.
     - wake bench with no input and with 36 mVpp, judged at READY's edge;
       sequencer testbench case "reset code on ready's edge"
   * - R2
     - X fixed at 0.4 V put M2 in triode for a third of each cycle at
       fast_hot, code 0, 0.2 Vpp out (IM3 near -41 dBc), and made the detector
       read 1.8 dB high at 400 mVpp.
     - blocking
     - A replica in input_bias centres X in the FVF window at every corner.
       M1 and M2 keep 100 mV of Vds above Vdsat at the current peak.
     - im3 bench, which also prints the M1 and M2 margins; step rows
   * - R3
     - The CMFB pair steered its tail straight into the sinks, a loop gain
       near 1, with no crossover at slow_hot and fast_hot.
     - blocking
     - Error amplifier with an NMOS pair and at least 26 dB of loop gain,
       driving PMOS sources.
     - loops bench (phase margin and loop gain); wake common-mode row
   * - R4
     - The gain formula left out the sense load, the output pole, r_s and the
       Cc divider, about 2 dB in all, so an input above the 18/21 dB boundary
       gave 0.276 Vpp at slow_hot and vhold at 400 mVpp fell next to the top
       tap.
     - major
     - Every code's gain is set at 71 MHz from the source with all loads in
       place. Rhold sets vhold to 849 mV at 400 mVpp from the source. Threshold
       errors are added linearly.
     - gain bench prints each code's gain from the source; levels and
       levels_ends
   * - R5
     - The output common mode tracked RL and the wake row compared it with the
       same moving reference.
     - major
     - The reference is 0.75 VDD from an rppd divider. A fixed NMOS sink and
       CMFB-driven PMOS sources cover the RL current over corners.
     - wake bench, common mode against 0.75 VDD
   * - R6
     - A coarse change re-points h3's reference, so the code passes through a
       value 3 dB beyond the band for up to 20 ns, which the synchronisers and
       FREEZE could capture. The 142 MHz ripple exceeded the hysteresis.
     - major
     - GAIN loads only when two successive synchronised samples agree and not
       while FREEZE is high. The detector's ripple filter keeps the ripple
       below half the hysteresis.
     - levels bench counts GAIN changes after settling; sequencer testbench
       case with a one-sample excursion of h3
   * - R7
     - At 120 mVpp vhold sat 0.7 mV above the 254 mV tap, so the code of that
       level changed with corner and sample.
     - major
     - levels_ends and the model comparison use band centres (36, 142 and
       400 mVpp).
     - levels_ends rows
   * - R8
     - The ladder's power-down switch at the bottom lifted every tap by 1.3 to
       2 mV and broke the common ground with Chold.
     - minor
     - The switch sits at the VREF end, where its drop scales every tap alike.
     - ladder_taps bench; levels rows
   * - C1
     - With the detector reading 2 dB high, every level and step row still
       passes, because the 1.5 dB grid misses the moved boundaries. At 136 mVpp
       the output is 0.271 Vpp.
     - major
     - The model's input sweep in 0.25 dB steps, up and down, at every
       corner, with 3-sigma offsets from block runs, judged against 0.28 to
       0.56 Vpp (note on the real-number model).
     - sweep_low and sweep_high at the four corners, two samples each
   * - C2
     - Detector mismatch was missing from the threshold budget. With bias
       currents subtracted side by side, 1% error reads about 2 dB high at
       36 mVpp.
     - major
     - The signal copies are AC-coupled into the rectifiers through
       cap_cmim, so bias currents and their mismatch never reach the hold
       node. The remaining 3-sigma error at 36 mVpp is 0.26 dB (10 samples,
       typical, schematic). Added to the threshold budget it gives 1.62 dB
       against the 1.42 dB allowance, so the budget stays open and listed.
     - detector_mismatch block bench; step rows with 2 mismatch samples;
       pending row detector_mismatch_budget
   * - C3
     - step_up ran one clock phase, which can hide up to 31 ns of attack time.
     - major
     - The step_up bench measures the wait from the last comparator edge to the
       first sampling clock edge and opens its judged window earlier by the
       unused part of the clock period.
     - step_up rows (window_start_ns and sample_wait_ns are printed)
   * - C4
     - With PD low while the supplies rise, no flip-flop is reset, so READY or
       the counter can start in any state.
     - major
     - The port table requires PD to be high while VDD and VDDD rise and for
       at least two CLK periods after both are valid.
     - sequencer testbench starts in power-down; the reset test in Icarus
       (logic_reset) starts with every flop unknown
   * - F1
     - At slow_cold every whole-circuit operating point converged only by
       ngspice's transient fallback, and at ss, -40 C, 3.6 V one mismatch
       draw found none. In power-down xbias.n2, the CMFB tail and oa, the
       detector's pc, the rectifiers' o and every comparator's mirror2 were
       held by leakage alone.
     - blocking
     - Every node that power-down leaves between two off devices has a
       minimum-size switch to a rail (notes on the power-down operating
       point, the gain stage's and the detector's floating nodes).
     - powerdown_op at ss, -40 C, 3.6 V with ten mismatch samples and with
       best-case passives; no transient-fallback note in the whole sign-off
   * - F2
     - The gain fell with temperature and moved with the passive corner: the
       21 dB code ran from 19.60 to 21.58 dB over the corners and crossings,
       and code 0 from -0.89 to +0.39 dB.
     - major
     - Degeneration switches eight times wider, the mirror's cascode bias
       taken from the common mode of X, 8 pF coupling, RL and R scaled by
       1.3, a 3.0 dB k step, and every code centred over the nine corners
       (note on the gain over corners). Every code is within 0.5 dB at the
       four corners and four of the five crossings; at ss, -40 C, 3.6 V codes
       6 and 7 are +0.54 and +0.55 dB, which stays open (note on the corner
       crossings).
     - gain bench at the four corners and the five crossings, extracted;
       pending row crossing_gain_codes
   * - F3
     - The detector's FVF loops and the rectifiers' error-amplifier loops had
       no measured margin, and the gain stage's FVF kill used a device
       probe, which fails on an extracted netlist.
     - major
     - The loops bench breaks every FVF loop by a kill value taken from nets
       only, carries the real detector on the gain stage's inputs, puts the
       detector's FVF margin into fvf_pm_deg and prints rectifier_pm_deg
       (note on loop breaking from nets).
     - loops bench, fvf_phase_margin and cmfb_phase_margin rows at every
       corner; planted fault on the detector's level-shift capacitor
   * - F4
     - The detector read 0.55 dB lower in the whole circuit than in its
       block bench, and 0.56 dB low at fast_hot.
     - major
     - The block benches now load the detector exactly as the macro does
       (detector harness), which removed the 0.55 dB. The corner spread comes
       from the FVF's alpha, the input coupling and the rectifier at small
       inputs, none of them a resistor ratio. After F2 every reading rose by
       0.25 to 0.58 dB, most of it from F2's larger input coupling, and Rhold was made
       3.4 % shorter to centre them: +0.37 to -0.70 dB at 36 mVpp over the
       four corners. The threshold budget carries the measured figure at each
       corner (notes on the detector scale with the macro's load and on the
       threshold budget).
     - detector_mismatch at the four corners without mismatch and with ten
       samples each, extracted core
   * - F5
     - The linear threshold budget at the 90 mV tap summed 1.62 dB against
       the 1.42 dB allowance.
     - major
     - Every item was measured at each corner (comparator offset from 60
       instances, hysteresis, ladder, detector scale and mismatch, gain), and
       the items are added with their signs at each corner and the random
       items at 3 sigma. With Rhold 3.4 % shorter and the detector's mismatch
       sampled at every corner, the sum is 1.17 dB at worst against 1.42 dB
       (high side, fast_hot) and 1.47 dB against 1.60 dB (low side,
       slow_hot). Added with each item at its own worst corner it is 2.07
       and 1.71 dB (note on the threshold budget).
     - threshold budget note; detector_mismatch with ten samples at every
       corner; sweep_low and sweep_high
   * - F6
     - Each change of k moved the output common mode by up to 153 mV for
       about 50 ns.
     - minor
     - Bypass capacitors on ibias, vbp and the cascode line, so that
       charging a cascode gate and the complement's drain swing no longer
       pull the shared lines. The remaining step is 7 to 11 mV in the block
       bench. The wider degeneration switches of F2 then kicked the common
       mode by 250 to 344 mV at a change of d, which F10 takes up (notes on
       the k hand-over and on the degeneration switch step).
     - k_handover and d_handover block benches at the four corners
   * - F7
     - Most devices of pga_core carried no reason for their size.
     - minor
     - Every device of pga_core has a short reason beside it.
     - reading the netlist
   * - F8
     - With pga_core simulated from the sign-off's finger-split extraction
       (452 devices, 1467 capacitors), step_up at slow_cold passed the
       30-minute limit of a run and the whole CI run did not finish in 78
       minutes.
     - major
     - layout/extract.tcl merges parallel fingers (M, which the kit's models
       take as their multiplier and mismatch area) and leaves out coupling
       under 0.5 fF; the MOS get pre_layout=0; the sign-off simulates that
       netlist (note on the run time of the extracted core). CI took 57 to
       62 minutes at first and 32.5 to 33.6 minutes in the latest runs,
       against a 30-minute aim, which stays open (note on run times).
     - gain bench against the sign-off's extraction at slow_hot; whole
       sign-off on a clean clone; pending row ci_wall_time
   * - F9
     - With the extracted core the output common mode at READY is 65.9 mV
       from 0.75 VDD at slow_cold (9.8 mV with the schematic).
     - major
     - The core's ibias line charged from 10 uA alone into about 3 pF, so
       the mirror's current reached the outputs late and the CMFB was still
       recovering at READY. The bias block adds a half unit to that line while
       hold_clear is high: 6.4 mV at slow_cold, 12.5 mV at slow_hot, the
       worst (note on the wake-up common mode). Its inner nodes are taken to
       VDD in power-down, after one mismatch draw found no operating point
       with them left to leakage.
     - wake bench at the four corners, extracted core
   * - F10
     - A change of the d bits kicks the output common mode: the eight-times
       wider degeneration switches release about 3 pC of channel charge into
       X faster than the CMFB follows (d_handover 223 to 339 mV at the four
       corners; +262 mV in step_up at slow_hot).
     - major
     - The d gates are driven by degeneration_driver, an RC ladder per bit
       scaled with the switch width (gates at 1.0 V 72 to 80 ns after a
       change); k keeps switch_driver. The step is 22 to 44 mV, above the
       20 mV wake limit. The slow_hot attack window leaves about 80 ns, and
       the measured CMFB response bounds any driver near 26 mV at typical
       over 75 ns, so closing it needs a change in the gain stage or the
       vsw trim (note on the degeneration switch step). Open, with three
       recorded attempts, in the pending row degeneration_switch_step.
     - d_handover at the four corners; step_up at slow_cold and slow_hot,
       step_down at slow_hot; gain and k_handover unchanged; step rows of
       the whole sign-off
   * - F11
     - IM3 at 0.4 Vpp on code 0 (stretch row im3_full_code0) is -56.1 dBc at
       fast_hot (im3 bench, extracted), against -60.8 dBc for the first design
       (scratch im3 deck, schematic). The mirror copies M2's current with an
       error that follows the X swing. Against RL, R0 grew 1.3 times and then
       by a further 21% when the gain codes were centred (17.11 um on the
       schematic, 18.63 um on the extracted layout), so code 0 now needs more X
       swing per volt of output while less tone current carries it. The layout,
       the wider switches and the 8 pF coupling are not the cause.
     - minor
     - None. The one cheap lever, X raised by 30 mV through the input_bias
       replica tap, gave -59.3 dBc (scratch deck, extracted). It still misses,
       takes margin from M1 and moves the detector's FVF bias. A mend inside
       pga_core needs a redraw and the gain codes centred again. The row gates
       nothing and stays missed (note on IM3 at full swing).
     - im3 bench at fast_hot, extracted (stretch row im3_full_code0); scratch
       runs of the note on IM3 at full swing, schematic and extracted
   * - F12
     - CI took 24.7 to 39.9 minutes on the same circuit against a 30-minute
       aim, and the model bench adds a whole-macro run at each corner.
     - major
     - Each new deck was timed before its bench was written, and the slow
       parts were cut: the detector deck without the gain stage and the
       comparators, the ladder by .op, four comparator instances a tap at
       4 mV/us, and a whole-macro deck of 5 us. The note on run times gives
       each bench's CPU and wall time, and the 30-minute aim stays open in
       the pending row ci_wall_time.
     - clean-clone .ci/run; note on run times
   * - M1
     - The sweep's 3-sigma offsets would be zero, because the kit's mismatch
       models load only under a row with samples, so thirty comparator
       instances in one deck are identical on a row without them.
     - blocking
     - sweep_low and sweep_high carry two samples. Each sample's comparator
       deck has four instances on each tap, and the bench prints the pooled
       sigma that it measured beside the Vpp figures. The detector's own draw
       is in each sample's measured transfer and is not added again.
     - sweep rows, model_offset_sigma_up_mv and model_offset_sigma_down_mv
   * - M2
     - A detector transient with the macro's load took 7 to 10 minutes a
       sample, and benches share no results, so about 20 such runs would add
       hours of CPU to CI.
     - major
     - Gain, bandwidth and the amplitude at gp and gn of every code come from
       one .ac. The detector's transfer and time constants come from one
       transient of 6 us without the gain stage, taken against the amplitude
       measured at gp and gn, with the comparators as their gate capacitance:
       108 s at typical. Each deck was timed, and the note on run times gives
       the figures.
     - note on run times; clean-clone .ci/run
   * - M3
     - A 0.25 dB grid misses the worst output at each trip by up to 0.25 dB.
     - major
     - Where the code changes between two steps the model bisects the input
       to 0.01 dB, replaying each trial from the end of the range that the
       sweep came from, and counts every settled output.
     - sweep rows; tests of the bisection on a stand-in with known trips
       (make test-model)
   * - M4
     - At 36, 142 and 400 mVpp a model whose detector or taps are off by up
       to 1.4 dB still picks the transistors' codes, so the agreement row
       would check only the gain table.
     - major
     - The model bench adds two levels 0.5 dB either side of the model's own
       rising trip out of the 21 dB code, in rising order, held 1 us each.
     - model_agreement
   * - M5
     - A slip in spice/pga_core.spice changes nothing simulated, and signoff
       refuses a fault on a row that already fails.
     - major
     - The planted fault is a ladder unit drawn ten times too long, a block
       simulated from its schematic, aimed at sweep_typical_high, the sweep
       at the typical corner with nominal devices, which it passes without the
       fault. Aimed at sweep_high it reran the sweep eight times.
     - tests/faults/ladder_unit_length.patch on the sweep bench
   * - Q3
     - The gain, noise and IM3 benches and the model's block decks biased
       the blocks with ideal 10 uA sources, while the bias block gives 9.48
       to 9.75 uA a line.
     - minor
     - gain, noise and im3 take their lines from the bias block, with
       nodesets that keep their operating points off ngspice's transient
       fallback. A scratch copy of the gain and noise decks with ideal
       sources moved every gain by 0.04 dB or less and noise by 0.02
       nV/rtHz or less (note on the narrow degeneration switches). The
       model's decks and the trim bench keep ideal lines, which the same
       comparison covers for gain; IM3 was not run with ideal sources.
     - gain, noise and im3 rows
   * - P1
     - The replica saw 8 mV, so amplifier offset moved f by about 1 dB; the
       replica's source at hr would load a 73 kOhm node.
     - blocking
     - switch_gate puts 0.43 V across its replica resistor and compares the
       stack's top node with a tap of a 150-unit leg, with the stack's
       midpoint held at hr by a follower whose inputs are gates. The
       error amplifier is compensated at its internal node and drives a
       PMOS output into 5 pF. 3 sigma of the replica's own ratio is 0.052
       dB at slow_cold and 0.053 dB at slow_hot (ten samples), just over
       the 0.05 dB aimed at. vsw settles in 400 to 630 ns, after
       hold_clear falls, and the droop at 0000 to 0111 is above 0.05 dB;
       both stay pending.
     - switch_gate bench and its rows; make mismatch; wake and step rows
   * - P2
     - One vsw pin fed switch_driver (k) and degeneration_driver, so the
       output mirror's pass devices would starve at a low vsw.
     - blocking
     - pga takes degeneration_driver and R0's switch onto vsw and keeps
       switch_driver on VDD. The rows at both trim ends at slow_cold that
       print the pass devices' overdrive are not built.
     - gain, step and wake rows at TRIM 1000; pending list
   * - P3
     - The worst headroom for vsw is hot; a twenty-fold shrink would need
       vsw near 3.6 V there.
     - blocking
     - Every degeneration switch is 0.5 um long with its width times its
       branch's rppd at 13.5 um*kOhm (R0's switch 3.6 um, 15 to 22 times
       narrower). vsw stays at or below 2.64 V at ss, 125 C, 3.0 V with
       best-case passives. The least overdrive at slow_cold is 0.32 V
       against 0.4 V, since both cannot hold with one size.
     - vsw_headroom and switch_overdrive rows; switch_gate bench at
       slow_hot_bcs (make crossings)
   * - P5
     - CI took 233 to 258 CPU minutes against 180.
     - major
     - The planted ladder fault is aimed at a one-run sweep row at the
       typical corner in place of the eight-run sweep rows, .ci/run prints
       its own wall and CPU minutes, and the note on run times keeps a
       ledger of every run's CPU from a clean-clone run. ci_cpu stays
       pending with its figures.
     - clean-clone .ci/run; note on run times
   * - B1
     - The gain bench took each code's -3 dB point against its 71 MHz gain,
       below its passband, so the bandwidth row read high.
     - major
     - Reference: the gain at 10 MHz, in the gain, plot and model decks.
     - bandwidth row
