# Loop logic

The loop logic (`laitro_control`) runs on the inverted reference, so its rising edge comes 5 ns after each reference edge. At that edge it samples the detector's `early`, the arbiter's `first` and the PFD's `up` and `down`, updates the loop filter, the modulator and the DTC calibration, and presents new band, fine, DTC code and modulus to the analog blocks. `rst_n` is released through a two-flop synchroniser. Every output is a flop output with an asynchronous reset, except `divider_reset`, which is formed from three flops (below). The top for the register block and the flow is `laitro_logic`, whose ports and registers are in logic-registers.md.

| Module | Function |
|---|---|
| `laitro_logic` | top: register block and loop control |
| `registers` | APB registers, channel clamping |
| `laitro_control` | reset synchroniser, input registers of the arbiter and PFD, working channel and channel in use, divider hold on the reference edge |
| `sequencer` | settling count, preset start, search, acquisition, hand-over, tracking, re-acquisition |
| `band_search` | successive approximation of band and fine code, band step measurement |
| `loop_filter` | PI filter with two gears, band steps with a fine-code jump |
| `thermometer_decoder` | registers `fine[7:3]` as 31 thermometer lines and `fine[2:0]` as `fine_bin` |
| `modulator` | first-order accumulator, modulus and residue |
| `dtc_calibration` | reciprocal of N.frac, dithered code k(1 − r)/N.frac, sign-sign LMS with gears, calibration failure |
| `lock_detect` | steady loop, frequency check, lock, loss of lock, re-acquisition before lock |

## Start-up from reset

During reset the outputs are band 16, fine 128, DTC code 0, modulus 0, `divider_reset` high, `dco_enable` high, `lock` and `cal_fail` low. The DCO runs from reset, and the logic never drives `dco_enable` low.

After the synchroniser releases, the sequencer waits 32 cycles for the bias and the DCO, then runs the band search. Each trial sets a band and fine code, holds the divider for two cycles, releases it and reads the arbiter 8 cycles later for a band bit and 16 for a fine bit. A divided edge first means the DCO is fast, so the trial bit is cleared. A band trial is released on the reference edge by the one flop on the falling logic edge. A fine trial is released on the logic edge with a first period two DCO cycles longer, and when `up` was still set at its first logic edge it reads fast on `up` at the end or on `early` without `up` at any of its logic edges (logic-search-offset.md). The search decides the 5 band bits at fine 128, then the top five fine bits on that band, then the same five bits on the neighbouring band on the side the fine code leans to. The difference of the two fine codes, held at 224 LSB at most, is the band step in fine LSB, which is kept for band steps later. A step measured with a fine trial at a rail (top five bits all 0 or all 1) or below 8 LSB is rejected, and the stored step stays (48 LSB from `STEP` after reset). The one exception is a single trial railed on its own side (the faster band low or the slower band high), which shows that the step is at least the difference, so a smaller stored step is raised to it (the note "Short fine range with the DCO's measured flicker"). The search ends on whichever of the two bands has its fine code nearer mid-scale. It takes 263 cycles, and it ends with one more release on the chosen band and fine code, on the logic edge with a first period three DCO cycles longer, so that acquisition starts in phase. logic-band-search.md describes the trial in detail.

Acquisition runs the filter in its acquisition gear on the PFD: while `up` or `down` is still high at the logic edge it decides the sign, and otherwise the arbiter does. With a PFD output pending the integrator step is four times the acquisition α. Until the sign first reverses, the band-step window is the widest one (8 to 247), because acquisition starts with the divided edge late, and a fine code near the edge of the normal window would step the band the wrong way in the first cycles (logic-band-search.md). After a band step in acquisition the next one waits until the integrator is back inside its window, so that a stored step far too small can't walk the band across the bank. After four reversals of the sign the sequencer hands over to `early`. The filter keeps its acquisition gear until the loop is steady in it (at most 255 cycles) and then drops to the tracking gear.

The arbiter's `first` and the PFD's `up` and `down` have no fixed phase to the logic clock during the search and acquisition, so they are registered once in `laitro_control`, and the search, the acquisition sign and the lock detector all see the registered copies. Each search trial therefore reads its last edge one cycle later than before, which adds one cycle a trial.

## Channel writes

The logic keeps the channel in use, the one that the search, acquisition or tracking runs for. A write that differs from it during the search or acquisition restarts the search at once, and a write equal to it changes nothing. In tracking a change of less than 2^-10 is tracked, one below 1/16 goes to acquisition, and a larger one restarts the search (logic-channel-write-start-up.md). The move from a calibration channel (below) is the one change below 1/16 that stays in tracking.

## Start from presets

