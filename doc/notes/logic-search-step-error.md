rtl/band_search.sv; testbench tests/rtl/loop_tb.sv (tests/test_rtl_loop.py)

# Band step measured by the search

The Icarus loop testbench has a linear DCO whose band step is exactly 24 fine LSB (10.815 MHz at 0.45 MHz a
code). The search resolves the top five fine bits on the home band and on its neighbour, so each fine code is
known to within one 8-LSB quantum and the step to within 8 LSB. `test_band_search_measures_the_step` therefore
asks for 16 to 32 LSB, which a halved or a doubled step misses. It used to accept 12 to 44, which a halved
step passes.

On the logic of 3f3edfe the search reports these steps from reset (`vvp -n loop_tb.vvp +channel=N +cycles=600`):

| N.frac | 8.1 | 8.5 | 9.0 | 9.3 | 9.5 | 9.7 | 9.9 | 9.95 |
|---|---|---|---|---|---|---|---|---|
| band step (LSB) | 32 | 56 | 8 | 24 | 16 | 48 | 32 | 40 |

Only 9.3 is within the quantum, and 8.5 and 9.0 are off by more than twice the true step, so the error is not
the quantization alone. The cause has not been traced. Each fine trial reads the arbiter after 16 cycles, where an
8-LSB error is 0.58 ns of edge at 1 GHz, so a trial that starts a fraction of a DCO period off, or a decision taken
near the threshold, moves a code by a whole quantum, and the two codes need not err the same way. The test stands
as a listed miss until the search's step is right on this testbench. The band step learnt in tracking replaces a
wrong step after the first band step there, but acquisition uses the search's figure.
