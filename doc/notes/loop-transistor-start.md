# Transistor run starts away from lock

Files: `bench/loop.py`, `bench/decks/loop.sp`, `bench/decks/loop_trim.sp`, `bench/decks/loop_dtc.sp`; bench `loop`.

In the first cut the ten-cycle transistor run started 0.87 ns early at tt, 0.73 ns early at ss and 0.46 ns late at
ff against a +100 ps aim, and ended 2.3 ns off. Three things added up. The DCO crept about 2% for 0.5 us after
start (C2). The aim came from a run with the untrimmed fine code, so the trimmed run met a different DCO. And the
bias cell started from voltages averaged over a period that held the DTC's source kick.

We now do it in this order:

1. A short run of the DCO in place (`loop_trim.sp`: reference buffer, bias cell, DCO with the clock buffer, its
   0.5 pF load and the divider held in reset) gives the DCO's frequency at the preset code over exactly the window
   in which the ten cycles will run, and the fine code is trimmed from it.
2. Transistor runs with the trimmed code, the same regular reference and the same start state place the divider's
   release so that the first trip comes 10 ps after the sixth reference edge, and the ten cycles start there, in
   lock, with decisions of both signs (see the release on a bench edge, below).
3. Every run starts from the bias cell's nodes and the DCO's input filter and gate line taken 0.5 ns after a
   reference edge in the DTC fit run, and the reference in every run starts high and falls half a period before
   its first rising edge, so the run starts where that state was taken.

The last point mattered more than expected. With the reference held low for a whole period at t = 0, and the
DCO's input loaded by a single stand-in device in the fit run, the switched-capacitor reference of the DCO went
without charge for one extra half period, and the DCO in place fell by a few percent and took about 200 ns to
recover. These were runs of `loop_trim.sp` while the bench was being repaired, and their figures are not kept. The
fit run now carries the DCO's real input and gate line (`dco_output` with its headers and fine sources). The loop
bench prints the start miss (`loop_transistor_start_miss_ps`), the worst edge error, the early and late decisions
and the trim error (`loop_transistor_trim_error_ppm`) at every corner.

## The DCO's slowing after the release

In the clean-clone run of commit 279fc98 the ten cycles started 20.5 ps (tt) and 20.7 ps (ss) before their aim,
with no count error. After the divider's release, though, the DCO in the transistor run slowed by about 1.7% at a
fixed fine code (at ss from 995 MHz just before the release to 978 MHz 100 ns later, read from that run's
`loop.txt`), so all ten decisions read late and the edge walked to +1.45 ns at tt and +0.95 ns at ss.

The cause is the bench's reference, not the divider or the DTC. To start the ten cycles in lock, the bench moves the
first reference edge after the release to 10 ps before the first trip. That edge came 17.3 ns after the last held
edge at tt and ff and 17.7 ns at ss, so the bias cell sees one reference cycle about 1.75 periods long.
Its switched-capacitor references deliver one charge per reference cycle, so that cycle is short of about 0.7 of a
period's charge. With less charge the diode node sags, so vbp_dco and the DCO's gate line rise, and the DCO slows
and takes more than 100 ns to recover. The slowing starts with the divider's release only because the release and the long cycle come
together. The trim run has a regular reference and the settling run's fitted DCO does not follow vbp_dco, which is
why neither showed it. The start-up trouble described above, where the reference was held low for one extra half
period at t = 0, was the same effect.

`LAITRO_BLOCKS=reference_gap signoff sim build/work/NAME.toml loop --corner tt` runs the DCO in place
(`loop_trim.sp`, divider held in reset, no DTC and no logic) from the settled start state, at band 20 and fine 146
(the tt preset band and trimmed code of the clean-clone run), once under a regular reference and once under the
ten-cycle run's reference with its 17.3 ns cycle. Frequencies are means over 10 ns windows.

At tt (run of 20 December 2026, 831 s of CPU) the long cycle alone slows the DCO as much as the transistor run
saw, with the divider held:

| Reference | 160 to 180 ns (MHz) | mean over the ten (MHz) | slowest 10 ns (MHz) | gate line's largest move (mV) |
|---|---|---|---|---|
| regular | 994.43 | 995.33 | 994.87 | -0.19 |
| 17.3 ns cycle before the ten | 994.43 | 977.82 | 970.33 | +6.38 |

The slowest window is 2.47% below the regular run's (`loop_gap_slowing_pct`). The transistor run of 279fc98 at tt
went from 995.2 MHz to 971.3 MHz over the same stretch. With the new start state (loop-bias-start.md) the loop bench of 20 December still
starts 20.5 ps (tt) and 20.7 ps (ff) before the aim, and the edge walks to +1.57 ns (tt) and +1.88 ns (ff).

## The release on a bench edge

The ten cycles now run under a reference that stays regular from t = 0, so the bias cell never sees a long or short
cycle. To put the first trip where we want it, the bench moves the divider's release instead of the reference.

