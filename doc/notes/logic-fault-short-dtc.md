# Planted lock-before-LMS fault no longer seen by the short-DTC test

Files: tests/faults/logic_lock_before_lms.patch, tests/test_rtl_loop.py (signoff's fault command runs its tests named `short_dtc`).

With the start-up changes of logic-false-lock.md the short-DTC case (3 ps LSB) raised `cal_fail` at cycle 621 rather than 506, and the loop was never steady before it, because k was still climbing in its 1-code gear. The patched copy, which tells the lock detector that LMS is ready whenever calibration has not failed, then behaved exactly as the clean logic, and the fault went unseen.

We added a second short-DTC test: a DTC of 4.5 ps LSB (1.15 ns of range against 1.0 ns at 9.95) still calibrates, but k must rise by 56% from its reset value. The clean logic locks with k 0.4% off, and the patched copy locks at cycle 569 with k 4.4% low, which the test's 2% catches. The earlier test that applied the patch itself is gone, since signoff's fault check does that.
