# Lock time from reset over 10 us at tt

Files: `bench/model.py`, `rtl/dtc_calibration.sv`, `rtl/lock_detect.sv`; bench `blocks` (model rows).

In the clean-clone run of commit 279fc98 the model, started from reset with every register at its default, declared
lock 12.4 us after reset at tt, against 10 us; at ff it took 6.5 us. Lock waits for LMS to reach its settled
criterion (k reversing three times with the loop steady), and that criterion is slow to come on some starts: in the
same run LMS at N.frac = 9.95 from k 40% low settled only at 22.9 us, while the other nine LMS runs settled within
3.15 to 3.93 us. The residual gain error was small in every case (0.50% at worst), so the gear shift, not the
calibration itself, sets the lock time. Not fixed yet; it stands in `signoff/pending`.
