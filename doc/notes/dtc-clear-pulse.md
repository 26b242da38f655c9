# DTC: clear pulse too short at ff

At ff (1.89 V, -40 C) the output latch never cleared, so out stayed high from power-up and the bench found no rising out edge, although trip and clear were both fine. The clear pulse (wipe) came from one dlygate4sd1_1 and was only about 70 ps wide at that corner. It pulled held low, but the nor2_1 that drives held_b had to lift the gate of the inv_4 output driver through its two series pfets, and held_b reached only 0.4 V before wipe ended, so the latch fell back into the set state. At tt and ss the pulse is longer and the race was won, and the short loop deck at ff passed only because its finer time step happened to tip the race the other way.

The clear delay is now two dlygate4sd1_1 in series and the held_b gate is a nor2_2. The pulse is about 0.18 ns at ff, 0.22 ns at tt and 0.32 ns at ss, and held_b now crosses mid-supply about 50 ps before the pulse ends at ff. The pulse still ends about 0.45 ns after the clear edge at ss, so a trip 0.5 ns after the clear edge sets out at every corner. A trip only 0.3 ns after the clear edge can arrive before the latch has cleared at ss, in which case out simply stays high.

The output latch is now a NAND pair (out = nand(sensed_b, held), held = nand(out, wipe_b)), so out rises one gate after the sense, and the same two dlygate4sd1_1 make the active-low wipe_b. The pulse widths above were measured on the first cut. The new latch has not been timed against a trip that comes inside the clear pulse.
