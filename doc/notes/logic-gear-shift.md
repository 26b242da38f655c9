# Leaving the acquisition gear

Files: rtl/lock_detect.sv, rtl/sequencer.sv; testbench tests/rtl/loop_tb.sv (`make logic-loop`, cases `band_up_step16`, `band_down_step32`).

After a hand-over or a band step the filter runs its acquisition gear (β = 15 LSB, α = 1/2 LSB) until the loop is steady, then drops to the tracking gear (β = 1 LSB when this was written, 2 LSB now). At first the gear ended on the same steady rule as lock, and in the testbench a band step with a stored step 8 LSB off lost lock by a run of 64 equal signs soon after the gear change. The large β had held the phase with about three early signs for each late one while the integrator sat 4 LSB from the right code, and β = 1 can't do that.

In the acquisition gear a steady window now also needs 28 to 36 early signs out of 64, which only comes once the integrator is within about 1 LSB. In `make logic-loop` the band-step cases then keep lock, with the phase within 190 ps through the band step. Lock is also only decided in a window that starts after the gear change, since a window that began in the acquisition gear says nothing about the tracking gear. The rule does not apply in the tracking gear, where a slow frequency drift needs an uneven duty and β = 1 hides no more than 1 LSB.

Two slips were found on the way. The steady flag of the window before a band step ended the new gear window on its first edge, so the sequencer now ignores it for two edges. And a larger integrator step on long runs of equal signs, meant to speed up the gear, applied to the first sign after the run and drove the integrator the wrong way, so it was removed.
