# Detector dead for microseconds after power-down release

All figures in this note come from a copy of the step_up deck at typical,
with the input held at 35.7 mVpp for 4 us and vhold averaged over 0.1 us
windows. It was run directly in ngspice while debugging and is not a committed bench.

With the class-AB gates of the rectifiers pulled to VSS in power-down, a
whole-circuit run at typical held vhold at 5 mV for 35.7 mVpp, against 70 mV
settled, until well after READY. Without those pull-downs the gates floated in
power-down and vhold still rose only to 13 mV at 1 us and 60 mV at 4 us after
release (nominal, no mismatch). The step rows did not show it, because a
35.7 mVpp input gets the 21 dB code either way, but any input below about
60 mVpp would have had a wrong code for microseconds after READY.

## Cause

The stack that biases each rectifier's followers runs at 0.05 uA, which keeps
the standing current small at the zero crossings. After release that current
alone must charge the 0.2 pF coupling capacitor between the follower gates to
the stack voltage, and the last part of that approach has a time constant of
about 0.3 us. Until then the followers are cut off near each zero crossing and
the rectifier passes little of the signal current.

## Fix

While hold_clear is high (power-down and the first eight clocks after
release), a weak PMOS pair puts a few uA into the stack (an estimate from its size, not measured), gated by enb and by
the inverse of clear, so it is off in power-down. When hold_clear falls the
stack sits above its final voltage and settles downwards with both followers
conducting. With the final netlist, vhold reaches 68.8 mV at 1 us after release and
settles at 70.7 mV (schematic, typical, nominal models).

The settled reading in the whole circuit is about 0.5 dB below the detector's own
bench at the same input. The bench takes an ideal 10 uA bias and an estimated
gate load, so the difference is left for the corner work, with the detector
scale at fast_hot.
