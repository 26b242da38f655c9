# Calibration accuracy on integer and near-integer channels

Files: rtl/dtc_calibration.sv, rtl/laitro_control.sv; `python3 -m bench.logic right-way` (build/logic-right-way) and `python3 -m bench.logic sweep` (build/logic-sweep), both on the logic bench's tt corner file.

On a channel within 0.05 of an integer, LMS calibrates on a channel 0.05 from the integer, the loop moves to the written channel once LMS counts as settled, and near an integer LMS then freezes. Whatever error k has at the move therefore stays. The specification allows 2%, and the plan aims at 0.5%.

## Information per update

A sign-sign update points k the right way with a probability of 0.5 + a·e, where e is the gain error in percent. Over n updates the share of right-way updates has a standard deviation of 0.5/√n, so n updates resolve the gain to 1/(2a√n) percent, and 0.5% needs n = 1/a² updates. `python3 -m bench.logic right-way` measures a on the model with LMS off, k preset 1 to 4% off either way, four seeds and the tracking gains at their reset values:

| Channel | a, every update | a, r more than 1/4 from 1/2 | a, r nearer 1/2 | Resolution, every update | Updates for 0.5% |
|---|---|---|---|---|---|
| 9.95 | 0.0230 | 0.0544 | −0.0071 | 21.7%/√n | 1892 |
| 9.3 | 0.0825 | 0.1095 | 0.0556 | 6.1%/√n | 147 |
| 9.05 (a calibration channel) | 0.0258 | 0.0573 | −0.0058 | 19.4%/√n | 1506 |

These are tt figures. No ss or ff corner file for the logic bench was written, so the rate at the other corners has not been measured. On the calibration channels, whose residue moves by only 0.05 a cycle, 0.5% needs about 15 us of updates and the 2% row about 1 us at one sigma, so the plan's 4 us dwell gives about 1% at one sigma. A residue that sweeps quickly (9.3) has a rate 3.2 times higher. A calibration channel like that lies more than 1/16 from the written one, though, and the move would then need a second band search, which the start-up can't afford while the search takes 2.6 us.

The split by the residue shows where the information is. On a slowly ramping residue the updates with r within 1/4 of 1/2 point the right way no more often than by chance, and the other half carry a rate of 0.057. Moving k only on those halves the updates but gives 0.5 × 0.0573² against 0.0258² of information a cycle, 2.5 times as much.

## Where the logic stands

LMS now needs two reversals on each rung down to 1/8 code and runs the tracking gear at half its proportional step while it learns (logic-k-high-first-lock.md). On the calibration channel, below the 1/2-code gear, only residues more than 1/4 from 1/2 move k, while the blocks of the reversal test still count every cycle, so the ladder keeps its pace. We also tried that rule on every channel. The near-integer starts were then as good, but lock came later on the fractional ones, and the noiseless Icarus loop at 9.5, whose residue is only 0 and 1/2, locked at cycle 1090 against 1000, so the rule is kept to the calibration channel. Counting blocks in updates rather than cycles put the latest cold start at 13 us.

The sweep's cold starts (`python3 -m bench.logic sweep`, build/logic-sweep), eight seeds each, on the logic with the move from the calibration channel in tracking (logic-control.md):

| Channels | Runs | Residual at 30 us, worst | Over 2% | Over 1% | Lock, worst and mean |
|---|---|---|---|---|---|
| 8.0, 8.001, 8.03, 8.97, 8.999, 9.0, 9.001, 9.03, 9.97, 9.99, 9.999, 10.0 | 96 | 2.78% (8.999, seed 1) | 2 of 72 | 16 of 72 | 9.93 us (8.001, seed 4), 8.37 us |
| 14 fractional channels | 128 | 1.13% | 0 | 1 | 8.88 us, 7.58 us |

The residual columns leave out the 24 starts on exact integers, where LMS is frozen and the model measures no residual. Before the move was made in tracking, the near-integer starts locked at 10.19 us at the latest and 8.75 us on average, with six of them over 10 us. The move changes nothing before LMS has settled, so the residuals are the same. Before the residue rule the near-integer starts had 10 of 72 over 2% (worst 2.58%) and 32 over 1%.

So the near-integer starts still miss the 2% residual in 2 of 72 runs, and they now lock within the specification's 10 us with 0.07 us to spare. An accuracy test before the move costs dwell time that the lock time can't give while the search takes 2.63 us. Three such tests were tried and not kept, and three shorter searches did not hold the sweep's figures either (runs/attempts/near_integer_calibration.md).
