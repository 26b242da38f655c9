# Lock time from reset over 10 us

Files: `rtl/dtc_calibration.sv`, `rtl/lock_detect.sv`, `rtl/laitro_control.sv`, `model/laitro_model.sv`; bench `blocks` (model rows).

In the clean-clone run of commit 279fc98 the model, started from reset with every register at its default, declared lock 12.4 us after reset at tt and 13.3 us at ss (the ss figure from the model run by hand on that run's ss block results), against 10 us. Lock waits for LMS to settle, and LMS was slow to settle.

## Cause

Traces of the cold start at tt (our own builds of the model, on the block results of the last CI run) showed where the time went:

| Phase | Cycles after `rst_n` |
|---|---|
| settling count | 0 to 33 |
| band search | 33 to 323 |
| PFD acquisition | 323 to 358 |
| acquisition gear after the hand-over | 358 to 443 |
| tracking gear until LMS settled | 443 to 1174 |
| LMS ready for 64 cycles, then lock | 1238 |

LMS then counted as settled after three reversals of k over blocks of 16 updates while the loop was steady, and any cycle without `steady` cleared the count. In the 1/2-code gear k swung by about ±3%, and at 9.95 that swing, together with the DTC's curvature over the codes in use (model-lms-dtc-inl.md), made runs of more than 12 equal signs every 80 cycles or so. `steady` therefore rarely lasted the 17 to 32 cycles that a counted reversal needs, and the count kept starting over. The start-up before tracking took 4.4 us against 3.0 us in the architecture's lock-time budget, mostly in the band search, but most of the excess over 10 us was in LMS. The reset default of k (1429) was within 1% of the DTC's k at tt and within 9% at ss and ff, so a better default would not have helped much.

## Fix

LMS now anneals its step on reversals, and a reversal is judged on the loop holding in its tracking gear rather than on the lock criterion:

- The step runs down a ladder: 1/2 code (two reversals), then 1/4, 1/8, 1/16 and 1/32 code, then the slow gear of 1/64 code. Each rung needs a reversal of k over two blocks of 16 updates. LMS counts as settled when k turns back in the 1/16-code gear, and the ladder carries on from there. That is stricter than the old rule, which settled k anywhere within the fast gear's swing of about ±3%.
- `holding` comes from `lock_detect`. It is the steady rules (tracking gear, loss rules live, integrator within 4 LSB over a 64-cycle window) with runs of equal signs allowed up to 32, so that the residue pattern's runs, which LMS is there to remove, do not stop it learning. A phase offset right after the hand-over still blocks it.
- Before the first reversal, two blocks in which at least three quarters of the updates went the same way take a 1-code gear. That brings a k far off in, and lets a DTC that is too short reach its limit sooner (logic-cal-fail-time.md).

Lock itself is unchanged: it still needs the loop steady in the tracking gear (runs up to 12) and LMS settled for 64 cycles.

## Results

Model rows from our own build of the model on the block results of the last CI run (`/tmp/ci/main/build/signoff/laitro/spec/blocks/{tt,ss,ff}`, the ss folder stopped in the phase sweep but holds the block results), run the way `bench/model.py` runs them, 2026-12-20:

| Corner | Lock from reset (us), before | after | `lms_precal_error_pct` | worst `lms_gain_error_pct` | longest `lms_settle_us` | worst k error at first lock (%) |
|---|---|---|---|---|---|---|
| tt | 12.4 | 7.5 | −0.9 | −0.24 | 3.2 | 1.29 |
| ss | 13.3 | 8.7 | 8.7 | −0.56 | 2.8 | −1.13 |
| ff | 6.5 | 7.6 | −7.9 | −0.55 | 2.8 | 1.53 |

Before the fix the LMS rows at tt had a settling time of 22.9 us (9.95 from k 40% low). The cold-start figures include the model changes of model-loop.md (the logic clock falls at the reference edge, and the register block sits in the model).

With the tracking gains of logic-tracking-gains.md (β = 2 LSB, α = 2/64 LSB) and the band-step window of logic-control.md, the same runs give a lock from reset of 7.6 us at tt, 8.4 us at ss and 7.3 us at ff, a worst `lms_gain_error_pct` of 0.38%, −0.53% and 0.56%, and a longest `lms_settle_us` of 2.6, 2.8 and 3.5 us (our own build of the model from this tree, run the way `bench/model.py` runs it, 2026-12-20). In those LMS runs at ff, the one at 8.0625 from k 40% high never declares lock, with the old gains as well. It sits on band 0 with its integrator at 74, below the band-step window, and was not traced further.

The lock time still depends on when `steady` comes back after LMS settles, and at 9.95 on the tt curve it drops out every 100 to 200 cycles. The channel sweep (model-channel-sweep.md) now gives a mean lock time of 8.2 us at tt, 8.8 us at ss and 7.8 us at ff. Nine of its 282 channels lock between 10.0 and 11.4 us, eight at ss and one at tt (10.04 us at 8.036), and seven of them are within 0.05 of an integer, where the loop acquires twice. With the old gains the same sweep had six late channels, all at ss, up to 11.9 us. The band search (2.9 us against 1.0 us in the architecture's lock-time budget) is the largest fixed part left. We tried 8-cycle fine trials, which saved 0.8 us of search but put 45 sweep channels over 10 us, and kept the 16-cycle trials.

## Attempts that were not kept

| Change | Lock from reset tt / ss / ff (us) | Why it was dropped |
|---|---|---|
| reversals judged on `track && !mask` | 6.7 / 8.2 / 6.8 | from 40% off the ladder annealed at once, LMS settling up to 28 us |
| first reversal on `steady`, later ones on `track && !mask` | 11.5 / 12.2 / 7.1 | the first reversal still waited for `steady` |
| single reversal in the 1/2-code gear | 6.7 / 8.7 / 7.1 | k 2.4% off at the first lock in the logic bench's `k_high` |
| two reversals on every rung | 8.4 / 11.3 / 9.7 | too slow at ss |
| blocks of 8 updates | 5.9 / 7.5 / 6.0 | lock declared with k up to 6% off |
| 1-code first gear without the one-way rule | 7.5 / 8.1 / 6.8 | k 2.4% off at the first lock at ff |
| settled only in the slow gear | 7.6 / 8.9 / 7.7 | 16 sweep channels over 10 us against 6 |

The last row is from runs after the model changes of model-loop.md, the others from runs before them.
