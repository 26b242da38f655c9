# Channel writes during start-up

Files: rtl/laitro_control.sv, rtl/sequencer.sv, rtl/band_search.sv, rtl/loop_filter.sv; bench `logic` (cases `write_down_start`, `write_up_start`) and `tests/test_rtl_loop.py`.

A channel written during the band search used to be forgotten. The previous channel followed the register every cycle, and a change only counted in acquisition or tracking, so the search finished for the old channel and the loop then tracked the new one from the wrong band. On the logic bench's corner file a write of 8.5 at cycle 100 of a cold start at 9.95 locked falsely at 12.5 us with k 48% off. Two more faults sat behind it. A fine trial at a rail stored a band step of 0 or a few LSB, and acquisition then stepped the band on every cycle, because the jump did not take the integrator back into its window.

## Fix

- The logic keeps the channel in use, the one that the search, acquisition or tracking runs for. Any write that differs from it during the search or acquisition restarts the search at once, and a write equal to it changes nothing. In tracking a write is tracked, re-acquired or searched again by its size, as before.
- A band step measured with a fine trial at a rail (top five bits all 0 or all 1) or below 8 LSB is rejected, and the stored step is kept.
- In acquisition a band step waits until the integrator is back inside its window after the last one. Tracking steps freely. We first applied the rule in tracking too, and in the Icarus loop a preset start on band 12 then ended on band 19 with its fine code at 198, because the last jump, by a stored step twice the true one, left the integrator above the window and no later step was allowed.

## Results

Logic bench (`signoff sim signoff/laitro.toml logic --corner tt`): writes of 8.5 into a cold start at 9.95, and of 9.95 into one at 8.5, at cycles 40 to 340 (0.4 to 3.4 us after reset release) lock 6.6 to 8.8 us after the write, with the edge within 40 ps after lock.

Sweep (`python3 -m bench.logic sweep`, build/logic-sweep): 70 writes over seven channel pairs (integer and near-integer targets among them) at ten instants from 40 to 340 cycles locked within 9.48 us of the write, with no model assertion. Icarus (`tests/test_rtl_loop.py`): writes at cycles 40, 150 and 340 in both directions lock within 1000 cycles of the write with no false lock. So do two writes in a row (8.5 at cycle 100 and 9.3 at 101, lock at cycle 733), a write during the restarted search (8.5 at 100 and 9.7 at 180, lock at 997) and one during acquisition (8.5 at 300 and 9.001 at 330, lock at 1210), and writes of the channel in use leave the start exactly as it was.