With `preset_start` set, the sequencer loads `preset_band`, `preset_fine` and `preset_k` for 16 cycles and releases the divider on the 18th logic edge after `rst_n` rises, as the first cut did. From that edge on the loop tracks in the tracking gear. The divider counts from the next DCO edge, so the first divided edge can lead its reference by up to about 3 ns, and the PFD is then paired one edge off: its output stays high at every logic edge until the lead is pulled in. When it has been high at every logic edge for 16 cycles after the release with no slip held (`paired_off`), the sequencer opens the acquisition-gear window of a band step, which pulls the lead in about seven times faster and holds the loss rules until the loop is steady (logic-preset-release-lead.md). The edge after the release comes before the first trip, so the filter takes no decision there. The loss rules are held for the first 8 cycles, because the PFD still holds the `up` it took while the divider was held. The band step for this path comes from `preset_step` (48 LSB after reset), which need not be this DCO's: the present ring steps by 62 LSB at 9.95 at tt and by 96 at ss (the band tables of the model corner files of the clean-clone CI run of c2e542c). Until a band search has run, a loss therefore restarts the search rather than acquisition, whose band steps would jump the integrator by the stored step. Before its first lock such a loop is declared lost as soon as LMS holds for a slip (below) and the present 64-cycle window has 16 cycles with a PFD output still high (logic-slip-cases-corners.md).

## Loop filter

The integrator I is held as 8.6 fixed point between 0 and 255.0. With s = +1 when the sign is early, each edge does I ← I − αs and fine = round(I) − βs, saturated to 0..255. Both outcomes are prepared from registered state, and the late sign only selects one.

| Gear | β (LSB) | α (LSB) | Register reset value |
|---|---|---|---|
| tracking | 2 | 2/64 | `beta_track` 2, `alpha_track` 2 |
| acquisition | 15 | 1/2 (2 with a PFD output pending) | `beta_acquire` 15, `alpha_acquire` 32 |

The tracking gains are twice the architecture's β = 1 LSB and α = 1/64 LSB, because the DCO's flicker noise moves its frequency by about one fine LSB rms, which the smaller gains could not follow without runs of 64 equal signs (logic-tracking-gains.md). Until LMS has settled the tracking gear uses half of `beta_track` (1 LSB at the reset value), because the smaller limit cycle lets the detector's sign follow the DTC's gain error more often (logic-k-high-first-lock.md). A stored band step above 96 LSB keeps the full step, since the filter's doubled gains there only make up for the finer LSB (the note "Short fine range with the DCO's measured flicker").

When the integrator leaves the middle two thirds of its range (below 85 or above 170), in acquisition or in tracking, the band steps by one and I jumps by the stored band step in the opposite direction. That window serves a band step of up to 80 LSB. A larger step would land the jump outside it and step the band straight back, so for a step S above 80 LSB the window runs from 128 − (S + 16)/2 to 127 + (S + 16)/2, at most 8 to 247. A step above 96 LSB also doubles α and β in both gears, because a fine LSB then moves the frequency by less than half the usual 0.4 to 0.5 MHz and the loop would lose its bandwidth against the DCO's noise. In the DCO tables of the channel sweep's block runs every band step is under 80 LSB at tt and ff, while at ss the bands from 25 up step by 81 to 97 LSB. The logic bench's `fine_short`, with band steps of about 170 LSB, is the case that needs both rules (model-logic-bench.md). After a band step in tracking the filter runs its acquisition gear until the loop is steady again, with the loss rules held. If the window ends with the loop steady, the difference between the integrator before the jump and after the window replaces the stored step, because both hold the same frequency. In `make logic-loop` a stored step 8 LSB off the true one of 24 LSB keeps the phase error after lock under 190 ps.

## Modulator and DTC code

The accumulator adds the fraction at every edge. The carry gives modulus = N − 8 + carry, and the sum that stays in the accumulator is the residue r of that update. The code is computed from the residue in two register stages, and the modulus passes one extra register in `laitro_control`. The residue path thus has one register more than the modulus path, and the code that leaves at an edge belongs to the update that set the period its ramp ends. During a search trial the code is forced to 0 for the first ramp and to 255 after it, and the first period is one DCO cycle short (logic-band-search.md).

| Quantity | Format | At 9.95, k = 1428 |
|---|---|---|
| 1/N.frac | 2^18/N.frac, 16 bits, from N.frac to 10 fraction bits | 26348 |
| gain = k/N.frac | 10.4, from the integer part of k, two stages | 143.5 |
| 1 − r | inverted top 12 bits of r with a half-LSB bit appended | |
| code | floor(gain × (1 − r) + d), d uniform in [0, 1) from a 16-bit LFSR, saturated to 255 | 7 at r = 0.95 |

