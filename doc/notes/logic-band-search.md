# Band search

Files: rtl/band_search.sv, rtl/laitro_control.sv; testbench tests/rtl/loop_tb.sv (`make logic-loop`, `tests/test_rtl_loop.py`).

The search compares the DCO with the reference by letting the divider run from a known phase and asking the arbiter, after n reference cycles, which edge came first. A trial sets its band and fine code and holds the divider for two cycles. The hold is released by the one flop of the logic that runs on the falling logic edge, which is the reference edge, so the divider starts counting in phase with the reference. Divided edge k is then paired with reference edge k, and its error after n cycles is c + n·ΔP, where ΔP is the error of one divided period and c is a fixed offset. A divided edge first (`first` high) means a fast DCO, and the trial bit is cleared.

## The offset c

The divider starts on the first DCO edge after the release, so c holds the release delay (flop, bridge and the divider's input inverter, about 0.6 ns), the wait for that DCO edge (0 to one DCO period) and the DTC delay. A positive c reads as a slow DCO, so the search biases towards higher bands by c/(n·Tref). We shrink c in two ways:

- the first period of a trial is one DCO cycle short (the modulus is lowered by one while the divider is held, except at modulus 0);
- the DTC code is 255, the shortest delay, for every ramp but the first.

The first ramp uses code 0, the longest delay. That keeps the first divided edge after the first reference edge, so the PFD pairs the edges as described, unless the DCO is fast by more than the first edge's offset c1. For such a DCO the first pair is taken one cycle off, but the phase then slips past a full cycle within the trial and the arbiter reads fast anyway, provided c1 is at least (Tref + c)/16, about 0.7 ns. A tri-state PFD keeps its sign once it has slipped, so large errors read right, and only errors within c/16 of the target are judged wrong. We first decided the coarse bits on 8 cycles, which needs c1 of 1.4 ns, and the logic bench's band sweep (bench/logic.py on the loop model) then missed several of its targets.

With 16 cycles a bit and c between 0 and 1 ns the bias is below 0.6%, half a band step. The random wait for the first DCO edge makes each trial uncertain by about Tdco/(16·Tref), 7 fine LSB, and the measured band step carries that error. It is held at 224 LSB, the largest step that the filter's widest band-step window can take (logic-control.md). The first band step in tracking then replaces it by the step it sees (logic-control.md).

## Timing

| Part | Cycles |
|---|---|
| settling count after the synchroniser | 32 |
| 5 band trials of 19 cycles | 95 |
| 5 fine trials on the band found | 95 |
| 5 fine trials on the neighbouring band | 95 |
| final release on the band and fine code found | 3 |

In `make logic-loop` the search ends 324 cycles after reset and lands on band 22 at 9.95, where bands 21 and 22 both hold the target near mid-scale, with a measured band step of 40 LSB against the testbench's 24. Lock follows at cycle 681.

## Model

The loop model drives `clk` low at each reference edge and high at each logic edge, so the hold flop releases the divider at the reference edge there too. Until 2026-12-20 it pulsed `clk` at the logic edge only, and each trial started one cycle late, so its first period was not shortened and its first ramp had code 255 instead of 0. A DCO fast by a few percent then had its first divided edge ahead of the first reference edge, the PFD paired the edges one cycle off, and the trial read slow unless the phase slipped two cycles within it. In the logic bench's band sweep on the first-cut bands that put the search up to five bands high and cost up to 3 us of acquisition. With the clock as in the IP every target of the sweep locks within 8.8 us (model-logic-bench.md).
