# IM3 at full swing on code 0

On code 0 the X nodes of the FVF carry nearly the whole input swing. M2 has
its drain on X, and the output mirror copies M2's current into units whose
drains are held by cascodes, so the copy carries an error that follows the X
swing. The stretch row im3_full_code0 (at most -60 dBc at 0.4 Vpp composite
output) reads -56.1 dBc at fast_hot on the extracted core, where the first
design read -60.8 dBc (schematic). The figure moved with the re-set of the
gain stage for gain over temperature (see the note on the gain over corners),
mostly through the length of R0 against RL. The drawn layout and the wider
degeneration switches did not worsen it, and the 8 pF coupling moved it only
through the gain that it adds.

## Cause

The im3 testbench sets each tone's EMF from the nominal gain of the code, so
the output that it judges is 0.4 Vpp times the gain error of code 0 at the
corner. To compare circuits whose code 0 gain differs, the tables below also
give the figure referred to exactly 0.4 Vpp, with IM3 rising 2 dB for each dB
of output. The stock bench on the extracted core gave -68.2 dBc at 0.2 Vpp and
-56.1 dBc at 0.4 Vpp, 2.0 dB per dB.

The scratch runs below split the output current into M2's drain current and
the mirror's error (M3F's drain current less M2's), both differential, at
fast_hot, code 0, 0.4 Vpp (schematic):

| Figure | first design | present |
|---|---|---|
| tone current in M2 | 45.7 uA | 33.8 uA |
| IM3 of M2's current | 37.0 nA (-61.6 dBc) | 20.7 nA (-63.9 dBc) |
| IM3 of the mirror error | 66.8 nA | 70.1 nA |
| phase of M2's IM3 against the mirror error's | 143 deg | 127 deg |
| IM3 of M3F's current | -60.8 dBc | -55.9 dBc |
| X swing over output swing | 0.727 | 0.791 |
| least Vds above Vdsat of M2 / M1 | 95 / 55 mV | 93 / 71 mV |
| dfp - X, mean and range | 0.4 mV, -37 to +40 mV | 32 mV, -17 to +82 mV |

M2's own current became more linear. The mirror's error stayed near 70 nA of
IM3, because the X swing behind it is nearly the same, but the tone current
under it fell by 26% and the IM3 of M2, which lies opposite enough to cancel
part of the error, nearly halved. The mirror ratio (M3F over M2) runs from
0.996 at M2's current trough to 1.029 at its peak. At the peak X is at its
lowest, M2 is 93 mV from the edge of saturation and dfp sits 81 mV above X.

The tone current at a given output falls as RL grows, and the X swing at a
given output rises with R0 over RL. RL and every half were scaled by 1.3, and
then the halves were centred on the spread of each code over the nine
corners. That put the R0 halves at 17.11 um on the schematic, 11% above 1.3
times the first design's 11.82 um, and the re-set on the extracted layout
took them to 18.63 um.

The output side is not the limit. outp runs from 2.605 to 2.793 V, the
common-mode sources keep at least 424 mV above Vdsat and the mirror cascodes
1.85 V.

## Runs

Every run is at fast_hot, code 0, 0.4 Vpp. The scratch testbench is the im3
deck cut to code 0 at 0.4 Vpp. It writes the node waveforms, and on the
schematic the drain current and Vdsat of M1, M2, M3F, the cascodes and the
common-mode sources. A scratch configuration outside the repository includes
signoff/mintide.toml and adds this deck as im3c0 (nodes) and im3probe (nodes
and devices). The present circuit ran by `signoff sim SCRATCH.toml im3c0
--corner fast_hot -j 1` (extracted) and `signoff sim SCRATCH.toml im3probe
--corner fast_hot --schematic -j 1`. For each variant a second scratch
configuration includes signoff/mintide.limits.toml, copies the [spice] and
[library] parts of signoff/mintide.toml and points `schematic` at a copy of
the cells with one change, run by the same im3probe command. The first design
is the pga_core and input_bias before the re-set. Each run took 1.4 to 2.3
CPU minutes.

