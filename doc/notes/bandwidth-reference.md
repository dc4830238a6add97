# Reference of the bandwidth figure

## Failure

The gain bench took each code's -3 dB point 3 dB below that code's own gain
at 71 MHz. The gain at 71 MHz is already 0.28 to 0.84 dB below the passband
on every code (the most on the 21 dB code at slow_hot), so the bench found
the point about 3.3 to 3.8 dB below the passband. That is not the -3 dB
bandwidth that the bandwidth row of the specification asks for. The figure
read high: 163.7 MHz at slow_hot and 187.1 MHz at typical for the lowest
code in the clean-clone sign-off run at commit 5279296 (extracted core).
The model's small-signal deck took each code's pole the same way.

## Cause

The reference was written as the gain at the frequency of use, and no run
compared it with the passband. The inputs are AC-coupled near 1 MHz, and
the output pole is close enough to 71 MHz to bend the response there.

## Fix

The gain bench, the plot deck and the model's small-signal deck take the
reference at 10 MHz, a decade above the input coupling. In a scratch run of
the gain bench at typical (commit 4491060, extracted core), every code's gain
at 10 MHz lay within 0.012 dB of its peak near 13 MHz. In the clean-clone
sign-off run at commit 4491060 (extracted core), the bandwidth row gives
141.0 MHz at slow_hot (21 dB code), 155.0 at fast_hot, 167.6 at typical and
167.6 at slow_cold, against at least 140 MHz. The row is met with 1.0 MHz to
spare. Every other figure of that run equals the run at 5279296, the model
rows included. The gain bench at the six crossings (same commit, extracted
core, note on corner crossings) gives 145.0 MHz at least.
