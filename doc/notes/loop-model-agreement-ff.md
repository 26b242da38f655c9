# Model agreement on the reference step

Bench `loop`. The settling run and the model both take the +150 ps reference step at cycle 60, and
`model_step_error_pct` compares the time each takes to correct 90% of it.

## What failed

The clean-clone run of `.ci/run` on commit 2db92ca (2026-12-20) was the first with the reset tracking gains of 2
and 2/64 (logic-tracking-gains.md). It read 7.7% at tt and 8.5% at ss, but 21.3% at ff against the
specification's 20%: the settling run crossed 90% after 13.3 cycles and the model after 16.2.

| Corner | Settling run (cycles) | Model (cycles) | Error |
|---|---|---|---|
| tt | 16.8 | 15.5 | 7.7% |
| ss | 25.5 | 23.3 | 8.5% |
| ff | 13.3 | 16.2 | 21.3% |

A first reading of the records blamed the model's DCO fine-step response. That was wrong: the model's settling
replay drops the fine-step lines from its corner file, so its DCO steps at once, like the settling run's d_osc.
Both runs also had the same DCO period at the same code (1005.93 ps at band 12, fine 123, read from the divided
edges of the settling run at ff) and recovered at the same rate, about 9.4 ps a cycle from cycle 60 to 76.

## Cause

The difference was where each run sat in its bang-bang limit cycle when the step came, plus the LMS start-up gear.

At ff the settling run's fine code was on its slow side at cycle 59, so its first stepped edge was 142 ps below its
baseline. The model's was on its fast side, 166 ps below. At 9.4 ps a cycle that is 2.5 cycles, most of the
difference. Which side each run is on is close to chance. The settling deck of that run at ff, rerun unchanged on
this machine outside CI (2026-12-21), gave a first trip 0.4 ps away from the CI run's and then 17.05 cycles to
90% in place of 13.35.

The model shows the spread. Its settling replay on that run's ff corner file, with the step moved to each of
cycles 54 to 67, took from 13.6 to 19.8 cycles (mean 16.3, standard deviation 1.7). The spread at tt and ss was
the same size.

Part of it is LMS. The loop bench starts from presets, so at cycle 60 LMS is still in its 1/2-code start-up gear.
Every decision in the slew has the same sign, so sign-sign LMS moves k half a code a cycle, up or down according
to which half of the residue the slew spans. That changes the slew itself. With LMS off, the same sweep of step
cycles had a standard deviation of 0.9, 1.35 and 1.1 cycles at tt, ss and ff. A settled loop is in the 1/64-code
gear, where a slew moves k by a fraction of a code.

## Fix

Both runs keep k at the preset (LMS off in the settling run's cosim wrapper and in the model's settling replay), and
the bench compares the time to correct 90% of the step at the slew each run shows while it corrects it. The slew is
the share of the step corrected per cycle, fitted by least squares from 20% to 80% of the step corrected, and the
time is 0.9 over it. The crossing times are still printed (`loop_settling_step_cycles`, `loop_model_step_cycles`)
next to the slew times (`loop_settling_slew_cycles`, `loop_model_slew_cycles`).

With LMS off, the slew time over the step-cycle sweep had a standard deviation of 0.65, 0.21 and 0.60 cycles at tt,
ss and ff (mean 17.2, 22.8 and 14.9), against 1 to 1.35 for the crossing time.

The settling decks of the 2db92ca run, rerun on this machine with only the wrapper's LMS enable changed
(2026-12-21), against the model's replay with LMS off on the same corner files:

| Corner | Settling, slew (cycles) | Model, slew (cycles) | Error | Settling, crossing | Model, crossing | Error |
|---|---|---|---|---|---|---|
| tt | 16.21 | 16.28 | 0.4% | 19.94 | 19.00 | 4.7% |
| ss | 21.90 | 23.00 | 5.0% | 23.47 | 22.43 | 4.4% |
| ff | 15.73 | 15.52 | 1.4% | 15.34 | 13.68 | 10.8% |

Those runs kept 129, 127 and 132 locked cycles of 200.

In the clean-clone CI run of commit 951e287, which also has the changed DTC and logic, the slew times were 16.77,
21.02 and 15.68 cycles in the settling runs against 16.75, 22.41 and 15.05 in the model, so `model_step_error_pct`
read 0.11%, 6.58% and 4.03% at tt, ss and ff. The crossing times were 19.54, 23.51 and 15.43 against 18.17, 23.39
and 15.87 cycles.
