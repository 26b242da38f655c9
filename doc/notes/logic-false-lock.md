# Lock held on a slipping loop

Files: rtl/lock_detect.sv, rtl/laitro_control.sv, rtl/sequencer.sv; bench `logic` (cases `preset_bands_low`, `preset_bands_high`, `dco_step_down`, `dco_step_up`), the model's false-lock assertion and `tests/test_rtl_loop.py`.

Before this change the logic declared lock on, and kept it through, a loop that slipped cycles. On the logic bench's corner file a preset start two bands low locked at cycle 439 with the edge wrapping through ±5 ns and k 44% off, and a DCO step of −4% after lock kept lock high for the rest of the run while the edge error went round the whole period every 25 cycles. In the Icarus loop, preset bands 12, 16 and 18 locked with errors of ±4.9 ns.

## Cause

A loop that slips has a rotating phase, so the detector's signs come out about even and the integrator hardly moves. The lock window (integrator within ±4 LSB, no run over 12 signs) passes such a loop. The only slip rule compared the arbiter with the detector and acted only after a first lock with a quiet PFD, and a loop that never locked was never re-acquired.

## Fix

The PFD now supplies a frequency check. A PFD output that is still high at the logic edge means the edges are more than half a period apart, which never happens in lock and happens in about half the cycles of a slipping loop. We do not compare the arbiter with the detector, because the detector's lock point sits 15 to 20 ps from the arbiter's and a true lock would fail that test.

| Rule | Count of cycles with a PFD output still high |
|---|---|
| lock window restarts | a fifth one in the window |
| lock lost (after lock) | 16 in the present and the last 64-cycle window |
| re-acquisition (before lock) | 16 or more in two free-running windows in a row |

A loop that has tracked for 920 cycles (twice the tracking budget) without lock is re-acquired as a backstop, and an integrator at a rail with no band left to step restarts the search. LMS keeps its block and gear through both. The arbiter and PFD outputs are registered once in `laitro_control` before any of this sees them.

The model now fails when lock stays high for 64 cycles with every edge error outside ±100 ps. The first version of the loss rule counted within one free-running window only, and the −4% step then kept lock for 66 cycles after the step, so the assertion fired. Adding the last window's count drops lock within about 40 cycles.

## Results

Logic bench (`signoff sim signoff/laitro.toml logic --corner tt`, run folder build/signoff/laitro.sim.logic/spec):

| Case | Result |
|---|---|
| preset two bands low, two bands high | one re-acquisition each, lock at 7.85 and 6.86 us, edge within 35 ps after lock |
| DCO step −4%, +4% at cycle 1500 | lock lost and back 4.75 and 4.41 us after the step |
| k preset ±40%, 8 seeds each | no re-acquisition, lock at 3.1 to 6.2 us |
| reference step, band steps, drift ramp | no lock loss |

The sweep (`python3 -m bench.logic sweep`, build/logic-sweep) ran preset bands ±1 to ±3 at three channels and DCO steps of ±2, ±4 and ±6% at three channels with no miss and no model assertion; the longest relock after a step was 5.36 us.
