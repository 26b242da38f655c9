# Logic bench

The logic bench (`python3 -m bench.logic`, bench `logic`) closes the real `laitro_control` around the loop model and checks how the logic behaves in each case that the design review raised. It has no corners: every case runs on `tests/cases/logic_corner_tt.txt`, a corner file that `make logic-corner` writes from the tt block benches of a blocks run and that is committed with the name of its generator and run. Refresh it with that target rather than by hand. The bench also runs the logic's Icarus reset test (`bench/logic_reset.py`) and fails when that script is missing.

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

The run of `signoff sim build/work/model.toml logic` at the end of this work, on the logic as it then stood in `rtl/` and the committed corner file, gave the verdicts below. The logic was still being changed, so these are a snapshot. In `integer_drift` lock fell at cycle 6,636, during the drift, and in `drift_ramp` at cycle 1,023,729, on the way back from the high end.

| Case | Verdict | Reasons |
|---|---|---|
| `short_dtc` | pass |  |
| `reference_step` | pass |  |
| `band_sweep` | miss | band_sweep_0p60: lock_time_us = 10.295, expected 0 to 10 |
| `fine_short` | miss | fine_short: lock_time_us = 11.885, expected 0 to 10; fine_short: locked_cycles = 0, expected at least 100 |
| `k_high` | pass |  |
| `k_low` | pass |  |
| `integer_drift` | miss | integer_drift: lock_losses = 1, expected 0 |
| `channel_down` | pass |  |
| `write_10` | pass |  |
| `write_9p0039` | pass |  |
| `start_9p001` | pass |  |
| `band_step_low` | pass |  |
| `band_step_high` | pass |  |
| `drift_ramp` | miss | drift_ramp: lock_losses = 1, expected 0 |
| `register_clamp` | miss | register_clamp: register_flag = -1, expected 1; register_clamp: output_ratio = 11.4979, expected 10.0 within 0.01 |

The bench printed `failures = 5`, `short_dtc_cal_fail = 1`, `reset_unknown_outputs = 0` and `logic_cpu_s = 22.7`.

`register_clamp` can't pass in this bench yet: the model drives `laitro_control` directly, past the register block that clamps and flags the channel word, so `register_flag` is −1 and the unclamped 12.0 reaches the modulator. The case stays in as a listed miss until the model's logic block drives the channel through the registers.
