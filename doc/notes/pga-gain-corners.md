# Gain of the gain stage over corners, supply and passives

The gain bench gave the 21 dB code 21.48 dB at slow_cold and 20.05 dB at
fast_hot, and the crossings of the supply, temperature and rppd/cap_cmim
ranges spread it from 19.60 dB (ss, 125 C, 3.0 V, bcs) to 21.58 dB (ss,
-40 C, 3.6 V). Code 0 ran from -0.89 to +0.39 dB. The output window leaves
1.5 dB a side for gain and threshold errors together, so every code is held
within 0.5 dB of 3n dB at the four corners and the five crossings of the
crossings configuration.

## Cause

We split the gain at 71 MHz into its factors with a scratch copy of pga_core
that has 0 V sources in the degeneration, M2, M3F, mirror output and RL
paths, run by `ngspice -b` with each corner's model libraries (schematic).
The factors are the input divider (gp - gn over the source EMF), the
follower (X over the gate), the degeneration current over X, the mirror
(output current over M2's), and the load. Each row below is the spread of one
factor over the nine corners, in dB.

| Factor | Code | Before | After |
|--------|------|--------|-------|
| input divider | 21 dB | 0.42 | 0.23 |
| follower (alpha and r_s) | 21 dB | 0.80 | 0.65 |
| load over degeneration | 0 dB | 0.46 | 0.28 |
| load over degeneration | 21 dB | 0.56 | 0.45 |
| mirror | 0 dB | 0.68 | 0.31 |
| mirror | 21 dB | 0.50 | 0.07 |

Four mechanisms set the spread:

- The degeneration switches. The always-on XMD0 (10 um) was 180 Ohm at
  typical and 309 Ohm at slow_hot, 5.5% and 9.4% of R0, and the switched
  branches had a similar share. The switch resistance does not follow rppd, so
  the gain fell at hot and slow corners.
- The mirror drains. The cascode line was one Vgs above an rppd drop, so the
  drains of the output units moved with the rppd corner while X moved with
  the transistors. dfp - X ran from -84 mV (ss, -40 C, bcs) to +82 mV (ff,
  125 C, wcs), and the mirror ratio at code 0 from 1.001 to 1.083.
- The input divider. Cc (cap_cmim, 4 pF) forms a divider with M1's gate
  capacitance, whose Cgd is multiplied by the Y swing on the high codes. The
  passive corner alone (ff, 125 C, 3.6 V, bcs against wcs) moved the divider
  of the 21 dB code by 0.29 dB.
- The follower. Over the four corners alpha runs from 0.803 to 0.821 and r_s
  from 12 to 20 Ohm (gds1 / (gm1 gm2) at the operating point, 14 Ohm at
  typical), mostly with temperature, against 171 Ohm a side of degeneration
  on the 21 dB code.

The output conductances in parallel with RL (10 uS at typical and 15 uS at
slow_cold and slow_hot, from the output impedance at 1 MHz after the fix)
account for about 0.15 dB.

## Fix

- Every degeneration switch is eight times wider (40 um per um of resistor
  width). The switches sit at the null of the differential signal, so their
  capacitance costs little differential bandwidth. XMD0 is now 23 Ohm at
  typical.
- The cascode bias XMCB feeds its 20 uA through two 654 Ohm rppd into the two
  R0 midpoints, which carry the common mode of X, instead of into an rppd to
  VSS. dfp - X now stays within -6 to +36 mV over the nine corners.
- Cc is 8 pF.
- RL is 3.25 kOhm instead of 2.5 kOhm, with the degeneration scaled alike, so
  r_s is a smaller part of R. A factor of 1.5 in place of 1.3 widened the
  spread again.
- The switched mirror units are 10.4 um (2.08 units), which makes the k step
  3.0 dB instead of 2.92 dB, so that the even and odd codes of one
  degeneration level share one centre.
- The degeneration halves were set so that the middle of each code's spread
  over the nine corners lay on 3n dB on the schematic (17.11, 14.18, 13.89 and
  12.96 um). Typical therefore read 0.1 to 0.2 dB high. They are now set on
  the extracted layout (see below).

The follower's temperature dependence is what remains. It is largest on the
18 and 21 dB codes, which span 0.86 dB over the nine corners, against 0.54
to 0.65 dB for the other codes.

## Results

Gain in dB at 71 MHz, before the fix (`signoff sim signoff/mintide.toml gain
--corner X` for the four corners and `signoff sim benches/crossings.toml gain
--corner X` for the crossings, schematic):

| Corner | 0 dB | 3 dB | 6 dB | 9 dB | 12 dB | 15 dB | 18 dB | 21 dB | bw_min MHz, 3 dB below the 71 MHz gain |
|---|---|---|---|---|---|---|---|---|---|
| typical | 0.08 | 3.00 | 6.05 | 8.97 | 12.05 | 14.98 | 18.11 | 21.03 | 218 |
| slow_cold | 0.30 | 3.23 | 6.29 | 9.21 | 12.35 | 15.28 | 18.55 | 21.48 | 221 |
| slow_hot | -0.33 | 2.59 | 5.58 | 8.51 | 11.53 | 14.45 | 17.45 | 20.38 | 188 |
| fast_hot | -0.33 | 2.60 | 5.55 | 8.47 | 11.40 | 14.32 | 17.13 | 20.05 | 201 |
| ss, -40 C, 3.6 V | 0.39 | 3.31 | 6.38 | 9.30 | 12.45 | 15.37 | 18.66 | 21.58 | 223 |
| ff, 125 C, 3.0 V | -0.46 | 2.47 | 5.40 | 8.33 | 11.25 | 14.17 | 16.97 | 19.90 | 199 |
| ss, -40 C, 3.0 V, bcs | -0.15 | 2.78 | 5.86 | 8.79 | 11.89 | 14.82 | 17.98 | 20.90 | 240 |
| ss, 125 C, 3.0 V, bcs | -0.89 | 2.03 | 5.03 | 7.96 | 10.91 | 13.84 | 16.68 | 19.60 | 197 |
| ff, 125 C, 3.6 V, wcs | 0.22 | 3.14 | 6.08 | 9.00 | 11.99 | 14.91 | 17.88 | 20.80 | 191 |

After the fix, from the same commands (schematic, with the halves set on the
schematic):

| Corner | 0 dB | 3 dB | 6 dB | 9 dB | 12 dB | 15 dB | 18 dB | 21 dB | bw_min MHz, 3 dB below the 71 MHz gain |
|---|---|---|---|---|---|---|---|---|---|
| typical | 0.12 | 3.12 | 6.17 | 9.17 | 12.19 | 15.19 | 18.21 | 21.21 | 204 |
| slow_cold | 0.17 | 3.15 | 6.17 | 9.16 | 12.21 | 15.20 | 18.32 | 21.30 | 202 |
| slow_hot | -0.21 | 2.77 | 5.74 | 8.72 | 11.69 | 14.67 | 17.60 | 20.58 | 179 |
| fast_hot | -0.03 | 2.98 | 5.98 | 9.00 | 11.90 | 14.91 | 17.69 | 20.71 | 195 |
| ss, -40 C, 3.6 V | 0.28 | 3.27 | 6.29 | 9.27 | 12.33 | 15.32 | 18.43 | 21.42 | 203 |
| ff, 125 C, 3.0 V | -0.13 | 2.88 | 5.87 | 8.88 | 11.78 | 14.78 | 17.57 | 20.58 | 193 |
| ss, -40 C, 3.0 V, bcs | 0.03 | 3.01 | 6.16 | 9.15 | 12.23 | 15.21 | 18.28 | 21.26 | 224 |
| ss, 125 C, 3.0 V, bcs | -0.26 | 2.74 | 5.81 | 8.81 | 11.77 | 14.77 | 17.59 | 20.59 | 191 |
| ff, 125 C, 3.6 V, wcs | 0.15 | 3.16 | 6.04 | 9.05 | 11.95 | 14.96 | 17.83 | 20.84 | 182 |

The largest error is 0.43 dB (18 dB code at ff, 125 C, 3.0 V and at ss,
-40 C, 3.6 V). The crossings are ss, -40 C, 3.6 V and ff, 125 C, 3.0 V with
the corner's passives, ss at 3.0 V with rppd and cap_cmim at bcs at both
temperatures, and ff, 125 C, 3.6 V with rppd and cap_cmim at wcs.

Other figures of the gain stage after the fix, at the four corners
(`signoff sim signoff/mintide.toml BENCH --corner X`, schematic):

| Figure | typical | slow_cold | slow_hot | fast_hot |
|--------|---------|-----------|----------|----------|
| step_min_db | 3.00 | 2.98 | 2.93 | 2.78 |
| step_max_db | 3.06 | 3.12 | 2.98 | 3.01 |
| bw_min_mhz, 3 dB below the 71 MHz gain | 204 | 202 | 179 | 195 |
| noise input_nv | 6.12 | 5.52 | 7.57 | 7.13 |
| im3 code0_dbc | -73.7 | -81.4 | -78.3 | -68.6 |
| im3 code7_dbc | -85.8 | -80.8 | -74.6 | -83.1 |
| loops cmfb_pm_deg | 76.2 | 74.1 | 79.2 | 79.4 |
| loops fvf_pm_deg | 57.9 | 57.1 | 59.2 | 59.3 |
| pga_core_ma | 1.360 | 1.338 | 1.346 | 1.382 |

The FVF phase margin fell from 68 deg to 58 deg at typical, and pga_core
draws 23 uA more at typical (1.337 mA before).

## Extracted layout

Once pga_core was drawn, the same gain commands simulate its extracted
netlist. With the halves set on the schematic, codes 0 and 1 read 0.5 to
0.6 dB higher than on the schematic, and the smallest step fell to 2.41 dB
(ff, 125 C, 3.6 V, wcs). The wiring capacitance across the off switches
bypasses their branches at 71 MHz (see the note on the layout of pga_core).
Over the nine corners code 0 ran from 0.26 to 0.95 dB, and the middle of the
spread of codes 2 and 3 was 0.17 dB high.

We re-set the halves on the extracted netlist. R1 is kept, because the
layout fault's patch carries its table lines as context, so R0 alone moves
codes 0 and 1 against codes 2 and 3.

| Branch | Width (um) | Half length before (um) | Half length now (um) |
|---|---|---|---|
| R0 (XRD0A, XRD0B) | 2 | 17.11 | 18.63 |
| R1 (XRD1A, XRD1B) | 2 | 14.18 | 14.18 |
| R2 (XRD2A, XRD2B) | 4 | 13.89 | 13.50 |
| R3 (XRD3A, XRD3B) | 8 | 12.96 | 12.68 |

The switches and the wiring are unchanged. Gain in dB at 71 MHz on the
extracted layout, from `signoff sim signoff/mintide.toml gain --corner
typical,slow_cold,slow_hot,fast_hot -j 2` and `signoff sim
benches/crossings.toml gain --corner
slow_cold_high,fast_hot_low,slow_cold_bcs,slow_hot_bcs,fast_hot_wcs -j 2`:

| Corner | 0 dB | 3 dB | 6 dB | 9 dB | 12 dB | 15 dB | 18 dB | 21 dB | bw_min MHz, 3 dB below the 71 MHz gain | step min / max dB |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0.15 | 3.16 | 6.03 | 9.04 | 12.19 | 15.20 | 18.23 | 21.24 | 185.3 | 2.87 / 3.15 |
| slow_cold | 0.35 | 3.35 | 6.08 | 9.09 | 12.25 | 15.25 | 18.40 | 21.40 | 187.9 | 2.73 / 3.16 |
| slow_hot | -0.04 | 2.94 | 5.61 | 8.59 | 11.65 | 14.63 | 17.54 | 20.52 | 162.3 | 2.67 / 3.06 |
| fast_hot | -0.10 | 2.91 | 5.80 | 8.81 | 11.85 | 14.85 | 17.61 | 20.62 | 172.2 | 2.76 / 3.04 |
| ss, -40 C, 3.6 V | 0.44 | 3.45 | 6.18 | 9.19 | 12.35 | 15.35 | 18.50 | 21.51 | 188.8 | 2.73 / 3.15 |
| ff, 125 C, 3.0 V | -0.19 | 2.81 | 5.70 | 8.70 | 11.73 | 14.73 | 17.49 | 20.49 | 170.9 | 2.76 / 3.03 |
| ss, -40 C, 3.0 V, bcs | 0.01 | 3.03 | 6.03 | 9.05 | 12.26 | 15.27 | 18.37 | 21.38 | 204.0 | 3.01 / 3.21 |
| ss, 125 C, 3.0 V, bcs | -0.28 | 2.72 | 5.64 | 8.64 | 11.72 | 14.72 | 17.51 | 20.50 | 168.3 | 2.79 / 3.08 |
| ff, 125 C, 3.6 V, wcs | 0.25 | 3.26 | 5.90 | 8.90 | 11.90 | 14.91 | 17.77 | 20.77 | 165.0 | 2.64 / 3.01 |

Codes 0 to 5 are within 0.5 dB of 3n dB (largest error 0.45 dB, code 1 at
ss, -40 C, 3.6 V). Codes 6 and 7 are not. Their spread is centred on 18 and
21 dB to within 0.01 dB, but it is 1.01 and 1.02 dB wide. The 18 dB code runs
from 17.495 to 18.505 dB and the 21 dB code from 20.491 to 21.512 dB, low at
ff, 125 C, 3.0 V and high at ss, -40 C, 3.6 V. With the halves set on the
schematic these codes spanned 0.86 dB there. Against the schematic with the
same halves (the gain command with `--schematic`), the extracted 21 dB code
is 0.24 to 0.25 dB lower at slow_hot and fast_hot and 0.07 to 0.12 dB lower
at slow_cold and typical, which follows the lower extracted bandwidth at the
hot corners. No length of the halves takes that back, because all four
branches are rppd like RL.

Wider switches were tried once. With XMD0, XMD2 and XMD3 at twice their width
(XMD1 is fixed by the same patch), the same two gain commands on the
extracted layout narrowed codes 6 and 7 by only 0.007 dB a side. The larger
drain-source capacitance of the off switches raised code 0 by about 1 dB,
the smallest step fell to 1.84 dB at slow_hot, and the cell grew to
68257 um2, so the switches were kept at their widths.

The input noise on the extracted layout (`signoff sim signoff/mintide.toml
noise --corner typical,slow_cold,slow_hot,fast_hot -j 2`, limit at most
10 nV/rtHz) is 5.94, 5.41, 7.34 and 6.91 nV/rtHz at typical, slow_cold,
slow_hot and fast_hot. `signoff run signoff/pga_core.toml` passes with these
halves (DRC, LVS, the bandwidth row and the layout fault).

## Costs

Two figures got worse: the IM3 at full scale, which only stretch rows hold,
and the common-mode step at a change of the degeneration switches, which no
row holds.

The IM3 at 0.4 Vpp in dBc follows (schematic). The figures after the fix are
from `signoff sim signoff/mintide.toml im3 --corner X`, which also runs the
0.4 Vpp of the stretch rows. Those before are from the same deck at 0.4 Vpp
run by `ngspice -b` on the old cells with each corner's model libraries.

| Corner | code 0 before | code 0 after | code 7 before | code 7 after |
|--------|---------------|--------------|---------------|--------------|
| typical | -63.9 | -61.5 | -71.8 | -74.5 |
| slow_cold | -68.3 | -69.6 | -73.3 | -69.0 |
| slow_hot | -64.1 | -66.4 | -69.4 | -62.6 |
| fast_hot | -60.8 | -56.5 | -67.1 | -71.4 |

The "after" column was taken with the degeneration halves centred on the
schematic (R0 halves of 17.11 um), before they were centred again on the
extracted layout. At fast_hot the code 0 stretch figure misses -60 dBc. No
single change causes it (note on IM3 at full swing). In scratch runs at fast_hot (`ngspice -b`, schematic), undoing the larger RL and R, the cascode feed or the 8 pF
coupling one at a time recovers 1.2, 1.1 and 0.8 dB, and undoing the switch
widths or the bypass capacitors recovers nothing. At fast_hot the M2 current
carries -63.0 dBc of IM3 and the mirror output -56.3 dBc, so the mirror adds
the distortion. Cascode lines that follow X+ and X- one side each recovered
only 0.6 dB.

The degeneration switches now inject eight times the gate charge into the
midpoints when they change, which the d_handover bench shows as a common-mode
step (see the note on the degeneration switch step).
