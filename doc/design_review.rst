Design review
=============

The plan was reviewed against the specification before any circuit work, by
working concrete cases through it at the worst corner. A second reading later
added cases C1 to C4. Each row gives the failing case, its severity, what was
done and the run that covers it.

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
       0.56 Vpp. The model is not built yet, so this stands in the pending list.
     - model bench (pending)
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
     - sequencer testbench starts in power-down; the reset test in Icarus is
       pending
