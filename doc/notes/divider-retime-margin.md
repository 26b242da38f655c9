# Divider: retiming margin and the modulus read

The cells read their program bits one and two DCO edges after mode0 rises. The first cut therefore did not retime mode0 itself but a gate, early = mode2 AND count1 AND NOT count0, which is true two cycles before mode0 rises, and sampled it on the falling clk edge. At tt and 1.4 GHz the margin was only 4% of Tdco. count0 reached the gate through the count flop and two inverters about 300 ps after the clk edge, and the gate's falling edge came 26 ps before the falling clk edge that sampled it.

We made early a TSPC flop of its own, clocked on the rising clk edge with the gate in its first stage, so its edges follow clk by one flop delay. The chain still has two DCO cycles to settle, because count0 only opens the gate in the cycle after the one that launched the ripple. The falling-edge flop late and a rising-edge flop retime follow, and the modulus register now takes `load`, the output of late, half a cycle before `out`. We also widened the count output stage and its buffers, which brought the rising edge of count0 from 300 ps to 245 ps after clk at tt. The worst margin at 1.4 GHz and tt is now 34%.
