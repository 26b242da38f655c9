# First lock with k 2.5% off from a 40% high preset

Logic bench case `k_high`; corner file tests/cases/logic_corner_tt.txt of commit 8db0176.

With the corner file written from the tt block run of the scaled DCO ring and the changed DTC (`make logic-corner`,
21 December), the case with k preset 40% high declares its first lock while k is still 2.51% above the DTC's gain,
against the 2% that the case asks at the first lock. Lock comes at cycle 295 (3.13 us from the presets),
while the model's `lms_settle_us` puts k's own settling at 5.64 us. LMS goes on and ends 0.06% off
(`lms_gain_error_pct`), so the specification's residual is met and only the first lock comes early. `k_low` gives 1.21% at the
first lock and 0.71% at the end. With the corner file of the clean-clone run of 279fc98 every case passed on the same
logic.

LMS counts as settled once k turns back at the 1/8-code rung, and lock follows 64 cycles later. Coming down from
40% high, k meets that rung with its mean still above the target, and the new DTC curve (LSB 6.82 ps against
6.93 ps, with its own bend over the codes in use) moves where that happens. We have not yet traced it further. The
case stays in as a listed miss (`laitro:spec:logic_bench` in `signoff/pending`).
