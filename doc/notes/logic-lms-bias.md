# LMS bias on slowly ramping residues

Files: rtl/dtc_calibration.sv; runs `make logic-lms` (loop model on tests/cases/rtl_lms_*.txt) and `make logic-loop`.

The design review found the first cut's LMS biased on the default channel: from the exact k it walked to −1.96% at N.frac = 9.95 and to −1.48% at 8.0625, against +0.01% at 9.5. At 9.95 the residue falls by 0.05 an update, so each twentieth update repeats the same twenty residues and codes. The first cut rounded k(1 − r)/N.frac to the nearest code, and the rounding error of each of those twenty codes is a fixed pattern. LMS weighs the detector's sign against sign(r − 1/2), and in a noiseless loop that sign follows the rounding error as much as the gain error, so LMS settles where the pattern's correlation with sign(r − 1/2) cancels the gain error's. On fast residues such as 9.5 the pattern has two points and no such correlation.

We now add a dither of 0 to 1 code from a 16-bit LFSR before truncating, in place of the half code of rounding. The code is then right on average and its error no longer repeats with the residue, so it can't correlate with sign(r − 1/2). The dither raises the DTC's quantization error from 0.29 to 0.41 LSB rms, about 2.9 ps at a 7 ps LSB, which the noise budget must carry. We also tried adapting only when r is far from 1/2, in runs that were not kept. It helped less at 8.0625 and 9.7 than the dither and halves the updates, so it was dropped.

With the dither, `make logic-lms` on the first-cut corner gives a residual gain error after 4000 cycles from the exact k of:

| N.frac | 9.95 | 8.0625 | 9.3 | 9.5 | 9.7 |
|---|---|---|---|---|---|
| LMS gain error (%) | −0.11 | −0.26 | 0.22 | −0.06 | −0.03 |

These runs are noiseless. The model's seeded noise decorrelates the detector from the residue as well, and its LMS rows at every corner are the figures that count.

With the LMS ladder of logic-k-high-first-lock.md (two reversals a rung to 1/8 code, half the proportional step until settled), the same target gives 0.53, 0.24, 0.77, 0.92 and −0.04% at 9.95, 8.0625, 9.3, 9.5 and 9.7. We have not traced why the noiseless loop ends further off than before. The model's noisy LMS figures (the logic bench's k cases and the sweep's k presets, within 0.73% at the end) are the figures that count.
