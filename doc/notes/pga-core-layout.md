# Layout of pga_core

pga_core is drawn by one Magic script from the kit's device generators
(sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim). `make layout` runs it and then
adds the EXTBlock layer that Magic leaves out of every rppd, which gives
build/gds/pga_core.gds. The script holds the device table (one line a device,
with the netlist's total W and L, the fingers of one drawn unit and the unit
count) and the floorplan (one list of units a row). A size change in the
netlist is a one-line edit of the table, and a change of unit count also needs
the row that places the units.

## Floorplan

The cell is 147.5 um wide and 430 um high (AREA_PLACEHOLDER). Every row is
centred on the vertical line between the two halves, with the P half on the
left. From the bottom:

| Row | Contents |
|---|---|
| 1 | bias and sink resistors (XRSP, XRKP, XRB0-2, XRKN, XRSN), two series segments each |
| 2 | sinks XMSP/XMSN, complement sources XMKP/XMKN, bias mirror XMB0-2 |
| 3 | cascodes XMC*, k switches XMW1-4, power-down switches of the mirror drains |
| 4, 5 | output mirror: M2 and the fixed and switched mirror units, 24 units a row |
| 6 | degeneration array, the cascode-bias resistors XRCB/XRCB2 and XMCB |
| 7 | input pair M1P/M1N, 20 units with dummies |
| 8 | Ib sources XIBP/XIBN, 20 units with dummies, and XPB1/XPB2 at the ends |
| 9 | Ib degeneration XRIP/XRIN and the PMOS bias resistors XRP1/XRP2 |
| 10 | CMFB sources XPCP/XPCN, XPE1/XPE2, PMOS power-down switches |
| 11 | CMFB source resistors and XRE1/XRE2 |
| 12 | RL and the sense resistors |
| 13 | reference divider XRR1-4, five segments each, interleaved |
| 14 | CMFB pair XME1/XME2, XMRS, XNI, XMZ3 |
| 15 | XCR and XCC |

Every MOS unit and every resistor segment sits in the generator's own guard
ring (substrate ties for NMOS and rppd, an n-well tie for PMOS), so every
device has a tie within a few um. NMOS rings go to vss and PMOS rings to vdd.

## Matching

| Group | Units | Pattern |
|---|---|---|
| M1P, M1N | 10 + 10 of 2 x 10/0.5 um | ABBA repeated, one dummy unit at each end |
| M2 and the mirror units, both halves | 48 of 2 x 1.25/0.5 um (M3S 2 x 1.3) | two rows, the second the first turned by 180 degrees, one dummy at each end |
| XIBP, XIBN | 10 + 10 of 2 x 5/1 um | ABBA repeated, one dummy unit at each end |
| XME1, XME2 | 2 + 2 of 2 x 2.5/1 um | dummy, ABBA, dummy |
| XRLP, XRLN | 2 + 2 segments | outside the sense resistors, one each side, with a dummy at each end |
| XRMP, XRMN | 4 + 4 segments | ABBAABBA |
| XRIP, XRIN | 4 + 4 segments | ABBAABBA |

Each group is placed symmetrically about the centre line, so all its devices
share one centroid. In the mirror the point symmetry of the two rows gives M2,
the fixed units and the switched units of both halves the same centroid, so
the mirror ratio and the match between halves both follow it. The mirror and
input-pair fingers are narrower than the netlist's (1.25 um against 5 um,
10 um kept for M1) because M2 and the fixed units have five fingers each, and
an odd count cannot be placed symmetrically. Dummies have gate, source and
drain on their ring's rail, so LVS drops them.

The degeneration branches are mirror images about the centre line. Each
branch has its A half on the left, its B half on the right, and its switch in
between, split into two equal halves at mirrored places with XMCB in the
middle.

## Wiring

Each row has a channel above and below it. A MOS drain contact runs up on
Metal2 and a source contact runs down (a row can swap them), the gate leaves
from the gate bar above or below, and the ring from its corner. Resistors leave
from both heads. In each channel a net gets one Metal3 track for the row below
and one for the row above, and a net with more than one track gets a Metal4
trunk. Capacitor plates reach their channel through TopVia1 and a Metal5
tongue. Every port is labelled on its Metal3 track or Metal4 trunk.

The wiring of yp, yn, xp and xn sets the bandwidth, so the signal tracks are
spaced 1.2 um from their neighbours, their trunks 2 um, the pairs swap their
order from channel to channel, vias on the source and drain contacts cover
only the end that the wire leaves from, and the MOS rings sit 0.6 um past the
gate bars.

## Results

RESULTS_PLACEHOLDER

## Failures met while drawing

- The first GDS failed KLayout's V1.c, V1.c1, V2.c1 and M2.c1 at the vias that the
  script draws on gate bars and ring corners: a bare 0.2 um Via1 square leaves
  0.005 um of Metal1 and Metal2 around the cut. Each such via now has a
  0.3 x 0.22 um Metal1 pad, and every Metal2 wire runs 0.15 um past its end
  vias.
- LVS then found no rppd at all ("the resistor ... has no EXTBlock"). The
  first EXTBlock step grew the resistors' GatPoly, but Magic writes only the
  two heads on GatPoly and the body on PolyRes alone. layout/extblock.py now
  grows the union of PolyRes and the heads by 0.18 um (Rppd.d).
- The first extraction met the bandwidth row by 0.6 MHz at slow_hot. The note
  on the bandwidth lost to the wiring of the FVF nodes gives the cause and the
  fix.
