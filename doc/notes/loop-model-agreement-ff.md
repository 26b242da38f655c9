# Model agreement at ff after the change of tracking gains

Bench `loop`, clean-clone run of `.ci/run` on commit 2db92ca (2026-12-20).

The loop bench compares the time that the settling run and the model take to correct 90% of the +150 ps reference
step at cycle 60. With the tracking gains at 1 and 1/64 and the earlier LMS logic, the clean-clone run of 279fc98
gave 12.9%, 2.1% and 5.7% at tt, ss and ff, and a run of the loop bench alone on 9b04b77 gave 10.7% at tt and 5.6%
at ff. The run of 2db92ca is the first with the reset gains of 2 and 2/64 (logic-tracking-gains.md) in the cosim
wrappers, the model and the Icarus loop test. It gave 7.7% at tt and 8.5% at ss, but 21.3% at ff, against the
specification's 20%: the settling run corrected the step in 13.3 cycles and the model in 16.2.

| Corner | Settling run (cycles) | Model (cycles) | Error |
|---|---|---|---|
| tt | 16.8 | 15.5 | 7.7% |
| ss | 25.5 | 23.3 | 8.5% |
| ff | 13.3 | 16.2 | 21.3% |

At the larger gains the step is corrected in fewer cycles, so one cycle of difference is a larger share, and the
bang-bang limit cycle (two fine LSB, about 9 ps a period) moves the 90% crossing by a cycle or so in either run.
The ff model is also the only one where the model is slower than the transistors. Neither cause has been separated
from the other yet; the model's fine-step response and the DCO gain it reads at ff (0.49 MHz per LSB, the top of the
plan's window) are the first things to check, on the settling run that this CI run kept. The row had held at every
corner before, so the CI run ended SIGNOFF FAIL and the row is not in `signoff/pending`.

A first reading of the two records of that run at ff (`settling_errors.csv` of the settling run and
`model_settling/settling.csv` of the model) shows where they part. Before the step the settling run's edge sits
near -30 ps and the model's near 0 ps. After it the settling run closes 13 to 15 ps a cycle, steadily, while the
model alternates between 13.9 and 7.4 ps a cycle. Two fine LSB at 0.49 MHz per LSB move the edge by about 9.8 ps a
period, so the model, which carries the DCO's measured fine-step response, looks closer to that figure than the
settling run, whose DCO is a d_osc that takes each fine step at once. This was read from the records only, and
no run has tested it.