The dither replaces the half-code rounding of the first cut, which biased LMS on slowly ramping channels (logic-lms-bias.md). The reciprocal comes from a radix-4 restoring divider that starts whenever the working channel changes and finishes 8 cycles later.

## Calibration

LMS adapts k = Tref/LSB with k ← k + μ·s·sign(r − 1/2), using the residue that produced the code the detector has just judged. The step is μ·N.frac in units of k, so μ is the change of the code at r = 0. LMS runs in tracking, also during the acquisition-gear windows, and stops within 1/32 of an integer channel.

The step comes down a ladder of gears. Each rung ends when k reverses its direction from one block of 16 updates to the next while the loop holds in its tracking gear:

| Gear | μ (code) | Leaves after |
|---|---|---|
| 0 | 1 | the first reversal, to gear 1 |
| 1 | 1/2 | two reversals in this gear |
| 2 | 1/4 | two reversals |
| 3 | 1/8 | two reversals, after which LMS counts as settled |
| 4, 5 | 1/16, 1/32 | one reversal each |
| 6 | 1/64 | never |

LMS starts in gear 1. Before the first reversal, two blocks in which at least 12 of the 16 updates went the same way take gear 0, so that a k far off, or the limit of a DTC that is too short, is reached sooner. The reversal that ends gear 0 does not count towards the two of gear 1, because k is then still a few percent off and a block's direction below gear 0 is close to a coin toss. Counting it let the noiseless Icarus loop settle 5% low from k 40% low. LMS keeps its gear and the settled state across channel writes and re-acquisition, because k does not depend on the channel. Only reset or a calibration failure restart the ladder.

LMS holds k while the loop slips, because the detector's signs then follow the slip and correlate with the residue. A slip shows as runs of cycles with a PFD output still high that come and go, so the hold starts when such a run begins within 64 cycles of the last one, and it ends after 64 cycles without one. A single long run is a PFD paired one edge off after a start with a leading edge, with the loop itself in lock (logic-pending-window.md), and LMS keeps learning through it. The release mask of a preset start is left out.

`holding` is the lock rules of a 64-cycle window in the tracking gear with runs of equal signs allowed up to 32. Before the loop holds, its phase offset makes k swing with the residue pattern, and those swings would pass for reversals. The lock rule of at most 12 equal signs is not used here, because at 9.95 the code's sawtooth over the DTC's curvature breaks it every hundred cycles or so while k is still being learned (model-lock-time.md).

`cal_fail` is set when, for 16 updates in a row, k sits within 32 of either limit (256 and 2560) or the code at r = 0 reaches 255, and it stays set until reset. A failure also restarts the ladder and drops lock.

If the written channel is within 0.05 of an integer, LMS first calibrates on a working channel 0.05 from the integer (N + 0.05 or N + 0.95), and the loop moves to the written channel once LMS has settled. The move stays in tracking. The integrator is moved ahead by the channel change at a nominal fine gain of 0.45 MHz per LSB, the middle of the DCO's 0.4 to 0.5, (111/32768 fine LSB per channel LSB of 2^-16, so 11 LSB for a move of 0.05), and the filter then runs an acquisition-gear window as after a band step, with the loss rules held, which takes up the DCO's spread of fine gain. Before, the move went back through PFD acquisition, and the loop locked about 190 cycles after it (model run `cold_9_7` of `python3 -m bench.logic sweep`). It now locks 130 to 162 cycles after it on the sweep's 24 cold starts on exact integers. On that calibration channel, below the 1/2-code gear, only residues more than 1/4 from 1/2 move k, because the residue ramps slowly there and the updates nearer 1/2 carry no information (logic-lms-near-integer.md). While LMS learns, the tracking gear runs at half its proportional step.

## Lock

The loop is steady after 64 cycles in which the integrator stays within ±4 LSB of its value at the start of the window, no run of equal signs is longer than 12 and a PFD output is still high at the logic edge in at most 4 cycles. In the acquisition gear 28 to 36 of the 64 signs must also be early, because that gear can hold the phase with an uneven duty of signs while its integrator is still a few LSB off, and the tracking gear then loses the phase (logic-gear-shift.md). Every gear change starts a new window. Lock is declared while the loop is steady in the tracking gear and LMS has been ready for 64 cycles, where ready means settled without a failure, or frozen at an integer channel, or switched off, and never while the start-up calibration channel is in use.

The PFD count is the frequency check. A PFD output is still high at the logic edge only when the edges are more than half a period apart, which never happens in lock and happens in about half the cycles of a slipping loop, whose signs alone look like a lock (logic-false-lock.md). The arbiter is not compared with the detector, because the detector's lock point sits 15 to 20 ps from the arbiter's.

After lock, each of these drops lock and sends the sequencer back to acquisition:

- a run of 64 equal signs;
- 16 cycles with a PFD output still high, counted over the present and the last 64-cycle window;
- a channel write outside the tracking range.

