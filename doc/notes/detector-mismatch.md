# Detector mismatch at 36 mVpp

The threshold budget had a 0.3 dB detector item for proportionality and no
item for mismatch. At 36 mVpp the rectified current is only a few uA, so an
offset current that reached the hold node would read several tenths of a dB.

The signal copies are AC-coupled into the rectifiers through cap_cmim, so the
bias currents of the two sides and their mismatch never reach the hold node.
What is left is the gain mismatch of the follower pairs and of the rectifier
output mirrors. The mirror runs in weak inversion at 36 mVpp and near strong
inversion at 400 mVpp, so its offset weighs differently at the two ends. The
mirror devices were made four times larger than the current needs, which cut
the spread of the 36 mVpp reading from 0.116 to 0.070 dB sigma.

## Figures

detector_mismatch bench, schematic, typical, 10 fixed-seed mismatch samples
(`signoff sim benches/blocks.toml detector_mismatch --corner typical --samples 10`).
The statistics were computed from the ten sample logs.

| quantity | mean | sigma | 3 sigma |
|---|---|---|---|
| 36 mVpp reading against the 400 mVpp scale (dB) | -0.119 | 0.070 | 0.209 |
| vhold at 36 mVpp against its nominal 75.4 mV (dB) | -0.029 | 0.088 | 0.264 |
| vhold at 400 mVpp against its nominal 849 mV (dB) | | 0.033 | |

The threshold budget therefore carries a detector mismatch item of 0.26 dB
(3 sigma) at the lowest threshold, on top of the 0.3 dB proportionality item.
With the comparator offset (0.56 dB), hysteresis, ladder and gain items the
total at 90 mV is 1.62 dB against the 1.42 dB high-side allowance. Added
linearly the budget no longer closes, and it is listed as open. Ten samples
give a rough sigma only, and the error at slow_cold and fast_hot was not
sampled.

## With the macro's load

The detector_mismatch bench now loads the detector as the macro does (see the
note on the detector scale with the macro's load), and runs 36 mVpp on code
1111 and 400 mVpp on code 0000. The ten-sample figures on that netlist are in
the note on mismatch figures, and they replace the table above in the
threshold budget.
