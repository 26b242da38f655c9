# Ending the acquisition-gear window on a phase condition (attempt not kept)

Files: rtl/sequencer.sv, rtl/loop_filter.sv; `python3 -m bench.logic sweep` on a scratch build.

The plan ends the acquisition-gear window after the hand-over, after a band step in tracking and after the move from the calibration channel on a phase condition (two sign changes within 8 cycles with the integrator inside its band-step window) rather than on the 64-cycle steady rule. We tried exactly that as an additional way out of the window. The sweep's cold starts then had 46 of 224 over 10 us (worst 12.9 us, against 2 and 10.17 us with the steady rule), and a −6% DCO step relocked only after 12.1 us. The acquisition gear meets the condition while its integrator is still several LSB off, and the tracking gear then loses the phase, which is the failure of logic-gear-shift.md. The window still ends on the steady rule.

We also tried making the move from the calibration channel inside tracking (the acquisition-gear window of a band step instead of a return to acquisition), without a feed-forward. The cold starts were unchanged within a few cycles (worst 10.1 us), so it was not kept. With the integrator moved ahead by the channel change at the nominal fine gain, the same window is now used (logic-control.md). That window still ends on the steady rule.

Ending only the move's window on that condition, at least 16 cycles in, brought the near-integer cold starts of the sweep from 8.37 to 8.02 us on average but not their worst (9.91 against 9.93 us). It was not kept, because with lock that soon after the move the model's k at the first lock reads a block that spans both channels (runs/attempts/near_integer_calibration.md).