The logic releases the divider on its 18th rising clock edge after the reset (two for the reset synchroniser and
16 preset cycles). In `loop.sp` the logic's clock is the reference buffer's `clk_logic` merged through an XOR with a
bench node (`burst`). Each bench pulse adds exactly one rising edge, whatever the clock's level. A burst of pulses
at 0.14 ns spacing, 0.3 ns after the reset's release, counts the preset cycles together with the clock's own edges,
and one more pulse releases the divider at the instant the bench chooses. Only the logic sees these edges. The DTC
keeps its own `clk_logic`, and the reference, bias cell and DCO are not touched by them. Every bench edge
keeps 0.4 ns from the clock's own edges, and the release falls at least 0.2 ns inside the DCO cycle before the
edge that the divider must take (`loop_transistor_release_lead_ps`).

The DCO's phase is set with a digital delay between the logic's `dco_enable` and the DCO (`dco_delay`). The runs are:

| Run | Purpose | Length |
|---|---|---|
| `transistor_trim` | DCO in place at the preset code, its frequency from the sixth reference edge over ten cycles | 160 ns |
| `transistor_aim` | trimmed code, DCO delay 0.5 ns, release placed from the tt figures of the clean-clone run | 63 ns |
| `transistor_check` | DCO delay and release moved so that the aim run's nearest DCO edge starts the first period; `transistor_check2` to `4` where it misses by more than 30 ps | about 61 ns |
| `transistor` | the check run's history with its miss taken off the DCO delay, then the ten cycles | 157.5 ns |

The check run is needed because a change of the DCO delay does not always move the DCO's edges 40 ns later by the
same amount. In the loop bench runs of 21 December 2026 (below, read from the aim and check runs' `loop.txt`) a
75 ps earlier start moved the counted edge 68 ps earlier at tt, a 24 ps later start moved it 14 ps later at ss,
and a 328 ps earlier start moved it 325 ps at ff. We have not examined why. The time from the counted edge to the first trip moved by 1 to 3 ps. The check runs
missed the aim by +8.9, -11.0 and +6.5 ps, and the ten-cycle run takes that miss off the DCO delay.

At ss the start moves the edges by less still. In the clean-clone CI run of 202d4d6 the check run of the ring with
narrower pull-ups missed by +157.6 ps, more than the delay left to take it from, and the bench stopped. Starting the
DCO a whole period later instead, less the miss, left the edges 312 ps early in the next check, because a start
847 ps later moved them only 535 ps. So each check run now measures the start gain (edge move over start move)
against the one before and takes its miss off the delay at that gain, adding whole periods of edge move where the
delay would fall under 10 ps. A start is checked again, up to four check runs in all, until it misses by at most
30 ps without such a wrap. At ss on 22 December 2026 (`signoff sim signoff/laitro.toml loop --corner ss` on
the bench of d73583c) three check runs gave a gain of 0.64 and a last miss of +18.2 ps, and the ten cycles
started 5.2 ps early and stayed within 34.9 ps, with no wrong correction. The same bench at tt and ff needed one and two
check runs, and the ten cycles stayed within 128.1 ps at tt, where they walk 14.3 ps a cycle with all ten decisions
late, and within 83.2 ps at ff, again with no wrong correction.

Note that the first logic edge after the release comes before the first trip, as it does on the chip, because the
first divided period with the DTC's delay (about 12.5 ns) is longer than a reference cycle. The detector has no
divided edge to compare then, and the logic takes a decision anyway. In the ten-cycle runs below it read late and
raised the fine code by the proportional step, from 150 to 152 at tt, 158 to 160 at ss and 137 to 139 at ff. The
check and ten-cycle runs take that step alike, so the aim holds.

## Corrections judged from the detector's lock point

The wrong-correction count used to judge each decision by the sign of the edge error. In the loop the detector
turns well below zero, although its block bench puts its threshold at -1.8 ps at tt (bbpd-sampling-offset.md). We
did not trace where the difference comes from. The edge error is read between the buffered reference and
`dtc_out` at half swing, not at the detector's sampling instant, which is one candidate. An edge between the lock
point and zero then reads as late, which is right for this detector, and the old rule counted it as wrong.

The bench now measures the lock point in its own settling run, as the mean edge error over the last 100 of its
200 cycles (`loop_detector_lock_point_ps`), and judges each of the ten decisions and fine steps against the error
minus that point. The old count stays in the output as `loop_transistor_wrong_signs`. The settling run has the same
detectors, DTC and reference buffer on transistors, and its last 100 cycles are in lock at every corner.

## Results

Loop bench on 2a75d0b with this change, `signoff sim build/work/loopstart.toml loop --corner C --out
build/signoff/loopstart_C` at tt, ss and ff in parallel on 21 December 2026:

| Figure | tt | ss | ff |
|---|---|---|---|
| `loop_transistor_start_miss_ps` | 1.4 | -4.0 | 0.5 |
| `loop_transistor_worst_error_ps` | 37.6 | 68.9 | 68.3 |
| early and late decisions | 7 and 3 | 9 and 1 | 8 and 2 |
| `loop_transistor_count_errors` | 0 | 0 | 0 |
| `loop_transistor_wrong_corrections` | 0 | 0 | 0 |
| `loop_detector_lock_point_ps` | -17.4 | -13.0 | -18.6 |
| `loop_transistor_wrong_signs` | 2 | 0 | 1 |
| `loop_transistor_check_miss_ps` | 8.9 | -11.0 | 6.5 |

The edges that the old rule counted were -1.0 and -10.3 ps at tt and -9.5 ps at ff, all read as late. Every run
walks early through the ten cycles and ends at its worst error, because the DCO is still settling 60 ns into the run
and the integral path moves the fine code by only 1/32 LSB a cycle in tracking.

`loop_transistor_trim_error_ppm` now reads the aim run's DCO from 10 ns before the release to the next logic edge,
38 to 56 ns into the run, where the DCO still settles from its start. It reads 4457, 7005 and 3943 ppm at tt, ss
and ff, while the output over the ten cycles (`loop_fout_mhz`) ran at 995.5, 995.7 and 995.9 MHz against
995 MHz. `analog_power_mw` is also read over the ten cycles and rose by 0.15 to 0.28 mW with the earlier
window (loop_transistor_start.md in runs/attempts).

## Clean-clone CI run of 8db0176

With the scaled DCO ring, the changed DTC and the new band search on main as well, the whole loop bench in CI gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| start miss against the +10 ps aim (ps) | -15.3 | 11.1 | 0.2 |
| worst edge error (ps) | 60.3 | 63.9 | 34.2 |
| early and late decisions | 8 and 2 | 6 and 4 | 6 and 4 |
| count errors | 0 | 0 | 0 |
| wrong corrections, judged from the lock point | 0 | 0 | 0 |
| wrong corrections by sign alone | 2 | 2 | 2 |
| detector lock point (ps) | -18.8 | -15.6 | -19.6 |
| CPU of the transistor runs (s) | 1314 | 1048 | 1600 |

The item is met at every corner.

## The DCO's creep through the ten cycles

The ten cycles walked by 6 to 9 ps a cycle in the runs above, because the DCO in place still creeps at a fixed
code: it runs about 0.3% slow when it starts and settles only after some 250 ns. The trim run now goes on to 300 ns
and shows where the creep comes from. With the ring running, the bias cell's vbp_dco falls by about 2 mV from where
it settled with the ring stopped, and the DCO's input filter follows it (`transistor_trim` of the loop bench run in
`build/signoff/loop2_tt`, 20 ns windows):

