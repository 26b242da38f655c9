# PFD pairing after a preset start

Files: rtl/lock_detect.sv; testbench tests/rtl/loop_tb.sv (`make logic-loop`, case `preset`).

While the divider is held, every reference edge sets the PFD's `up`, and nothing clears it. When the loop then starts from presets with its first divided edge ahead of the reference, that edge clears the stale `up`, and from then on the PFD pairs each divided edge with the reference edge after it. `up` is then still high at every logic edge, and `first` reads the reference as first, while the bang-bang detector sees a locked loop. Our first slip rule (a PFD output still high at the logic edge) took that for a slip at once, and sent the sequencer to acquisition. There the PFD, still paired one cycle off, pushed the DCO the wrong way until the phase had slipped a full reference cycle.

The testbench showed it with preset starts a few hundred picoseconds early. The slip rule now asks for the arbiter, or a pending PFD output, to contradict `early` for 16 cycles in a row, and it only counts after lock and only if the PFD was quiet through the 64-cycle lock window. A PFD paired one cycle off is never quiet, so its slips are ignored, and a run of 64 equal signs still drops lock. A loop that comes out of acquisition is always paired right, because acquisition settles where the arbiter changes its mind.

The loop bench starts 100 ps late and is paired right. A run that starts early keeps working, but it can only lose lock by the run rule.

The slip rule described here is gone. Lock now rests on a count of cycles with a PFD output still high at the logic edge (logic-false-lock.md), and a start whose PFD is paired one edge off is handled as logic-pending-window.md describes.
