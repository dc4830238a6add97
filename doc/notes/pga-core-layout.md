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

The cell is 116.0 um wide and 473.6 um high. Every row is centred on the
vertical line between the two halves, with the P half on the left. From the
bottom:

| Row | Contents |
|---|---|
| 1 | bypass capacitors XCB0, XCCB, XCB1, tabs upwards |
| 2 | bias and sink resistors (XRSP, XRKP, XRB0-2, XRKN, XRSN), two series segments each |
| 3 | sinks XMSP/XMSN, complement sources XMKP/XMKN, bias mirror XMB0-2, XMZ0 |
| 4 | cascodes XMC*, k switches XMW1-4, power-down switches of the mirror drains |
| 5, 6 | output mirror: M2 and the fixed and switched mirror units, 24 units and two dummies a row |
| 7 | degeneration array with XRCB, XRCB2 and XMCB, XMZ6/XMZ7 at the ends |
| 8 | input pair M1P/M1N, 20 units and two dummies, XMZ4/XMZ5 at the ends |
| 9 | Ib sources XIBP/XIBN, 20 units and two dummies, XPB1/XPB2 at the ends |
| 10 | Ib degeneration XRIP/XRIN and the PMOS bias resistors XRP1/XRP2 |
| 11 | CMFB sources XPCP/XPCN, XPE1/XPE2 and the PMOS power-down switches |
| 12 | CMFB source resistors XRCP/XRCN and XRE1/XRE2 |
| 13 | RL and the sense resistors |
| 14 | reference divider XRR1-4, five segments each, interleaved |
| 15 | CMFB pair XME1/XME2, XMRS, XNI, XMZ3 |
| 16 | XCR, XCC, XCP1 |

Every MOS unit and every resistor segment sits in the generator's own guard
ring (substrate ties for NMOS and rppd, an n-well tie for PMOS), so every
device has a tie within a few um. NMOS rings go to vss and PMOS rings to vdd.

## Matching

| Group | Units | Pattern |
|---|---|---|
| M1P, M1N | 10 + 10 of 2 x 10/0.5 um | ABBA repeated, one dummy unit at each end |
| M2 and the mirror units, both halves | 48 of 2 x 1.25/0.5 um (M3S 2 x 1.3/0.5 um) | two rows, the second the first turned by 180 degrees, one dummy at each end |
| XIBP, XIBN | 10 + 10 of 2 x 5/1 um | ABBA repeated, one dummy unit at each end |
| XME1, XME2 | 2 + 2 of 2 x 2.5/1 um | dummy, ABBA, dummy |
| XRLP, XRLN | 2 + 2 segments | one of each on both sides of the sense resistors (XRLP outside), a dummy at each end |
| XRMP, XRMN | 4 + 4 segments | ABBAABBA |
| XRIP, XRIN | 4 + 4 segments | ABBAABBA |

Each group is placed symmetrically about the centre line, so all its devices
share one centroid. In the mirror the point symmetry of the two rows gives M2,
the fixed units and the switched units of both halves the same centroid, so
the mirror ratio and the match between halves both follow it. The mirror
fingers are narrower than the netlist's (1.25 um against 5 um) because M2 and
the fixed units have five fingers each, and the Ib fingers (5 um against
10 um) because ten fingers make five units of two. An odd count cannot be
placed symmetrically. Dummies have gate, source and
drain on their ring's rail, so LVS drops them.

The degeneration branches are mirror images about the centre line. Each
branch has its A half on the left, its B half on the right, and its switch in
between, split into two equal halves at mirrored places with XMCB in the
middle. The units of the matched rows share the sides of their guard rings,
which keeps them 2.8 um apart (centre to centre) in the mirror.

## Wiring

Each row has a channel above and below it. A MOS drain contact runs up on
Metal2 and a source contact runs down (a row can swap them), the gate leaves
from the gate bar above or below, and the ring from its corner. Resistors leave
from both heads. In each channel a net gets one Metal3 track for the row below
and one for the row above, and a net with more than one track gets a Metal4
trunk. Capacitor plates reach their channel through TopVia1 and a Metal5
tongue. Every port is labelled on its Metal3 track or Metal4 trunk.

The wiring of yp, yn, xp and xn sets the bandwidth (see the note on the
bandwidth lost to the wiring of the FVF nodes). The signal tracks are spaced
1.2 um from their neighbours and their trunks 2 um. Each pair of nets of the
two halves has mirrored trunks and swaps its track order from channel to
channel. Vias on the source and drain contacts cover only the end that the
wire leaves from, and the MOS rings sit 0.6 um past the gate bars. The
degeneration row is flipped (drains down), so the nets on the two sides of
each switch sit in different channels.

