# Detector reading high at 36 mVpp

The first cut of the detector read 0.68 dB high at 36 mVpp against its
400 mVpp scale at typical, and 0.7 dB high at slow_hot. The boundary between
the 18 and 21 dB codes is only 0.6 dB above a 36 mVpp input, so a whole
levels_ends run at slow_hot put 36 mVpp on the 18 dB code (0.269 Vpp out).

## Cause

Three effects added up, found by changing one at a time in the
detector_transfer bench.

- The rectifier input looks inductive at 71 MHz, because the follower loop
  has little gain near the zero crossings (about 4.9 kOhm at 36 mVpp against
  1.8 kOhm at 400 mVpp). It resonates with the capacitance at the signal copy
  node, which lifts small readings more than large ones. 100 fF more at that
  node read 1.4 dB high at 36 mVpp.
- The class-AB stack let 0.25 uA flow in both followers at each zero
  crossing, which adds to the rectified mean (0.47 dB at 36 mVpp).
- A 20 uA error-amplifier tail was too slow to slew across the followers'
  dead band at slow_hot.

## Fix

- The signal-copy PMOS loads are cascoded, which keeps about 90 fF of drain
  junction off the coupling node.
- The standing current is 0.05 uA.
- The error-amplifier tail carries 30 uA.

The same pass re-split the hold capacitance, because the filter and
comparator capacitance had added to Chold and set tau to 106 ns. A small
Chold with larger filter resistors gives 83 ns.

## Result

detector_transfer on the final netlist, schematic
(`signoff sim benches/blocks.toml detector_transfer --corner typical,slow_hot,fast_hot`):

| figure | typical | slow_hot | fast_hot |
|---|---|---|---|
| vhold at 400 mVpp (mV) | 849.9 | 842.2 | 796.9 |
| error at 36 mVpp against the 400 mVpp scale (dB) | -0.11 | +0.27 | -0.17 |
| ripple at vhold (mVpp) | 0.42 | 0.25 | 0.57 |
| tau (ns) | 82.8 | 99.4 | 73.8 |
| current at 400 mVpp (uA) | 628 | 610 | 631 |

At fast_hot the scale is 0.56 dB low (796 mV), because the follower's gain and
source resistance do not track the rppd ratio. That uses most of the 0.3 dB
detector share of the threshold budget and is left open for the corner work.
