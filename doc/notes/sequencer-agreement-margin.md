# Margin of the GAIN register's two-sample agreement

At a coarse crossing h0, h1 or h2 flips first, the reference multiplexer then
moves h3's reference by 3 dB, and h3 follows after its own delay. Meanwhile
the comparators show a code 3 dB beyond the new band. The GAIN register loads
only when two successive synchronised samples agree, so a code that lasts
less than one CLK period (31.25 ns) can be sampled once at most and never
reaches GAIN.

The logic bench (tests/logic_tb.sv) checks this with FREEZE asserted at 64
coarse crossings (8 phases of the input step against CLK, 4 delays of FREEZE,
up and down across t3), with h3 following its new reference 20 ns late, the
worst excursion that the plan allows. The code beyond the band lasted 21 ns
at the comparators and reached GAIN in none of the 64 crossings.

When the bench was first written, its lag was added on top of the model's
comparator delay of 17 ns, so the excursion lasted 38 ns. The beyond-band code
then reached GAIN in 12 of the 64 crossings and was frozen in 8. Scratch runs
of that bench with other lags passed every check up to 30 ns of excursion and
failed from 32 ns, just over one clock period. The comparator delay is 15 to
21 ns over the corners (note on the comparator delay), which leaves about
10 ns of margin at slow_hot.

A longer excursion would need a third agreeing sample, or a hold-off of one
clock after any coarse bit changes. Either costs one clock (31 ns) of the
attack, whose budget is 356 ns against 400 ns, so neither was made.
