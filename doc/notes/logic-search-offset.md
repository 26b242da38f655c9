# Release offset of the band search

Files: `rtl/band_search.sv`, `rtl/laitro_control.sv`; the channel sweep of `bench/model.py`, the logic bench, `make logic-loop` and `tests/test_rtl_loop.py`.

On the model from reset, channel 8.882 at ss declared lock at 10.13 us on the block results of the clean-clone CI run of 2db92ca, because the search chose a band one too high with a fine code 29 LSB fast, and PFD acquisition then took 281 cycles (model-lock-time.md). On the block results of the clean-clone CI run of 951e287 the same logic had no channel over 10 us, but its latest was 9.92 us (8.551 at ss), and the search's fine code was fast on every channel.

## Cause

Every trial read the arbiter for the sign of c + n·ΔP, where ΔP is the error of one divided period and c the offset of the divided edges (logic-band-search.md). We fitted the edge error of each trial in the cold-start traces, and c came out at 1.7 to 3 ns in the model, against the 0 to 1 ns that the band search note assumed. It is the sum of:

| Part | Model (ss) |
|---|---|
| release delay, the model's settling of every control output | 1.5 ns |
| wait for the first DCO edge | 0 to 1.2 ns |
| divider latency from the divider bench | 0.29 ns |
| DTC delay at code 255 | 0.43 ns |
| first period one DCO cycle short, only where the modulus is not 0 | −1.1 ns |

Below 9.0 the modulus is mostly 0, so nothing is taken off there. At 8.0 on ss c was 2.9 ns, which biases a band bit read after 8 cycles by 3.6%, more than a band step (2.6%), and a fine bit read after 16 cycles by 1.8%. Over the 282 channels of the sweep the search's fine code was on average 43, 50 and 37 LSB fast at tt, ss and ff, and the band was one or two above the band whose fine code is nearest mid-scale on 60 of 90, 38 of 70 and 85 of 122 channels.

The fine code matters more than the band. Acquisition starts with the divided edge late and the DCO fast, slews the integrator at 1/2 LSB a cycle and overshoots by several nanoseconds of phase. With the band trials alone corrected (below), the band came out right but the sweep gained nothing.

The offset can't simply be cancelled by a fixed number of DCO cycles, because the release delay is not known. The model takes 1.5 ns for it and the Icarus testbench 0.6 ns, and the wait for the first DCO edge adds up to one DCO period at random. A trial with too little offset has its first divided edge ahead of its reference edge. That edge clears the `up` that the reference edges set during the hold, the PFD then pairs every divided edge with the reference edge before its own, and the trial reads slow until the phase has slipped a whole cycle.

## Fix

- A fine trial is released on the logic edge, half a reference period before the reference edge that its first divided edge is paired with, and its first period is made two DCO cycles longer. That leaves c near 0 in the model and near −1.6 ns in the Icarus testbench.
- A fine trial notes `up` at its first logic edge. If it is still set, the first divided edge came before its reference edge and the trial is paired one edge off. While the divided edge stays ahead of its reference edge, `up` is still set at every logic edge. Once it is more than half a period ahead, the next divided edge comes before the logic edge and clears `up`, and that one logic edge sees `early` without `up`. Either reads fast. A slow DCO instead moves its divided edge back past the reference edge, after which the trial is paired right and reads slow. A fine trial then reads the sign of its edge error whichever way it was paired.
- The search ends on whichever of the two measured bands has its fine code nearer mid-scale. This was tried before and dropped while the fine codes were biased (model-lock-time.md).
- The final release before acquisition takes three DCO cycles, so that acquisition starts with its first divided edge after its reference edge in both testbenches.

The band trials keep their release on the reference edge, their shortened first period and the arbiter alone. Their first trial can see a DCO more than 20% slow, whose first divided edge comes more than 5 ns after its reference edge and would leave `up` set as well. The band they pick is still biased towards a fast DCO, but the end rule takes the nearer band.

We first read only an `up` still set at the end. A trial paired one edge off whose divided edge had moved more than half a period ahead then read slow, and in the Icarus testbench that measured band steps of up to 144 LSB against 24 and moved `cal_fail` with a DTC of 3 ps LSB (`short_dtc`) from cycle 583 to 919. With the logic edge that sees `early` without `up` it comes at cycle 506. In the model the first divided edge of a fine trial comes at least about 0.5 ns late, because its first ramp has the DTC's longest delay, so a fine trial is only paired off for a DCO more than 5% fast. The two versions differ on six of the 282 sweep channels, by at most 0.74 us, with the same means to 0.01 us.

