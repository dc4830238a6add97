# Comparator systematic offset

Once the first-stage gain was limited, the second stage was a single NMOS whose threshold was copied by a replica, and o1 was tied to the replica. o1 then rested near 0.75 V while n1 sat near 1.06 V. XM3 and XM4 worked at different drain voltages, and the mirror put a systematic offset of -0.9 mV on the input, about 0.09 dB at the 90 mV tap.

We replaced the second stage by an NMOS pair that compares o1 with n1 directly, with a PMOS mirror load and 10 uA of tail. The trip is then at o1 = n1, where the two mirror devices see the same drain voltage.

That stage's own balance point caused the next error. Its PMOS mirror (4u/1u) balanced o2 near 2.3 V, about 0.8 V above the output inverter's threshold, and the input-referred offset moved to +0.8 mV. A 1u/2u mirror balances o2 near 1.7 V, and the trip points are now centred within 0.2 mV at the typical corner.

| corner | up_90_mv | down_90_mv | centre (mV) |
|---|---|---|---|
| typical | 1.24 | -0.84 | 0.20 |
| slow_cold | 0.67 | -0.94 | -0.13 |
| slow_hot | 1.01 | -1.42 | -0.21 |
| fast_hot | 2.09 | -0.68 | 0.71 |

The fast_hot centre of 0.7 mV is what remains, and is small beside the 1.8 mV sigma of random offset.