| Time (ns) | DCO (MHz) | vbp_dco (mV) | input filter (mV) | gate line (mV) |
|---|---|---|---|---|
| 0 | 1179 | 249.64 | 247.72 | 450.38 |
| 40 | 991.43 | 249.19 | 248.74 | 481.40 |
| 80 | 987.91 | 248.19 | 248.64 | 482.38 |
| 160 | 989.46 | 247.71 | 248.05 | 482.08 |
| 280 | 990.55 | 247.61 | 247.68 | 481.86 |

The bench now prints the creep (`loop_dco_in_place_creep_ppm`, the last ten cycles of the trim run against 60 to
160 ns), trims the fine code from the DCO's frequency over the last ten cycles, and starts the aim, check and
ten-cycle runs from vbp_dco, the input filter and the gate line as the trim run leaves them 0.5 ns after its last
reference edge but one. It also prints the walk of the ten cycles, the slope of their edge errors
(`loop_transistor_walk_ps_per_cycle`).

That did not stop the walk. The start of the ring kicks the same nodes again, and the DCO now runs fast near the
release and slows through the ten cycles, so the edges walk late:

| Figure, tt | loop1_tt (input filter and gate line) | loop2_tt (and vbp_dco, wire loads) |
|---|---|---|
| `loop_dco_in_place_creep_ppm` | 1951 | 1951 |
| `loop_transistor_trim_error_ppm` | 1710 | 1435 |
| `loop_fout_mhz` | 994.63 | 994.41 |
| `loop_transistor_walk_ps_per_cycle` | +4.98 | +7.18 |
| `loop_transistor_worst_error_ps` | 41.4 | 68.4 |
| early and late decisions | 0 and 10 | 0 and 10 |
| `loop_transistor_count_errors` | 0 | 0 |
| `loop_transistor_wrong_corrections` | 0 | 0 |

Both runs are `signoff sim signoff/laitro.toml loop --corner tt` of 21 December 2026, on commits 92d1978 and 5fe2ac3.
The three rows hold at tt, but the ten cycles do not yet start on a settled DCO. Starting them 250 ns later would
cost about 1,500 s of CPU a corner over the aim, check and ten-cycle runs. What remains open is a start state of the
whole DCO, ring included, or a start of the ring that does not kick its bias, which is a change to the DCO's
output cell. ss and ff were not run.
