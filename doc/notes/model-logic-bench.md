# Logic bench

The logic bench (`python3 -m bench.logic`, bench `logic`) closes the real logic top, `laitro_logic`, around the loop model and checks how the logic behaves in each case that the design review raised. It has no corners: every case runs on `tests/cases/logic_corner_tt.txt`, a corner file that `make logic-corner` writes from the tt block benches of a blocks run and that is committed with the name of its generator and run. Refresh it with that target rather than by hand. The bench also runs the logic's Icarus reset test (`bench/logic_reset.py`) and fails when that script is missing.

It prints each case's verdict with the reasons for a miss, then:

| Figure | Meaning |
|---|---|
| `failures` | cases that missed their rule |
| `short_dtc_cal_fail` | `cal_fail` at the end of the short-DTC case |
| `reset_unknown_outputs` | from the reset test |
| `logic_cpu_s` | CPU of the bench and its runs |

## Cases

Each case is a run file `tests/cases/logic_NAME.txt` in the model's format. Where a key says `auto` the bench fills it in from the corner: the channel of a sweep step, and the preset band and fine code for the channel, with k from the DTC curve's fit over the codes the channel uses (`k_error` scales that k). A start from reset (`presets 0`) gives the preset inputs the register block's reset values. "Held" below means `lock` high at the end with at least 100 cycles in the ±100 ps window before it, so a lock flag over a slipping loop does not pass.

| Case | Finding | Run | Pass rule |
|---|---|---|---|
| `short_dtc` | spec, C9 | DTC at 0.4 of its range, from presets at 9.95, 3,000 cycles | `cal_fail` set and no lock declared |
| `reference_step` | R1 | +150 ps reference step at cycle 1,500 | lock before the step, never lost, held |
| `band_sweep` | R4 | from reset, the target swept over one band near 0.95 GHz in 0.05-band steps, 21 runs | each run locks within 10 us and holds |
| `fine_short` | R5 | from reset, every fine range cut to 1.5 band steps, the target 0.9 step above a band's middle | locks within 10 us and holds |
| `k_high`, `k_low` | R6, C9 | k preset 40% high and low | locks within 10 us, k within 2% at the first lock and at the end, holds |
| `integer_drift` | R9 | N.frac = 10.0, the DCO drifting 50 fine LSB from cycle 3,000 to 8,500 | no `cal_fail`, DTC code moves by at most 1 from cycle 3,000, holds |
| `channel_down` | C8 | 9.95 written down to 9.5 after lock | lock drops, then is back within 10 us and holds |
| `write_10`, `write_9p0039` | P3 | 10.0 and 9.0039 written after lock | lock back (or never lost) within 10 us, holds |
| `start_9p001` | C11 | from reset at 9.001 | locks within 10 us, k within 2% at the end, holds |
| `band_step_low`, `band_step_high` | P5 | tracking near 0.8 and 1.0 GHz while the DCO drifts 100 fine LSB | a band step after lock, no edge error beyond one DCO period, holds |
| `drift_ramp` | S4 | from reset, the DCO drifted from nominal to the corner's low end, its high end and back over 12 ms | lock before the drift, never lost, no edge error beyond one DCO period, holds |
| `register_clamp` | registers | 12.0 written after lock | flagged, and the loop runs at 10.0 |

The drift rates are held well below what the tracking integrator can follow (1/64 LSB a cycle): about 5% of it in `drift_ramp` and 40% in the others, so a miss in a drift case is not just a ramp the filter can't follow by design. `drift_ramp` starts from reset because only the band search measures the band steps that the filter's compensating jump uses. From presets the jump is the register's reset value, which need not fit the corner's band steps.

## Results