## Results

`signoff run signoff/pga_core.toml` passes: zero errors in the kit's
KLayout DRC deck, an LVS match of 98 devices (with the dummies dropped) and
13 ports, 2762 fF of extracted wiring, the bandwidth row at all four corners,
and the layout fault below caught by LVS. Two whole runs took 51 s and 68 s of wall
time on the shared 8-core machine. `signoff` gives the cell an area of
54920 um2.

The bandwidth row on the extracted netlist (`signoff run
signoff/pga_core.toml`, limit at least 140 MHz):

| Corner | bw_min (MHz) |
|---|---|
| typical | 185.7 |
| slow_cold | 188.1 |
| slow_hot | 162.6 |
| fast_hot | 172.6 |

The gain bench and the noise bench were run on the extracted netlist with
`signoff sim CONFIG gain --corner C` and `signoff sim CONFIG noise --corner C`,
where CONFIG is a scratch copy of signoff/pga_core.toml outside the
repository with the noise bench added. The schematic figures come from
`signoff sim signoff/mintide.toml gain` (and noise), which still simulates the
schematic of pga_core, now without wire loads. Gains are at 71 MHz, code 0 to
code 7, in dB.

| Netlist | Corner | Gain, codes 0 to 7 (dB) | bw_min (MHz) | step min / max (dB) | input noise (nV/rtHz) |
|---|---|---|---|---|---|
| extracted | typical | 0.68 / 3.69 / 6.31 / 9.32 / 12.20 / 15.21 / 18.15 / 21.16 | 185.7 | 2.62 / 3.01 | 5.97 |
| extracted | slow_cold | 0.86 / 3.87 / 6.37 / 9.37 / 12.26 / 15.26 / 18.32 / 21.32 | 188.1 | 2.50 / 3.05 | 5.44 |
| extracted | slow_hot | 0.46 / 3.44 / 5.89 / 8.87 / 11.67 / 14.64 / 17.46 / 20.44 | 162.6 | 2.45 / 2.98 | 7.38 |
| extracted | fast_hot | 0.44 / 3.45 / 6.08 / 9.09 / 11.86 / 14.87 / 17.53 / 20.54 | 172.6 | 2.63 / 3.01 | 6.94 |
| schematic | typical | 0.15 / 3.15 / 6.23 / 9.23 / 12.26 / 15.25 / 18.28 / 21.28 | 217.1 | 3.00 / 3.08 | 6.12 |
| schematic | slow_cold | 0.21 / 3.19 / 6.24 / 9.23 / 12.29 / 15.27 / 18.40 / 21.38 | 215.4 | 2.98 / 3.13 | 5.52 |
| schematic | slow_hot | -0.18 / 2.81 / 5.81 / 8.79 / 11.77 / 14.76 / 17.70 / 20.69 | 191.0 | 2.94 / 3.00 | 7.56 |
| schematic | fast_hot | -0.01 / 3.00 / 6.03 / 9.04 / 11.95 / 14.96 / 17.76 / 20.77 | 205.8 | 2.80 / 3.03 | 7.13 |

The extracted codes 0 and 1 sit 0.5 to 0.6 dB above the schematic, so the
smallest step (code 1 to 2) drops to 2.45 dB at slow_hot. The wiring part of
each off switch's drain-source capacitance (17.6 fF across XMD3, 8.8 fF
across XMD2, 4.4 fF across XMD1 in the extraction) bypasses its branch at
71 MHz and lowers the degeneration of the low codes. With every extracted
capacitor scaled to 51% (a scratch netlist given as `extracted`), code 0 at
typical came to 0.53 dB, against 0.68 dB with all of them. The rows on the gain
steps (at least 2 dB, at most 4 dB) still hold on these figures, but the
margin of the smallest step is less than half of the schematic's.

## Layout fault

tests/faults/layout_switch_gate.patch moves the gate of XMD1 from sd0 to sd1
in the device table, as a slip in the table would. `make layout` then builds without error,
and LVS fails on the GDS ("the port sd0 has no label on a drawn shape
of the top cell"), so the [[fault]] entry of signoff/pga_core.toml expects lvs.

## Rebuilding

`make layout` writes build/gds/pga_core.gds and its Magic log. The picture
doc/pga_core_layout.png comes from `klayout -zz -r layout/plot.py -rd
gds=build/gds/pga_core.gds -rd png=doc/pga_core_layout.png`.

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
