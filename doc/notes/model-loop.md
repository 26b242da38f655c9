# Loop model

The loop model is a real-number SystemVerilog model of the DCO, divider, DTC and detectors wrapped around the real `laitro_control`. It runs in Verilator (`make model` builds `build/model/Vlaitro_model`). Physical time is kept in real picoseconds and moves from one event to the next, so a run of 4000 reference cycles takes well under a second.

## How a reference period is modelled

The events follow the timing of the loop in lock, and the model keeps their order even when the edges drift apart during acquisition.

| Event | Time | What the model does |
|---|---|---|
| reference edge n | n·Tref, plus the reference step from its cycle on | bbpd samples the dtc_out latch, and the PFD sees its ref edge |
| bbpd decision | +0.3 ns | `early` changes at the logic's input |
| logic edge | +Tref/2 | edge error of cycle n recorded, `clk` rises, dtc_out latch cleared |
| controls settle | 1.5 ns after any output change | band, fine, dtc_code, modulus, divider_reset and dco_enable reach the blocks |
| divider edge D(n+1) | D(n) + (8 + modulus)·Tdco | the modulus register takes the next modulus, the DTC ramp starts with the code present |
| DTC trip | D(n+1) + delay(code) | dtc_out latch set, PFD sees its fb edge |

Tdco comes from the band table, linear in the fine code between its values at fine 0 and 255. When a new fine code settles in the middle of a divider period, the rest of that period runs at the new Tdco, as the ring would. The DTC delay is read from its code-to-delay curve, which falls with the code (t0 − code·LSB). The PFD is the usual tri-state machine, and `first` records which edge came first in the latest PFD cycle.

The edge error of cycle n is the time of the first DTC trip between the logic edges around reference edge n, minus that reference edge. It is positive when dtc_out lags, and a missing trip is written as `nan`. A positive reference step makes the reference edges later, so it shows as a negative jump in the edge error.

The logic is released from reset after two reference cycles. The first divider edge after the sequencer lets the divider go is placed so that its trip lands `phase_error_ps` after a reference edge, because the loop bench also starts from preset codes with a phase error. That reference edge is cycle 0 of the run. A later release restarts the divider on the next DCO edge with the DCO phase left as it was.

## Parameter files

The model reads two plain text files, `+corner=FILE` and `+run=FILE`, and writes the edge errors to `+csv=FILE` (default `edge_error.csv`). Both files use the same format: one key and its values a line, separated by spaces, with `#` starting a comment. Every key must be given exactly once over the two files, so the split between them is a convention. Any unknown key, bad number, value out of range, repeated or missing entry stops the model with a message naming the file and line.

| Key | Values | Usually in |
|---|---|---|
| `reference_period_ps` | reference period | corner |
| `band` | band index (0 to 31), frequency at fine 0 and at fine 255 in MHz | corner, 32 lines |
| `dtc` | code (0 to 255), delay from start to out in ps | corner, 256 lines |
| `channel` | N.frac as a decimal number, rounded to the 4.16 word | run |
| `preset_band`, `preset_fine`, `preset_k` | presets of the logic | run |
| `phase_error_ps` | edge error at cycle 0 | run |
| `step_ps`, `step_cycle` | reference phase step and the cycle it starts | run |
| `cycles` | run length in reference cycles | run |

The DCO gain is not a key of its own. It follows from each band's two frequencies, and `kdco_mhz` is printed for the preset band.

The default files in `tests/cases` are first-cut estimates, not fits. `model_corner_first_cut.txt` has 32 bands from 0.70 to 1.15 GHz at 0.45 MHz per fine LSB and a DTC of 7 ps LSB whose delay at code 255 is 0.3 ns. With these three numbers fixed, the band step is 10.8 MHz and adjacent bands overlap by about 90% rather than 40%. The run files hold the loop bench sequence (`model_run_loop.txt`: N.frac = 9.95, +100 ps start, +150 ps step at cycle 60, 220 cycles) and the LMS runs at N.frac = 9.3, 9.5 and 9.7 (4000 cycles from a k 9% low). The loop bench is meant to write a corner file for each corner from the block benches.

## Checks

Every check that fails ends the run with a message, the figures so far and a non-zero exit.

The residue check guards against the pipeline mistake of the design review (R8). The model keeps its own account of the lead of each divider edge from the moduli that the divider actually took, lead(n+1) = lead(n) + N.frac − (8 + modulus). The true residue is this lead plus an unknown constant, so with code = k·(1 − r)/N.frac every ramp's code must lie on a falling straight line in the lead. The line is fitted to the previous ramps with a forgetting factor of 7/8, which follows the LMS gain, and each new code must fall within 3 codes plus 2% of the slope of it. A code held at 255 is not fitted. The check starts again after a divider edge that does not take exactly one settled logic update, as happens in a cycle slip. The same account also asserts that the lead never spreads over more than one DCO cycle, as no first-order accumulator can.

The delay check (R2) compares each ramp with the one before: when the code moved by 4 or more, the delay must have moved the other way.

To see the residue check work, we fed `dtc_calibration` with the residue of the same update as the modulus in a patched copy of `laitro_control`. All four default runs then stopped at cycle 9, the first ramp checked, while the unpatched logic passes every check.

The model is built with Verilator's default optimization. A build with `-O2` moved the modulus one logic edge against the code, and the residue check stopped every run at cycle 9. The same sources built with `-O3`, or with a few extra signal displays, ran clean, so we suspect the simulator rather than the logic, but the cause is not known.

## Figures

Each run prints `name = value` lines.

| Figure | Meaning |
|---|---|
| `locked_cycles` | cycles counted back from the end whose edge error is within ±100 ps |
| `step_correction_cycles` | cycles from the reference step until 90% of it is corrected, against the mean error of the 16 cycles before (−1 if the step is not seen with its sign or never corrected) |
| `first_lock_cycle` | first cycle with `lock` high, −1 if never |
| `lms_precal_error_pct` | preset k against Tref/LSB of the DTC curve's end-point fit |
| `lms_k_end`, `lms_gain_error_pct` | k of the logic over the last quarter of the run, found as the slope of the codes against the lead, and its error against the same reference |
| `lms_settle_cycles`, `lms_settle_us` | end of the first 64-ramp block after which no block's k is off by more than 2% |
| `residue_assertions`, `residue_failures`, `delay_assertions`, `delay_failures`, `sequence_failures`, `residue_resyncs` | check counts |

`Vlaitro_model +measure=FILE +run=FILE` measures `locked_cycles` and `step_correction_cycles` on any edge-error file in the model's CSV form (cycle and error in ps as the first two columns), with the step taken from the run file. That way a transistor run can be judged exactly as the model is.

## What the model leaves out

The model has no noise, no DCO settling after a band step, and no metastability or dead zone in the bbpd. The logic outputs reach the blocks a fixed 1.5 ns after they change, and the retiming flop's fixed delay is folded into the DTC curve's t0. A curve with INL makes LMS converge to the curve's slope over the codes in use, which can differ from the end-point fit by a few percent.
