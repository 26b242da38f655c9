# Calibration failure within the start-up budget

Files: `rtl/dtc_calibration.sv`, `rtl/band_search.sv`, `rtl/loop_filter.sv`, `rtl/sequencer.sv`; testbench `tests/rtl/loop_tb.sv` (`make logic-loop`, case `short_dtc`).

A DTC of 3 ps LSB has 0.77 ns of range where 1.0 ns is needed at 9.95, so LMS drives k towards its upper guard (2528) and `cal_fail` must rise. The architecture's lock-time budget gives the start-up about 6 us, and `cal_fail` should rise within that (the design review's C9). `cal_fail` needs k at its upper guard or the code at r = 0 at 255 for 16 updates in a row, so k must travel from the reset value 1429 to about 2530. In the 1/2-code gear a step is 5 units of k and in the 1-code gear 10, so most of that distance is covered in the 1-code gear, which LMS takes once two blocks in a row have run at least three quarters one way.

`cal_fail` now rises at cycle 583 (5.83 us) in the Icarus loop test, against 614 before. Nothing in the calibration's failure rule changed. The time was found earlier in the start-up:

- The band bits of the search are decided on 8 cycles rather than 16 (logic-band-search.md), which ends the search at cycle 284 rather than 324.
- Until the PFD's sign first reverses, acquisition uses the filter's widest band-step window (logic-control.md). In `short_dtc` the search ends one band above the target, because the short DTC's delay at code 255 (1.3 ns against 0.3 ns) reads as a slow DCO. Without the wide window the loop stepped the band down in the first cycle and jumped by the measured step of 48 LSB against the testbench's 24, and the hand-over came at cycle 412. With it the band steps once the integrator has slewed to the window's edge, and the hand-over comes at cycle 392.

## What we tried earlier

Before these changes the first cut of the LMS ladder gave `cal_fail` at cycle 698 and the one-way rule brought it to 614. These were the attempts, each on `make logic-loop` with the rest of the logic as it was then:

| Change | `cal_fail` cycle (Icarus) | Kept | Why not |
|---|---|---|---|
| none (first cut of the LMS ladder) | 698 | | |
| a 1-code gear after four blocks the same way, before the first reversal | 599 | no | it also fired on the slow drift of k on the calibration channel at 8.0, and lock there came at cycle 1008 against 1000 |
| LMS starting in a 1-code gear | 587 | no | the model's first lock at 9.5 from presets (`tests/test_model.py`) came at cycle 423 against 400, and lock from reset at tt moved to 9.5 us |
| a 1-code gear after two blocks in which three quarters of the updates went one way | 614 | yes | |
| the same after one such block | 594 | no | from reset at ss and ff the model declared lock with k 2.1% and 2.0% off |
| LMS frozen in the acquisition-gear window | 713 | no | k then starts its run later |
| 8 updates at the limit for `cal_fail` instead of 16 (with the search and the ladder of this note) | 595 | no | not needed once the start-up was shorter, and it would have made a failure easier to raise by a brief excursion of k |

A faster gear (2 codes) moved k so fast that the model's residue check stopped the 40%-off LMS runs, so the top gear is held at 1 code.

## Results

`make logic-loop` on this tree (79536b0 with the changes above), 2026-12-21: `short_dtc` raises `cal_fail` at cycle 583 with no lock. The logic bench's `short_dtc` (the model at 0.4 of the DTC's range, from presets) raises it with no lock, and `tests/test_rtl_loop.py::test_fault_lock_before_lms_is_caught` still finds the planted fault, whose patched copy locks before `cal_fail`.
