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
13 ports, 2761 fF of extracted wiring, the bandwidth row at all four corners,
and the layout fault below caught by LVS. Two whole runs took 51 s and 68 s of wall
time on the shared 8-core machine. `signoff` gives the cell an area of
54920 um2.

The bandwidth row on the extracted netlist (`signoff run
signoff/pga_core.toml`, limit at least 140 MHz), with the degeneration halves
re-set on the extracted netlist, and each code's bandwidth taken 3 dB below
its gain at 71 MHz, not below its passband gain:

| Corner | bw_min (MHz) |
|---|---|
| typical | 185.3 |
| slow_cold | 187.9 |
| slow_hot | 162.3 |
| fast_hot | 172.2 |

The extracted gain comes from `signoff sim signoff/mintide.toml gain --corner
typical,slow_cold,slow_hot,fast_hot -j 2` and the input noise from the same
command with the noise bench, since signoff/mintide.toml now gives pga_core its
layout key. The schematic rows come from the gain command with `--schematic`
and the same halves. Gains are at 71 MHz, code 0 to code 7, in dB.

| Netlist | Corner | Gain, codes 0 to 7 (dB) | bw_min, 3 dB below the 71 MHz gain (MHz) | step min / max (dB) | input noise (nV/rtHz) |
|---|---|---|---|---|---|
| extracted | typical | 0.15 / 3.16 / 6.03 / 9.04 / 12.19 / 15.20 / 18.23 / 21.24 | 185.3 | 2.87 / 3.15 | 5.94 |
| extracted | slow_cold | 0.35 / 3.35 / 6.08 / 9.09 / 12.25 / 15.25 / 18.40 / 21.40 | 187.9 | 2.73 / 3.16 | 5.41 |
| extracted | slow_hot | -0.04 / 2.94 / 5.61 / 8.59 / 11.65 / 14.63 / 17.54 / 20.52 | 162.3 | 2.67 / 3.06 | 7.34 |
| extracted | fast_hot | -0.10 / 2.91 / 5.80 / 8.81 / 11.85 / 14.85 / 17.61 / 20.62 | 172.2 | 2.76 / 3.04 | 6.91 |
| schematic | typical | -0.46 / 2.54 / 5.93 / 8.93 / 12.24 / 15.24 / 18.36 / 21.36 | 216.8 | 3.00 / 3.40 | not run |
| schematic | slow_cold | -0.39 / 2.59 / 5.95 / 8.93 / 12.28 / 15.26 / 18.49 / 21.47 | 215.1 | 2.98 / 3.36 | not run |
| schematic | slow_hot | -0.77 / 2.21 / 5.52 / 8.50 / 11.76 / 14.74 / 17.79 / 20.77 | 190.6 | 2.98 / 3.31 | not run |
| schematic | fast_hot | -0.61 / 2.40 / 5.74 / 8.75 / 11.94 / 14.95 / 17.84 / 20.86 | 205.4 | 2.89 / 3.34 | not run |

On the first extraction, with the halves set on the schematic (17.11, 14.18,
13.89 and 12.96 um), codes 0 and 1 sat 0.5 to 0.6 dB above the schematic
(code 0 at 0.68 dB at typical and 0.95 dB at ss, -40 C, 3.6 V), and the
smallest step (code 1 to 2) fell to 2.41 dB at ff, 125 C, 3.6 V, wcs. The
wiring part of each off switch's drain-source capacitance (17.6 fF across
XMD3, 8.8 fF across XMD2, 4.4 fF across XMD1 in the extraction) bypasses its
branch at 71 MHz and lowers the degeneration of the low codes. With every
extracted capacitor scaled to 51% (a scratch netlist given as `extracted`),
code 0 at typical came to 0.53 dB, against 0.68 dB with all of them.

The halves are now set on the extracted netlist instead (R0 18.63 um, R2
13.50 um, R3 12.68 um, R1 unchanged at 14.18 um). The extracted code 0
still reads 0.6 dB above the schematic's, and the new halves allow for it. The
wiring was left as drawn. The note on the gain over
corners gives the nine-corner table and what remains outside 0.5 dB.

## Netlist that the sign-off simulates

The figures above are from the sign-off's own extraction, which gives every
finger its own instance. Since then the sign-off simulates
build/pex/pga_core.spice from layout/extract.tcl instead, with the fingers
merged and coupling under 0.5 fF left out (note on the run time of the
extracted core). In the whole sign-off of 2026-12-23 at commit 0a80db6 it
gives a lowest-code bandwidth, 3 dB below the 71 MHz gain, of 164.7 MHz at
slow_hot (162.3 MHz above),
gain steps of 2.75 to 3.18 dB and 7.34 nV/rtHz at slow_hot; the README
gives the codes at each corner. The layout script labels every inner net as
well as the ports, so that this netlist keeps the schematic's net names.

## Layout fault

tests/faults/layout_switch_gate.patch moves the gate of XMD1 from sd0 to sd1
in the device table, as a slip in the table would. `make layout` then builds without error,
and LVS fails on the GDS ("the port sd0 has no label on a drawn shape
of the top cell"), so the [[fault]] entry of signoff/pga_core.toml expects lvs.

## Rebuilding

`make layout` writes build/gds/pga_core.gds and its Magic log, then
build/pex/pga_core.spice from layout/extract.tcl. The picture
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
- The first extraction met the bandwidth row by 0.6 MHz at slow_hot, with
  the bandwidth taken 3 dB below the 71 MHz gain. The note
  on the bandwidth lost to the wiring of the FVF nodes gives the cause and the
  fix.