The committed corner file was first written from a run with no block results, so the bench ran on the first-cut estimates. The version written from the tt blocks of commit b78f76e had the DCO's own band table (band steps of 32 to 71 fine LSB), its fine-step response, a drift range of −10.3 to +10.4% and a detector offset of −1.8 ps, but no noise budget in its run, so it carried the model's fixed noise figures (0.15 ps of DCO flicker against the budget's 0.41 ps). `make logic-corner` now runs the noise budget with the block benches, and its writer fails on any block result that is missing.

The present file was written by `make logic-corner` on commit 68889d5, and the same writer on the tt run of the blocks bench of model-lock-time.md (commit d5ba2d1) wrote the same figures. Its bands, DTC curve, latency, offset and drift are those of the file before, and its noise figures are the budget's: DCO white and flicker period jitter 0.33 and 0.42 ps, reference 0.50 ps, DTC 0.71 ps and detector 0.035 ps. On it `python3 -m bench.logic` with the model of d5ba2d1 passes every case but `fine_short`, which never declares lock (164 cycles in the window at the end), and `k_high` passes with k 0.03% off at the first lock (2.51% on the file before).

`python3 -m bench.logic MODEL` on 2026-12-21 (22 s of CPU), where MODEL was built from commit 91081f7 as `make model`
builds it, with the tracking gains of logic-tracking-gains.md, the band-step window and gain doubling for large band
steps (logic-control.md), and the band search, filter window and LMS ladder of model-lock-time.md:

| Case | Verdict | Figures |
|---|---|---|
| `short_dtc` | pass | `cal_fail` set, no lock |
| `reference_step` | pass | lock at 3.6 us, no loss |
| `band_sweep` | pass | all 21 targets lock within 6.4 to 8.3 us |
| `fine_short` | pass | lock at 8.2 us, 1006 cycles in the window at the end |
| `k_high` | pass | k 1.62% off at the first lock, −0.30% at the end |
| `k_low` | pass | k −0.73% off at the first lock, −0.62% at the end |
| `integer_drift` | pass | no loss, code span 1 |
| `channel_down` | pass | lock back 5.1 us after the write |
| `write_10` | pass | lock back 2.0 us after the write |
| `write_9p0039` | pass | lock back 5.0 us after the write |
| `start_9p001` | pass | lock at 8.7 us, k 1.02% high at the end |
| `band_step_low` | pass | two band steps after lock, worst edge error 172 ps |
| `band_step_high` | pass | two band steps after lock, worst edge error 130 ps |
| `drift_ramp` | pass | no loss, 16 band steps after lock, worst edge error 195 ps |
| `register_clamp` | pass | flagged, output ratio 10.000 |

The bench printed `failures = 0`, `short_dtc_cal_fail = 1` and `reset_unknown_outputs = 0`. On the same corner file the logic before the tracking gains of logic-tracking-gains.md missed four cases:

| Case | Figures before | Cause |
|---|---|---|
| `integer_drift` | 11 losses of lock | runs of 64 equal signs under the DCO's flicker (logic-tracking-gains.md) |
| `drift_ramp` | 104 losses of lock | the same, about one every 11,000 cycles, mostly away from band steps |
| `start_9p001` | k 2.14% high | the LMS ladder left the calibration channel at a turn of k that the noisier loop had pushed 2% out, and k stays frozen at 9.001 |
| `fine_short` | no lock, 35 cycles in the window | the cause below |

The larger tracking gains closed the first three. `start_9p001` is now within the rule but still the case closest to it, since k is frozen wherever the ladder happens to leave the calibration channel. With the old gains the ladder left gear 1 at cycle 582 and then took one rung a block, settling at cycle 630 with k at 1472 on the calibration channel 9.05, where LMS from reset ends within 0.1% of the k in use (1441). With β = 2 it settled at cycle 662 with k at 1464. Below the 1/2-code gear a block's direction is close to a coin toss, so a reversal comes about every other block whether or not k is near its value, and the frozen k keeps the offset of the 1/2-code gear's swing. Tracking gains of β = 1 and α = 4/64, which also passed `integer_drift`, `drift_ramp` and `fine_short`, left `start_9p001` at 2.14%, so the pass at β = 2 rests on this one noise sequence. The 1/2-code gear now needs two reversals of its own after the 1-code gear (model-lock-time.md), and in the run above `start_9p001` ends 1.02% high.

## `fine_short`

With every fine range cut to 1.5 band steps a band step is about 170 fine LSB and a fine LSB moves the frequency by only 0.12 MHz, against 0.39 MHz in the uncut table. Two things failed. The band search's step was held at 80 LSB, a cap that protected the middle-two-thirds window, so every band step during acquisition landed the frequency far from where it had been. And once the loop tracked, β = 2 LSB was worth only 0.24 MHz against the DCO's 0.41 MHz rms of flicker, so the loop made runs of equal signs long enough to miss the lock rules. The filter now widens its window for a band step above 80 LSB, the search keeps steps up to 224 LSB, and a band step above 96 LSB doubles both gears' gains. Each attempt below was the model built from this tree with the change, on the committed corner file, 2026-12-20:

| Change | `fine_short` |
|---|---|
| tracking gains β = 2, α = 2/64 alone | no lock, 191 cycles in the window at the end |
| tracking gains β = 2, α = 3/64 | lock at 12.4 us, one loss |
| wider window and step cap of 224, gains 2 and 2/64 | no lock, 174 cycles; lock at 11.6 us with the corner's flicker set to zero |
| the same with tracking gains 4 and 4/64 | lock at 13.7 us, the acquisition taking 430 cycles |
| wider window, step cap of 224 and gains doubled in both gears above 96 LSB (kept) | lock at 8.3 us, no loss |

Apart from `fine_short` the kept change left every case of the bench with the same figures, because the tt table has no band step above 71 LSB.