Before the first lock the loop is re-acquired when two 64-cycle windows in a row each have 16 such cycles, or when it has tracked for 920 cycles (twice the tracking budget) without lock. An integrator at a rail with no band left to step restarts the search, and so does any loss while the loop runs on presets with no search since. LMS keeps its block and gear through all of these. A PFD paired one edge off after a preset start is pulled in in the acquisition gear before these rules see it (Start from presets above).

## Co-simulation

`rtl/cosim/laitro_cosim.sv` wraps the logic for `d_cosim` with one input and one output vector, because vlnggen does not keep the port order. The channel is tied to 9.95 (20'h9F333), the start to the presets (`preset_start` 1), LMS on, the band step to 48, and every gain to its reset value (tracking gains β = 2 and α = 2/64). The settling run's wrapper (`model/settling/laitro_cosim_settling.sv`) is the same with LMS off, so that k stays at the preset through the reference step (loop-model-agreement-ff.md). The vectors are unchanged from the first cut.

| Vector | Bits, most significant first |
|---|---|
| `in[30:0]` | `preset_k[11:0]`, `preset_fine[7:0]`, `preset_band[4:0]`, `down`, `up`, `first`, `early`, `rst_n`, `clk` |
| `out[53:0]` | `cal_fail`, `lock`, `dco_enable`, `divider_reset`, `modulus[2:0]`, `dtc_code[7:0]`, `fine_bin[2:0]`, `fine_therm[30:0]`, `band[4:0]` |

`make cosim` builds `build/cosim/laitro_cosim.so`. In the instance the first node of each vector is its most significant bit:

```
.model laitro d_cosim(simulation="./laitro_cosim.so" delay=500p)
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=50p t_fall=50p)
alogic [din30 din29 ... din1 din0] [dout53 dout52 ... dout1 dout0] laitro
```

Here `din0` is the logic clock and `dout0` is `band[0]`. The library name must stay lower case because ngspice lowers the case of the path, and a deck that runs elsewhere should link the library into its run folder.

## Tests

`tests/rtl/loop_tb.sv` closes the logic around a behavioural loop in Icarus: a linear band table of 10.8 MHz steps and 0.45 MHz per fine LSB (a band step is 24 LSB), a counting divider, a linear DTC of 7 ps LSB, the PFD with its arbiter and the latched detector. It ties the tracking gains to their reset values, β = 2 and α = 2/64. `make logic-loop` runs the cases of `tests/rtl/loop_cases.txt`, and `tests/test_rtl_loop.py` asserts on the same kind of runs, k at the first lock among them. Cycles count logic edges from the release of `rst_n`, so 1000 cycles are 10 us. The figures below are from `make logic-loop` on this logic (21 December, after the changes of logic-false-lock.md and logic-k-high-first-lock.md).

| Case | Result |
|---|---|
| cold start at 9.95, 8.0625, 9.3, 9.5, 9.7 | lock at cycle 702 to 807, k within 1.2% of 1428.6 |
| cold start at 8.0, 10.0, 9.001 | lock at cycle 781 to 885, k within 0.5% |
| DCO tables with 0.364 and 0.568 MHz per LSB | lock at cycle 750 and 862 |
| k preset 40% low and 40% high | lock at cycle 831 and 845, k within 0.3% at the end |
| DTC LSB 3 ps (range 0.77 ns) | `cal_fail` at cycle 677, no lock |
| preset start | lock at cycle 297, band unchanged |
| +150 ps reference step | lock kept |
| writes of 9.5, 10.0 and 9.0039 after lock | lock drops and returns 182 to 446 cycles after the write |
| band step in tracking, stored step 16 and 32 against 24 | lock kept, phase error after lock at most 153 ps |

The search now ends at cycle 299, 15 cycles later than before, because each trial reads its registered arbiter one edge later. The loop in this testbench has no noise, so k wanders little and the LMS ladder takes longer to see its reversals than in the model. The channels near an integer take longest, because the loop calibrates on a channel 0.05 away first and then moves to the written one. The figures for 8.0, 10.0 and 9.001 are from `make logic-loop` on the logic with the move in tracking (21 December).

`tests/test_rtl_loop.py` also starts from presets on bands 12 to 24 against the target's 22 (each is re-acquired and locks with its edges within 80 ps), writes 8.5 into a start at 9.95 and 9.95 into one at 8.5 at cycles 40, 150 and 340, and runs a DTC of 4.5 ps LSB that still calibrates, whose k at the first lock catches the planted lock-before-LMS fault (logic-fault-short-dtc.md).

`tests/test_rtl_registers.py` checks the register block and `tests/test_logic_reset.py` the reset test (`bench/logic_reset.py`).
