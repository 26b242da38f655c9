rtl/dtc_calibration.sv; testbench: the model part of the `blocks` bench at ff (bench/model.py)

# False calibration failure from a clipped preset gain

At ff the blocks bench's LMS run at N.frac = 8.0625 with k preset 40% high (`lms_8p0625_high`, k = 2150 against
the curve's 1535) raises `cal_fail` in every one of its 8 seeds and never declares lock, although LMS takes k to
within 0.7% of the curve by the end of the run. This was seen in the ff run of the blocks bench on d5ba2d1
(`LAITRO_BLOCKS=dco,dtc,divider,detectors,noise_budget,model signoff sim signoff/laitro.toml blocks --corner ff
--out build/runs/blocks_ff`). model-lock-time.md reported the same run without lock at ff on an earlier corner
and logic, and left it untraced. On this run the cause is the one below.

## Cause

`dtc_calibration` counts an update as at its limit when the code at r = 0, k/N.frac, clips at 255, and raises
`cal_fail` after 16 such updates in a row. A preset of 2150 at 8.0625 asks for code 267. The 1/2-code gear
brings the code down by half a code an update, so it needs about 24 updates to leave the clip, and `cal_fail`
comes first and is held. On the same corner file and seed, presets of 2100, 2050 and 2040 (codes 260, 254 and 253)
lock at 4.7, 3.8 and 3.9 us with no `cal_fail`. At tt the same preset is 2053, code 254.6, which just fits.

## Fix

Not made here, because the logic is being changed in parallel. A clipped gain should count towards `cal_fail`
only while LMS still pushes k outwards, or only after as many updates as the gear needs to cross the clip from
the top of the preset range (about 64 in the 1/2-code gear), so that the short DTC of the logic bench still
fails and a preset that LMS can pull in does not. The bench's `lock_time_us` at ff reads 60 us, the LMS run's
length, until then.
