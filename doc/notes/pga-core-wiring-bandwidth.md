# Bandwidth lost to the wiring of the FVF nodes

The first extracted layout of pga_core met the bandwidth row (at least
140 MHz) by 0.6 MHz. Every bandwidth in this note is the lowest code's,
taken 3 dB below that code's gain at 71 MHz, not below its passband gain.
`signoff run signoff/pga_core.toml` gave 163.3 MHz at typical, 175.8 MHz at
slow_cold, 140.6 MHz at slow_hot and 144.5 MHz at fast_hot. The schematic
gave 217.7 MHz at typical with its 20 fF wire loads, and 231.4 MHz at
typical and 200.5 MHz at slow_hot without them (`signoff sim
signoff/mintide.toml gain`).

## Cause

Magic's extraction put 222 fF of wiring on yp, 263 fF on yn, 193 fF on xp and
208 fF on xn, summed over the coupling capacitors of each net in the
extracted netlist. The largest single terms were yn to yp (68 fF) and xn to
xp (52 fF). The tracks of each channel were ordered by name, so yn ran
beside yp and xn beside xp along the full width of the mirror and input-pair
rows, and all trunks were packed at the minimum pitch near the centre line.

To find the node that matters, we removed one pair's capacitors from the
extracted netlist and ran the gain bench at slow_hot from a scratch
configuration outside the repository that names the edited netlist as
`extracted`. Against 159.9 MHz with every capacitor, the run gave 191.8 MHz
without those of yp and yn, 163.2 MHz without xp and xn, 167.9 MHz without
outp and outn and 161.5 MHz without gp and gn. The FVF drain nodes yp and yn
set the loss.

## Fix

Each step was checked with `signoff sim signoff/pga_core.toml gain --corner
slow_hot` on the extracted netlist, before the last netlist revision:

| Change | bw_min at slow_hot (MHz) |
|---|---|
| first layout | 140.6 |
| signal tracks 1.2 um from their neighbours, yp never beside yn; source and drain vias over 30% of the contact; Ib drains leave downwards, next to the input-pair drains | 157.1 |
| input-pair gates leave downwards, beside their own sources | 159.9 |
| source and drain vias over 10% of the contact | 160.6 |
| trunks of the signal nets 2 um from the others | 161.0 |
| MOS guard rings 0.6 um past the gate bars | 162.0 |
| signal pairs swap their order from one channel to the next | 164.0 |

The wiring then came to 117 fF on yp, 113 fF on yn, 105 fF on xp and 116 fF
on xn. What remains is mostly inside the devices: the gate bars and poly of
the 48 mirror units against their own source contacts and the substrate, and
the drain contacts of the input pair beside its source contacts. The figures
of the final netlist are in the note on the layout of pga_core.
