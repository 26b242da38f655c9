# First lock with k 2.5% off from a 40% high preset

Logic bench cases `k_high` and `k_low`; rtl/dtc_calibration.sv, rtl/laitro_control.sv.

With the corner file written from the tt block run of the scaled DCO ring and the changed DTC (`make logic-corner`, 21 December), the case with k preset 40% high declared its first lock while k was still 2.51% above the DTC's gain, against the 2% that the case asks at the first lock. Run over eight noise seeds, `k_low` missed too (−2.19% on seed 2), and the sweep's k presets at four channels over eight seeds had one run at −2.92%.

## Cause

LMS counted as settled once k had turned back at the 1/8-code rung, and each rung from 1/4 code down ended on one reversal of k between blocks of 16 updates. With k 2 to 3% off, a sign-sign update points the right way with a probability of only about 0.57, so a block's direction is close to a coin toss and a single reversal a rung lets the ladder anneal with k still off. In the failing runs the ladder went from the 1/2-code gear to the slow gear in about 200 cycles with k 2.5% low, and the slow gear then needed thousands of updates to close the rest.

## Fix

- Each rung from 1/2 to 1/8 code now needs two reversals, so LMS counts as settled after the second reversal at 1/8 code.
- Until LMS has settled, the tracking gear runs at half its proportional step (β = 1 LSB at the reset value), which shrinks the limit cycle and lets the detector's sign follow the gain error more often.

Neither change alone was enough. In model runs of the kind of the sweep's `k_preset` group on scratch builds, LMS settled one rung lower, the half step alone, and two reversals on only two of the three rungs each still left some seeds over 2% at the first lock, and only the two changes together brought every one within it. The half step is not used while LMS is frozen near an integer or switched off, since it then learns nothing.

## Results

Logic bench (`signoff sim signoff/laitro.toml logic --corner tt`): `k_high` and `k_low` pass on all eight seeds, with k at the first lock within 1.69% (worst `k_low` seed 1), lock at 3.1 to 6.2 us and a residual of at most 0.73% at the end of the 5000 cycles. The sweep (`python3 -m bench.logic sweep`, build/logic-sweep) ran k presets of ±20 and ±40% at five channels over eight seeds: the worst k at the first lock was 1.97% and the worst residual 0.73%, with lock at 6.17 us at the latest.

The slower ladder costs lock time on the channels that calibrate away from an integer. In the sweep's 224 cold starts six near-integer starts lock at 10.06 to 10.19 us, over the specification's 10 us (logic-lms-near-integer.md).

## With the noise budget's corner file

On the corner file written with the noise budget's DCO flicker (0.42 ps), `k_high` seed 3 declares its first lock at 4.09 us with the model's k estimate 2.17% low, while the register reads 0.95% low. Its 1/4 and 1/8-code rungs each pass on the least possible two blocks, and LMS counts as settled with k 1.4% low and still rising. The sweep's k presets have one more such run (9.95, −20%, seed 1, at −2.12%). Two stricter ladders were tried and dropped, because each pushed cold starts or writes over 10 us (record "logic_bench_noise: the logic bench on the corner file with the noise budget's figures"), so the run stands as a listed miss of the logic bench.
