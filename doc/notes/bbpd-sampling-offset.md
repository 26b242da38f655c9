# BBPD sampling instant and late decisions

## Cause

The first StrongARM made d and its complement straight from the pin (a pass gate for the true side, an inverter for the other) and took clk onto the tail. It kept integrating its input for about 25 ps after the clk edge, so d edges up to 20 ps late still read as early. We moved the threshold to within a few picoseconds with a delay inverter on d, but near the threshold the decision then stalled. Once d had finished its edge, one input device was fully off, so the side that had started to win lost its pull-down. At tt a d edge 0.5 ps after the threshold made early fall 0.84 ns after clk and rise again 4.3 ns after clk, just before the logic edge.

## Fix

The pair now passes through a track-and-hold (Msan, Msap, Msbn, Msbp) that opens at the clk edge, so the latch resolves a frozen difference and both input devices stay on. clk reaches the switches, tail and precharge through two inverters (Mckn, Mckp, Mcdn, Mcdp), whose delay sets the sampling instant. Over the sweep every cycle now shows at most one edge on early, and the latest came 1.0 ns after clk at tt.

## Results of the scratch runs

Threshold is the d-to-clk offset at the pins where the decision flips. Window is the smallest offset above which every decision on both sides is right.

| Corner | Threshold | Window | Latest decision |
|---|---|---|---|
| tt, 1.80 V, 27 C | -1.8 ps | 3.1 ps | 0.97 ns |
| ss, 1.71 V, 125 C | +4.1 ps | 5.1 ps | 0.70 ns |
| ff, 1.89 V, -40 C | -6.4 ps | 8.9 ps | 0.61 ns |
| ss, 1.71 V, -40 C | -29.7 ps | 40.3 ps | 0.51 ns |
| ff, 1.71 V, 125 C | +8.6 ps | 9.1 ps | 0.64 ns |

The threshold is a fixed phase offset for the loop, and the loop model takes it as fitted at each corner. The spread is larger than with the plain delay inverter (0.5 to 6 ps), and the slow cold crossing is the worst case. It comes from the two clock phases that drive the n and p switches, and it is still open.