## Results

All figures below come from our own builds of the model and of the Icarus testbench, on the block results of the clean-clone CI run of 951e287 in `/tmp/ci3/main/build/signoff/laitro/spec/blocks/{tt,ss,ff}`, 2026-12-21. "Before" is the logic of 2a75d0b.

Channel sweep, the 282 cold starts of `bench.model.channel_sweep` on corner files written at 1.8 V and 27 °C as `make channel-sweep` writes them (before by a scratch driver, after by `python3 -m bench.model channel-sweep`, 22 s of CPU):

| Corner | Mean lock (us), before / after | Latest lock (us), before / after | Mean fine error of the search (LSB), before / after |
|---|---|---|---|
| tt | 7.25 / 6.89 | 9.43 / 8.79 | +43 / +15 |
| ss | 7.82 / 6.96 | 9.92 / 8.41 | +50 / +19 |
| ff | 7.15 / 6.97 | 8.98 / 8.74 | +37 / +14 |

Every channel locked and held lock in both. After the change the band is the one nearest mid-scale on 236 of the 282 channels and one off on the rest. The sweep's note is model-channel-sweep.md.

Model rows, run the way `bench/model.py` runs them on each corner's `model/corner.txt` of that CI run (the "before" figures are the CI run's own):

| Corner | `lock_time_us` | `lms_gain_error_pct` | `lms_settle_us` | `lms_precal_error_pct` | `spur_worst_dbc` |
|---|---|---|---|---|---|
| tt | 7.28 / 6.55 | 0.443 / 0.443 | 6.34 / 6.34 | −1.70 / −1.70 | −42.3 / −41.7 |
| ss | 8.06 / 6.98 | 0.400 / 0.400 | 5.64 / 5.64 | 7.71 / 7.71 | −42.6 / −43.1 |
| ff | 8.07 / 6.85 | 0.513 / 0.513 | 9.04 / 9.04 | −8.58 / −8.59 | −39.8 / −39.7 |

The LMS rows start from presets and don't run the search. The spur runs search again after their channel write.

The logic bench (`python3 -m bench.logic`) has no misses before or after, and its band sweep locks within 6.4 to 8.3 us before and 5.8 to 7.8 us after. In the Icarus testbench, cold starts at 41 channels from 8.0 to 10.0 locked at cycle 681 on average (latest 883) before and 690 (latest 937) after, with measured band steps of 0 to 48 LSB before and 0 to 56 LSB after against 24, and `tests/test_rtl_loop.py` passes.

## Attempts that were not kept

| Change | Result | Why it was dropped |
|---|---|---|
| every trial released on the logic edge with two cycles more | 13 sweep channels at ss over 10 us, up to 13.7 us | band trials paired one edge off read fast DCOs as slow, and the search landed up to four bands off |
| every trial with three cycles more | sweep means 6.9 to 7.2 us, latest 9.7 us | fine codes still 27 to 37 LSB fast, and in Icarus 9.5 never locked after a band step measured at 8 LSB against 24 |
| band trials with three cycles more, fine trials as before | two sweep channels over 10 us | fine codes still 38 to 52 LSB fast |
| band trials three and fine trials two cycles more, arbiter alone | sweep means 6.6 to 6.8 us, latest 8.5 us | in Icarus the fine trials were paired off and measured band steps of 8 to 88 LSB against 24 |
| fine search started again with one cycle more after an early first edge | Icarus mean 775 cycles, one at 1859 | the restarts cost up to 175 cycles, and in the model they also followed DCOs that were simply fast |
| the fix without the end rule | latest 9.5 us at 8.0 on ss | the search kept the band one too high |
| the fix with two cycles on the final release | sweep means 6.6 us, latest 9.05 us | in Icarus, where that release can put the first divided edge ahead of its reference edge, LMS at 8.0 settled 2.6% low against the test's 2% |

## Open points

The variant in the second row showed a hazard that the logic on main still has. When its band step was measured far too small, the Icarus loop kept tracking while it slipped cycles, and it never declared lock. The loss-of-lock rules only act after a first lock, so nothing started acquisition again. A watchdog on the first lock would close this, and `signoff/pending` lists it as `first_lock_watchdog`.

The final release's three extra cycles were sized on the model's release delay of 1.5 ns and the Icarus testbench's 0.6 ns. No bench measures the divider's own release delay yet (`release_delay` in `signoff/pending`).