| Run | View | IM3 (dBc) | Output tone (mV) | IM3 at 0.4 Vpp (dBc) | X over output |
|---|---|---|---|---|---|
| present | extracted | -56.06 | 98.7 | -55.84 | 0.749 |
| present | schematic | -56.07 | 93.6 | -54.92 | 0.791 |
| first design | schematic | -60.84 | 96.6 | -60.23 | 0.727 |
| present, degeneration switches at their first widths | schematic | -56.03 | 88.6 | -53.93 | 0.833 |
| present, Cc 4 pF | schematic | -56.92 | 89.8 | -55.04 | 0.791 |
| present, cascode line from an rppd to VSS as first designed | schematic | -57.18 | 91.7 | -55.67 | 0.807 |
| present, RL and every half divided by 1.3 | schematic | -57.26 | 93.8 | -56.14 | 0.787 |
| present, R0 halves 17.11 um | schematic | -56.49 | 100.3 | -56.54 | 0.737 |
| present, R0 halves 15.37 um | schematic | -57.07 | 109.6 | -58.66 | 0.674 |
| first design, R0 halves 14.33 um | schematic | -59.46 | 82.5 | -56.12 | 0.854 |

Referred to 0.4 Vpp, the first design is 5.3 dB better than the present
schematic. The single changes give:

- R0 beyond the 1.3 scale is the largest part. Centring on the schematic
  (15.37 to 17.11 um) cost 2.1 dB and the re-set on the extracted layout
  (17.11 to 18.63 um) 1.6 dB. The first design with the present R0 over RL
  (14.33 um) loses 4.1 dB.
- RL and R scaled by 1.3 cost 1.2 dB.
- The cascode feed from the X midpoints costs 0.75 dB (1.1 dB at the bench's
  own output). It holds dfp 32 mV above X at this corner against 0.1 mV with
  the first feed.
- The 8 pF coupling costs 0.1 dB. Its 0.85 dB at the bench's own output is
  the 0.37 dB of gain that it adds.
- The wider switches are worth 1.0 dB. With the first widths the raw figure
  is the same and code 0 has 0.5 dB less gain, so the junction capacitance of
  the off switches on X is not the cause.
- The extracted core is 0.9 dB better than its schematic, because the wiring
  across the off switches gives code 0 0.46 dB more gain for the same X swing.
  At the bench's own output both read -56.1 dBc.

The single changes sum to 4.8 dB against the 5.3 dB measured.

The stock bench was also started on the extracted core (`signoff sim
signoff/mintide.toml im3 --corner fast_hot`) and stopped after its code 0
runs. The -68.2 and -56.1 dBc above are from the tone and product amplitudes
that it printed.

## Mend

Outside pga_core only the centre of X can move cheaply. The tap of the
replica in input_bias (XRH1 over XRH2, total length kept) sets vcmi and so X.
A higher X gives M2 more Vds at its current peak and takes it from M1 at the
opposite peak. Same scratch decks at fast_hot, code 0, 0.4 Vpp (the margins
need device probes, so the extracted rows have none):

| XRH1 / XRH2 (um) | X shift (mV) | View | IM3 (dBc) | least margin M1 / M2 (mV) |
|---|---|---|---|---|
| 240.2 / 336.4 (present) | 0 | schematic | -56.07 | 71 / 93 |
| 230.9 / 345.7 | +11.6 | schematic | -57.52 | 59 / 105 |
| 221.5 / 355.1 | +23.3 | schematic | -59.12 | 47 / 117 |
| 221.5 / 355.1 | +23.3 | extracted | -58.72 | |
| 216.1 / 360.5 | +30.0 | extracted | -59.33 | |

With the 221.5 / 355.1 um tap the stock im3 bench at fast_hot (schematic,
from a scratch configuration with the stock deck) gave -71.2 and -82.3 dBc at
0.2 Vpp on codes 0 and 7, and -59.1 and -70.5 dBc at 0.4 Vpp. At slow_hot the
scratch deck gave -69.3 dBc with M1 and M2 at least 112 and 179 mV above
Vdsat (schematic).

We did not adopt it. On the extracted core the gain from the tap falls off,
because Y sits 15 mV lower than on the schematic and X's own IM3 rises from
-65.8 to -61.7 dBc as M1 nears its edge, and 30 mV still misses -60 dBc.
vcmi also biases the detector's FVF on gp and gn, so its scale and the
threshold budget would need to be run again at every corner, for a row that
gates nothing. Inside pga_core the figure follows R0 over RL, which the
centring of the gain codes sets, so any mend there is a redraw with the codes
centred again. A cascode line that puts dfp on X at DC is worth about
0.75 dB (the first feed above).

## Not run

- The present circuit at the other three corners and at the crossings, and
  any mismatch sample.
- The tap at typical and slow_cold, at any corner on the extracted core other
  than fast_hot, and its effect on the gain codes, the loops, the wake-up, the
  detector scale and the threshold budget.
- Code 7 at fast_hot on the present circuit, because the stock run was
  stopped after code 0.
