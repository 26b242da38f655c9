# LMS rows against the DTC's curvature

Files: `bench/model.py`, `model/laitro_model.sv`, `dtc` (schematic); testbench: the model part of the `blocks` bench at tt, and `tests/test_model.py`.

In the tt blocks run `build/signoff/laitro_model.sim.blocks/spec/blocks/tt` (`LAITRO_BLOCKS=dco,dtc,divider,detectors,model signoff sim build/work/model.toml blocks --corner tt`), the model's LMS rows missed: the worst gain error was 2.01% (N.frac = 8.0625, k preset 40% low, and 1.92% from 40% high), and LMS from k 40% high at 9.95 settled only after 57.9 us, against 40 us. On 9.3, 9.5 and 9.7 every run settled within 2.6 us, to within 0.4%.

The cause is the DTC's curvature, not a bias of LMS. The schematic curve at tt has an end-point INL of 35 LSB, and over the codes the loop uses (0 to about 105 at 9.95) it is steeper than its end-point line (about 9.3 ps against 7.76 ps). Sign-sign LMS settles where the errors on the two halves of the residue balance, which on a bent curve is a chord of the codes in use. The model judges k against the least-squares slope of the delay over the codes the run actually used, because that slope sets the sawtooth that makes the spur. The two differ by about 2% on the slowly ramping channels, whose codes spread evenly over the whole bent range. On the same runs with a straight curve and the model's noise (`test_lms_unbiased_on_a_straight_curve` and `test_lms_settles_with_matching_residue`), LMS ends within 1% on every channel and settles within 40 us from 40% off, so the logic's LMS is not biased on these channels (C10).

The fix belongs to the DTC: the architecture asks for the curve to stay within ±1 LSB of a straight line over the codes the loop uses, and the drawn DTC must meet that. Nothing in the model or the logic was changed to hide the miss.
