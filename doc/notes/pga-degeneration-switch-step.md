# Output common-mode step at a change of the degeneration switches

The degeneration switches are eight times wider than in the first design, to
hold the gain over temperature (see the note on the gain over corners). Their
gate charge goes into the branch midpoints when they change, through the
halves into X as a common-mode current, and through M2 and the mirror to the
outputs, before the CMFB can correct it.

The d_handover block bench drives sd0, sd1 and sd2 together through three
switch drivers from a source with 1 ns edges (code 0 to 6 and back), with the
same input, load and one-period average as the k_handover bench
(`signoff sim benches/blocks.toml d_handover --corner X`, schematic):

| Corner | switches on (mV) | switches off (mV) |
|--------|------------------|-------------------|
| typical | 266 | 290 |
| slow_cold | 262 | 233 |
| slow_hot | 249 | 219 |
| fast_hot | 252 | 344 |

The first design gave 24 mV and 34 mV at typical in the same deck run by
`ngspice -b` on the old cells. The step scales with the switch width. In
scratch runs at typical, half the present width gave 136 mV and 141 mV and
the gain over the nine corners spread by 0.90 dB on the 18 and 21 dB codes
(0.86 dB now), and a quarter gave 70 mV and 76 mV with a spread of 0.99 dB.
Half-size dummy switches on each midpoint, driven by a local inverter,
cancelled most of the charge (44 mV and 73 mV at the present width), but
their channel capacitance loaded X on code 0 and spread its gain by 0.81 dB.

In the whole-circuit step_up at typical the change of the three d bits at
1346 ns moved the one-period average of the output common mode by 270 mV
(see the note on the k hand-over for the run).

This is open. No row holds the common-mode step, and the step_up rows at
typical hold with it (0.408 to 0.414 Vpp over two mismatch samples).
