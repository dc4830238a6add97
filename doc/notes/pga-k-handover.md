# Output common-mode step at a change of the k bit

The k bit switches the two switched mirror units at their cascode gates (vck,
vckb through XMW1 to XMW4 from the shared cascode line vcn), with a complement
source on the bias line while k is low. In the whole-circuit step_up at
typical, each change of k during the attack moved the output common mode,
averaged over one 71 MHz period, by up to 153 mV (k from 1 to 0) and 76 mV
(k from 0 to 1) for about 50 ns.

The k_handover block bench repeats this on pga_core with its input bias, a
0.4 Vpp 71 MHz input through 500 Ohm a side, code 0 and 1, and the k pin
driven through switch_driver from a source with 1 ns edges. It prints the
largest one-period average of the output common mode after each change,
against its settled level before the change. On the first design it gave
101 mV (k up) and 149 mV (k down) at typical
(`signoff sim benches/blocks.toml k_handover --corner typical`, schematic).

## Cause

Probe copies of the bench at typical showed two mechanisms:

- The cascode line collapses while a cascode gate charges from it. vcn fell
  from 1.455 V to 1.045 V at k up, and to 0.58 V at k down, where XMW1 with
  XMW2 and XMW3 with XMW4 conduct together for one inverter delay of the
  driver. Every cascode of the mirror starved for a few ns.
- The drains of the complement sources (dkp, dkn) swing by 0.5 V when their
  cascodes turn off or on. Through the gate of XMKP and XMKN this kicks the
  shared ibias line, so the output sinks XMSP and XMSN moved from 169 uA to
  128 uA (k up) and to 220 uA (k down), averaged over a period. The ibias
  line also moves vbp and with it Ib, which moved Y by 18 mV.

The CMFB then corrects the common mode over about 50 ns.

## Fix

ibias has 2 pF to VSS (XCB0, XCB1), vbp 1 pF to VDD (XCP1) and vcn 1 pF to
VSS (XCCB), every one a cap_cmim of 25.8 um a side. Matching the complement's
current to the switched units (36 um in place of 32 um) made the step larger
(25 mV at typical), because its 9 uA shortfall partly offsets the remaining
kick, so the complement stays at 32 um.

The remaining step, from `signoff sim benches/blocks.toml k_handover
--corner X` (schematic):

| Corner | k up (mV) | k down (mV) |
|--------|-----------|-------------|
| typical | 8.8 | 9.9 |
| slow_cold | 9.9 | 11.3 |
| slow_hot | 8.9 | 10.0 |
| fast_hot | 7.7 | 7.4 |

The overlap of the pass devices at k down is still there, and the bypass
capacitors take its charge.

In the whole-circuit step_up at typical, the code ran 1111, 0001, 0000 in
mismatch sample 1. From the outputs of that run (signoff's run deck with the
outputs written out, run again by `ngspice -b`, schematic), the k change at
1440 ns moved the one-period average by 42 mV. It came 94 ns after the three
d bits fell, which moved it by 270 mV, and that step had not settled (see
the note on the degeneration switch step).
