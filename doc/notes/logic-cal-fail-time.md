# Calibration failure later than the start-up budget

Files: `rtl/dtc_calibration.sv`; testbench `tests/rtl/loop_tb.sv` (`make logic-loop`, case `short_dtc`).

With a DTC of 3 ps LSB (0.77 ns of range, where 1.0 ns is needed at 9.95) `cal_fail` rose at cycle 698 of the Icarus loop test, 7.0 us after reset. The architecture's lock-time budget gives the start-up about 6 us, and `cal_fail` should rise within that (the design review's C9). `cal_fail` needs k at its upper guard (2528) or the code at r = 0 at 255 for 16 updates in a row, so k must travel from the reset value 1429 to about 2530.

The search ends at cycle 324 and tracking starts at 384, so k has about 200 updates for 1100 units. In the 1/2-code gear a step is 5 units of k, which is 1000 units if every update went the right way. For the first 100 updates they did not, because the loop's phase swings widely while its DTC covers only three quarters of a period.

## What we tried

| Change | `cal_fail` cycle (Icarus) | Kept | Why not |
|---|---|---|---|
| none (first cut of the LMS ladder) | 698 | | |
| a 1-code gear after four blocks the same way, before the first reversal | 599 | no | it also fired on the slow drift of k on the calibration channel at 8.0, and lock there came at cycle 1008 against 1000 |
| LMS starting in a 1-code gear | 587 | no | the model's first lock at 9.5 from presets (`tests/test_model.py`) came at cycle 423 against 400, and lock from reset at tt moved to 9.5 us |
| a 1-code gear after two blocks in which three quarters of the updates went one way | 614 | yes | |
| the same after one such block | 594 | no | from reset at ss and ff the model declared lock with k 2.1% and 2.0% off |
| LMS frozen in the acquisition-gear window | 713 | no | k then starts its run later |

The kept change brings `cal_fail` to 6.14 us, from 6.98 us, and leaves it 0.14 us over the start-up share of the budget. A faster gear (2 codes) moved k so fast that the model's residue check stopped the 40%-off LMS runs, so the gear is held at 1 code. The remaining options are to let LMS run during PFD acquisition, or to shorten the band search (model-lock-time.md). In the patched copy of `tests/faults/logic_lock_before_lms.patch` the loop still locks at cycle 542, before `cal_fail`, so the fault is still caught.
