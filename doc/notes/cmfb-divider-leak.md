# Power-down current through the common-mode reference divider

The first whole-circuit power run drew 11.9 uA from VDD in power-down at
27 C and at 125 C, against the 1 uA stretch row.

## Cause

The 0.75 VDD reference of the CMFB is four 75 kOhm rppd units from VDD to
VSS, and nothing opened that path in power-down.

## Fix

An NMOS switch (10/0.5 um, gate on en) sits at the bottom of the divider. Its
on-resistance is about 0.1% of the string, so the reference moves by less
than 1 mV. In power-down every divider node is pulled to VDD through the
string, so none floats. The power run at typical then gave 0.61 uA at 27 C and
0.85 uA at 125 C. The rest came from floating nodes in the detector (see the
note on the detector's power-down nodes). With both fixes it gives 0.008 uA
at 27 C and 0.030 uA at 125 C (schematic, power bench at the typical corner).
