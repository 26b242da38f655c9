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

- The step runs down a ladder: 1/2 code (two reversals), then 1/4, 1/8, 1/16 and 1/32 code, then the slow gear of 1/64 code. Each rung needs a reversal of k over two blocks of 16 updates. LMS counted as settled when k turned back in the 1/16-code gear (the 1/8-code gear since the changes below), and the ladder carries on from there. That is stricter than the old rule, which settled k anywhere within the fast gear's swing of about ±3%.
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

## Shorter search, acquisition and ladder

After the tracking gains were doubled, nine channels of `make channel-sweep` locked after 10 us, the model from presets at 9.5 on the first-cut corner locked at cycle 423 against the 400 of `tests/test_model.py`, and the Icarus loop test raised `cal_fail` at cycle 614 and missed its own bounds (logic-cal-fail-time.md, logic-tracking-gains.md). Traces of the late channels showed PFD acquisitions of about 200 cycles, against about 80 on a typical channel. The search leaves the fine code biased towards a fast DCO, and in several of them a start near the edge of the band-step window stepped the band the wrong way, after which the integrator slewed back at 1/2 LSB a cycle. Four changes were kept:

| Change | Module | What it saves |
|---|---|---|
| band bits read after 8 cycles rather than 16 | `band_search` | 40 cycles on every start from reset (logic-band-search.md) |
| widest band-step window until the PFD's sign first reverses | `loop_filter`, `sequencer` | a wrong band step at the start of acquisition |
| LMS settled when k turns back in the 1/8-code gear | `dtc_calibration` | one rung, about 2 to 5 blocks of 16 updates |
| the 1/2-code gear needs two reversals of its own after the 1-code gear | `dtc_calibration` | nothing, it costs a block or two; it keeps the noiseless Icarus loop from settling 5% off |

The cold start at 9.95 on the tt block results below now runs as follows, against the tree before:

| Phase | Cycles after `rst_n`, before | after |
|---|---|---|
| band search | 33 to 323 | 33 to 283 |
| PFD acquisition | 323 to 409 | 283 to 372 |
| acquisition gear after the hand-over | 409 to 475 | 372 to 438 |
| tracking gear until LMS settled | 475 to 745 | 438 to 596 |
| lock | 809 | 660 |

Figures of `bench.model.measure` run by a scratch driver on copies of the block results of the clean-clone CI run of 2db92ca (tt, ss and ff at their own supply and temperature), with the model built from 79536b0 as it was and with these changes, 2026-12-21:

| Corner | `lock_time_us` before / after | `lms_gain_error_pct` before / after | `lms_settle_us` before / after | `spur_worst_dbc` before / after |
|---|---|---|---|---|
| tt | 8.10 / 6.61 | 0.53 / 0.36 | 11.8 / 5.64 | −40.1 / −39.2 |
| ss | 8.45 / 7.55 | 0.51 / 0.47 | 2.59 / 7.04 | −41.6 / −41.2 |
| ff | 8.10 / 7.09 | 0.55 / 0.57 | 11.7 / 2.64 | −33.5 / −34.0 |

The "before" column matches the CI run's own figures. The LMS rows start from presets, so they change only through the ladder, and `lms_settle_us` is the model's own measure (the first block of the last run within 2% of the curve's k), which moves by whole blocks when a single block strays.

The same driver ran the channel sweep's cold starts (the channels and runs of `bench.model.channel_sweep`, 282 in all) on those three block results rather than on `build/model/sweep_blocks`, which is not in this worktree:

| Logic | Channels after 10 us | Mean at tt / ss / ff (us) | Latest |
|---|---|---|---|
| 79536b0 | 6 | 8.03 / 8.70 / 7.83 | 10.61 us at 8.0, ss |
| with these changes | 1 | 7.46 / 7.95 / 7.13 | 10.13 us at 8.882, ss |

Every channel locked and held lock to the end in both. The channel left over is not near an integer. At ss the search chose a band one too high there and its fine code was 29 LSB fast, the measured band step was 64 LSB against about 75, and acquisition took 281 cycles with one band step. `make channel-sweep` itself, on fresh block runs, was not run.

Two further changes were tried and dropped. Ending the search on whichever of the two measured bands has its fine code nearer mid-scale gave 8 late channels out of 282 on its own, and with the four changes above it gave one late channel but moved `cal_fail` in the Icarus test to cycle 668, because with a short DTC the search's bias put it on the wrong band. That end rule is now in, together with fine trials whose codes are no longer biased (logic-search-offset.md). A four-times integrator step in PFD acquisition after 8 equal signs (only for the sign that continues the run), tried together with the nearer-mid-scale search alone, overshot across band steps and gave 15 late channels, up to 18.7 us.

The channel left over came from the search's release offset, which biased the band bits by up to 3.6% and the fine bits by up to 1.8% towards a fast DCO (logic-search-offset.md). With the fine trials released on the logic edge and the search ending on the band nearer mid-scale, `python3 -m bench.model channel-sweep` on the block results of the clean-clone CI run of 951e287 gives means of 6.89, 6.96 and 6.97 us at tt, ss and ff and a latest lock of 8.79 us (tt), against 7.25, 7.82 and 7.15 us and 9.92 us (ss) with the logic before, 2026-12-21. The model's `lock_time_us` on that run's corners falls from 7.28, 8.06 and 8.07 us to 6.55, 6.98 and 6.85 us.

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

## Worst over channels and seeds

The blocks bench now takes `lms_gain_error_pct` and `lock_time_us` as the worst over 128 runs a corner: the five LMS channels from k preset 40% high and low, and starts from reset at 9.95, 8.001, 9.0, 9.001, 9.97 and 9.999, each with noise seeds 1 to 8 (model-loop.md). The starts from reset are judged by the logic's k at the end of 40 us against the curve's k over the codes the channel uses. Starts at 9.0 and 9.001 calibrate on the same channel, 9.05, and so end with the same k for the same seed, as do 9.97 and 9.999 on 9.95.

Blocks bench on d5ba2d1 with the logic of 3f3edfe, one run a corner (`LAITRO_BLOCKS=dco,dtc,divider,detectors,noise_budget,model signoff sim signoff/laitro.toml blocks --corner CORNER --out build/runs/blocks_CORNER`):

| Corner | `lms_gain_error_pct` (run) | starts from reset over 2% | `lock_time_us` (run) | latest start from reset (us) | `lms_settle_us` | `lms_precal_error_pct` | `model_cpu_s` |
|---|---|---|---|---|---|---|---|
| tt | 2.86 (8.001, seed 2) | 5 of 48 | 9.39 (9.97, seed 4) | 9.39 | 8.38 | −3.34 | 10.2 |
| ss | 2.39 (9.0, seed 6) | 6 of 48 | 9.89 (8.001, seed 1) | 9.89 | 7.02 | 1.10 | 12.0 |
| ff | 3.35 (8.001, seed 1) | 5 of 48 | 60, never reached (8.0625 from k 40% high, every seed) | 10.10 (8.001, seed 8) | 17.4 | −7.71 | 12.6 |

The LMS runs from presets stay within 0.66% at every corner, so every miss of the 2% limit is a start from reset that left the calibration channel with k 2 to 3.4% off and froze it near the integer. These are the misses of the calibration exit that the accuracy test of "Lock time, calibration and jitter budgets" in the architecture is meant to remove. At ff the LMS run at 8.0625 from k 40% high raises a false `cal_fail` and never locks (logic-clipped-gain-cal-fail.md), and one start from reset locks at 10.10 us. The CPU figures were taken with the machine shared and can read up to 4 times high. They cover the spur runs too.
