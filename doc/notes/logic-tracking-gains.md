# Tracking gains and the DCO's flicker noise

Files: `rtl/registers.sv` (reset values of `beta_track` and `alpha_track`); bench `logic` (`python3 -m bench.logic`), cases `integer_drift` and `drift_ramp`.

On the tt corner file written from the block results of the clean-clone run of commit 279fc98, the loop lost lock 11 times in `integer_drift` and 104 times in `drift_ramp`, with the tracking gear at β = 1 LSB and α = 1/64 LSB. Every loss was a run of 64 equal signs, and most of the `drift_ramp` losses came far from any band step, about one every 11,000 cycles.

## Cause

The DCO is noisier than the architecture planned for. The noise budget of that run puts it at −78.8 dBc/Hz at 1 MHz against the −90 dBc/Hz of the DCO's budget, mostly from its gate line driver, and its flicker part alone moves the frequency by about 0.41 MHz rms, which is one fine LSB. With β = 1 LSB the proportional path corrects the edge by 4.5 ps a cycle, so a frequency wander of more than one LSB walks the phase away until the integrator, at 1/64 LSB a cycle, has followed it. In `integer_drift` a wander of that kind starts at cycle 3125, the edge moves to −150 ps at 3.5 ps a cycle, the detector reads early for 64 cycles and lock drops at cycle 3194. The integrator was also busy with the 0.009 LSB a cycle of the case's drift, so only 0.006 LSB a cycle was left to follow the noise.

With the corner's flicker set to zero the same case ran with no loss and a worst edge error of 33 ps after lock. The fine-step response (6% overshoot, 33 ns) and the DTC's 3.3 ps of noise did not matter here.

## Fix

The tracking gear now resets to β = 2 LSB and α = 2/64 LSB. A larger β follows the fast part of the wander and a larger α leaves room for drift. Doubling either alone was not enough:

| Tracking gains | `integer_drift` losses | `drift_ramp` losses | Longest run of equal signs at 9.95, 100,000 cycles from presets |
|---|---|---|---|
| β = 1, α = 1/64 (before) | 11 | 104 | 69 |
| β = 1, α = 2/64 | 0 | 7 | 63 |
| β = 2, α = 1/64 | 2 | 0 | 26 |
| β = 2, α = 2/64 (kept) | 0 | 0 | 19 |
| β = 2, α = 3/64 | 0 | not run | 18 |
| β = 1, α = 4/64 | 0 | 0 | 33 |

β = 1 with α = 4/64 also held lock, but it left the logic bench's `start_9p001` with k 2.14% high (model-logic-bench.md), so β = 2 was kept. The figures are from the model built from this tree with each pair of reset values (the last row with the band-step window of logic-control.md as well), on `tests/cases/logic_corner_tt.txt`, 2026-12-20. The first two columns use the bench's own run files, and the last a 100,000-cycle run of the `reference_step` file without its step. With the kept gains `drift_ramp` ends with a worst edge error after lock of 218 ps and 16 band steps after lock.

The limit cycle of a noiseless loop grows with β, but with this DCO the random part dominates: the rms edge error at the detector in the long run at 9.95 fell from 12.4 ps to 11.1 ps. The noise budget's loop simulation still assumes β = 1 and α = 1/64, so its jitter figures describe the old gains until it follows. The co-simulation wrappers also tie the gains to the old reset values.

The Icarus testbench (`tests/rtl/loop_tb.sv`) runs at the reset gains too. Its loop has no noise, and at β = 2 its limit cycle hides a gain error of a few percent from LMS, so the ladder's coin-toss reversals matter more there than in the model.

## First lock with these gains

With the new gains `tests/test_model.py::test_first_lock_is_declared` at first failed. Its run starts from presets at 9.5 with k 9% low on the first-cut corner file, and lock came at cycle 423 against the test's 400 (311 with the old gains). With β = 2 LMS took its first reversal at cycle 218 rather than 154, and its 1/16-code rung took 112 cycles rather than 48, so LMS settled at cycle 378. In the Icarus testbench the preset start locked at cycle 409 and the run from k 40% low ended with k 2.1% low.

Two attempts were not kept. Letting blocks with 11 of 16 updates one way take the 1-code gear brought that gear back at cycle 58 but left lock at cycle 423. Running the tracking gear at half the register's gains until lock gave cycle 311 again, but `start_9p001` of the logic bench ended with k 2.14% high and `fine_short` did not lock.

LMS now counts as settled when k turns back in the 1/8-code gear rather than the 1/16-code gear, and the 1/2-code gear needs two reversals of its own after the 1-code gear (logic-control.md). The test now locks at cycle 311, the Icarus preset start at cycle 329, and the Icarus run from k 40% low ends with k 1.1% low (2026-12-21, model built from 79536b0 with the changes of model-lock-time.md). Both tests have lost their expected-failure marks. The k error at the first lock stays within the logic bench's 2% in `k_high` and `k_low` (1.6% and −0.7%).
