# Band search

Files: rtl/band_search.sv, rtl/laitro_control.sv; testbench tests/rtl/loop_tb.sv (`make logic-loop`, `tests/test_rtl_loop.py`).

The search compares the DCO with the reference by letting the divider run from a known phase and asking the arbiter, after n reference cycles (8 for a band bit, 16 for a fine bit), which edge came first. A trial sets its band and fine code and holds the divider for two cycles. A band trial's hold is released by the one flop of the logic that runs on the falling logic edge, which is the reference edge, and a fine trial's on the logic edge half a period earlier, with a first period two DCO cycles longer (logic-search-offset.md). Divided edge k is then paired with reference edge k, and its error after n cycles is c + n·ΔP, where ΔP is the error of one divided period and c is a fixed offset. A divided edge first (`first` high) means a fast DCO, and the trial bit is cleared. The search ends on whichever of the two measured bands has its fine code nearer mid-scale.

## The offset c

The divider starts on the first DCO edge after the release, so c holds the release delay (flop, bridge and the divider's input inverter, about 0.6 ns in the Icarus testbench and 1.5 ns in the model), the wait for that DCO edge (0 to one DCO period), the divider latency and the DTC delay. A positive c reads as a slow DCO, so the search biases towards higher bands by c/(n·Tref). In a band trial we shrink c in two ways:

- the first period of a trial is one DCO cycle short (the modulus is lowered by one while the divider is held, except at modulus 0);
- the DTC code is 255, the shortest delay, for every ramp but the first.

The first ramp uses code 0, the longest delay. That keeps the first divided edge after the first reference edge, so the PFD pairs the edges as described, unless the DCO is fast by more than the first edge's offset c1. For such a DCO the first pair is taken one cycle off, but the phase then slips past a full cycle within the trial and the arbiter reads fast anyway, provided c1 is at least (Tref + c)/16, about 0.7 ns. A tri-state PFD keeps its sign once it has slipped, so large errors read right, and only errors within c/n of the target are judged wrong. In the model c came out at 1.7 to 3 ns for a band trial, because of the model's 1.5 ns release delay and because the modulus is mostly 0 below 9.0. That biases a band bit by up to 3.6%, more than a band step.

A fine trial has c near 0 in the model, so its first divided edge can come before its reference edge, where the PFD pairs it with the reference edge before its own. The trial notes `up` at its first logic edge for this case and then reads a fast DCO from `up` still set at the end, or from a logic edge that sees `early` without `up` (logic-search-offset.md).

## Band bits on 8 cycles

The band bits are now read after 8 cycles, which needs c1 of about 1.4 ns and doubles the bias of a band decision. We first tried this while the model still clocked the logic late (below), and the logic bench's band sweep then missed several of its targets. With the model's clock as in the IP the band sweep passes, and a band that comes out one too high is usually harmless because the fine bits, still read after 16 cycles, cover at least 2.6 band steps in the DCO tables of the clean-clone CI run of 2db92ca (the logic bench's `fine_short`, with 1.5, passes too). The bias is not small at ss, though. On those ss block results at 8.88 the search chose band 23 where the loop settles on band 22, and its fine code on band 23 was 29 LSB (9 MHz) fast, which puts c near 1.6 ns. The end rule on the nearer band and the fine trials' smaller offset now take care of such cases (logic-search-offset.md). The fine bits keep 16 cycles because the measured band step carries their error. The change saves 40 cycles of search on every start from reset and is one of the changes that shortened the channel sweep's lock times (model-lock-time.md).

Before the fine trials were moved to the logic edge, the search also biased the fine code towards a fast DCO by c/(16·Tref), 37 to 50 LSB on average in the channel sweep, so acquisition started with the divided edge late and, for the first cycles, a PFD sign that asked for a higher frequency. A fine code near the edge of the filter's band-step window then stepped the band the wrong way. The filter now uses its widest window (8 to 247) until the PFD's sign first reverses (logic-control.md). The random wait for the first DCO edge makes each trial uncertain by about Tdco/(16·Tref), 7 fine LSB, and the measured band step carries that error. It is held at 224 LSB, the largest step that the filter's widest band-step window can take (logic-control.md). The first band step in tracking then replaces it by the step it sees (logic-control.md).

## Timing

| Part | Cycles |
|---|---|
| settling count after the synchroniser | 32 |
| 5 band trials of 12 cycles | 60 |
| 5 fine trials on the band found | 100 |
| 5 fine trials on the neighbouring band | 100 |
| final release on the band and fine code found | 3 |

Each trial is one cycle longer than before, because the arbiter and PFD are now registered once before the search sees them, and the trial reads its last edge at the next one (logic-control.md). A band step measured with a fine trial at a rail or below 8 LSB is rejected and the stored step kept (logic-channel-write-start-up.md). In `make logic-loop` on this logic the search ends at cycle 299.

In `make logic-loop` (2026-12-21, with the changes of logic-search-offset.md) the search ends 284 cycles after reset and lands on band 21 at 9.95, where bands 21 and 22 both hold the target near mid-scale, with a measured band step of 40 LSB against the testbench's 24. Lock follows at cycle 725. Over the cold starts of `make logic-loop` the measured band step runs from 8 to 88 LSB, because each of its two fine codes is uncertain by several LSB and the testbench's band step is small, and it was 16 to 64 LSB before the change.

## Shorter searches

The search takes 263 cycles after the settling count, and the plan asks for about 120. Four shorter versions were run through `python3 -m bench.logic sweep` (runs/attempts/near_integer_calibration.md), and none was kept.

| Change | Search (cycles) | Cold starts over 10 us | Worst cold lock | Fractional lock, worst and mean |
|---|---|---|---|---|
| none (before the move in tracking) | 263 | 6 | 10.19 us | 8.88 us, 7.58 us |
| fine bits read after 8 cycles | 183 | 3, one never locks | 17.3 us | not recorded |
| fine bits read after 12 cycles | 223 | 4 | 10.27 us | 8.88 us, 7.19 us |
| four fine bits a band, read after 16 cycles | 223 | 3 | 10.27 us | 9.02 us, 7.24 us |
| four fine bits a band, read after 12 cycles | 191 | 3 | 10.74 us | 9.51 us, 7.06 us |

The time saved in the search comes back in part in acquisition, because a coarser fine code leaves the integrator further off, and the worst near-integer start is set by the LMS ladder, which varies by about a microsecond from seed to seed. Mean lock times fell by 0.2 to 0.5 us, but every version made some worst figure of the sweep worse.

Reading the fine bits after 8 cycles fails outright. The wait for the first DCO edge then makes each fine code uncertain by about twice the 7 LSB of a 16-cycle trial, and the measured band step by more. In the sweep's cold start at 10.0 (seed 2) the step came out so far below the true one that the band's window could hold the target on neither band, and the loop stepped between bands 23 and 24 for the whole 18 us run without locking, while LMS drove k 96% low. The fine trials therefore keep their 16 cycles, and the search keeps its length.

## Model

The loop model drives `clk` low at each reference edge and high at each logic edge, so the hold flop releases the divider at the reference edge there too. Until 2026-12-20 it pulsed `clk` at the logic edge only, and each trial started one cycle late, so its first period was not shortened and its first ramp had code 255 instead of 0. A DCO fast by a few percent then had its first divided edge ahead of the first reference edge, the PFD paired the edges one cycle off, and the trial read slow unless the phase slipped two cycles within it. In the logic bench's band sweep on the first-cut bands that put the search up to five bands high and cost up to 3 us of acquisition. With the clock as in the IP every target of the sweep locks within 8.8 us (model-logic-bench.md).
