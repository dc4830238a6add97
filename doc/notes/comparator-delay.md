# Comparator delay

The first cut of the comparator had a plain mirror-loaded first stage driving an NMOS common-source second stage. With 10 mV of overdrive it took 50 ns to rise and 77 ns to fall at the typical corner, against about 20 ns in the attack budget.

The cause was the swing of the first-stage output. With its full gain, o1 sat near ground or near the common source, and had to travel 0.6 to 1 V to the second-stage threshold. It was charged by gm times 10 mV, about 0.7 uA, into some 50 fF. A second, smaller part came from the 6u/6u mirror devices, whose 72 um2 of gate put a pole near 6 ns on n1.

We put a long triode NMOS (0.3u/10u, gate on en) between o1 and n1, which holds the first-stage gain near 10. o1 then moves about 0.1 V for 10 mV and turns round in a few nanoseconds, and the second stage supplies the rest of the gain. The mirror devices went to 2u/4u, which keeps their offset share near 1 mV sigma because it scales with 1/L, and moves the n1 pole to about 2 ns.

| corner | delay_ns (rising) | delay_fall_ns |
|---|---|---|
| typical | 16.9 | 15.3 |
| slow_cold | 15.4 | 15.3 |
| slow_hot | 20.2 | 21.2 |
| fast_hot | 20.0 | 17.6 |

These are from benches/comparator_trip.sp, stepping inp from 10 mV below the threshold to 10 mV above it. A deep start (100 mV below, rising at 2 mV/ns) gives 15 to 17 ns from the crossing.
