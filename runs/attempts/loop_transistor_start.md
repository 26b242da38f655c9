# loop_transistor_start: attempts on the ten-cycle transistor run

The item asks the ten cycles to start within ±20 ps of their +10 ps aim, keep every edge error within ±100 ps,
show decisions of both signs, and have no count error and no wrong correction, at every corner. The bench on main
starts them after one reference cycle of about 17.3 ns, which starves the bias cell's switched-capacitor references
and slows the DCO by 2.5% (doc/notes/loop-transistor-start.md).

## Attempt 1: a regular reference with a late release fall, and a DCO start delay

Kept as runs/attempts/loop_transistor_start_attempt1.diff (bench/loop.py, bench/decks/loop.sp, tests/test_loop.py,
against commit 79536b0). Every rising edge of the reference stays on the 10 ns grid. Only the falling edge of the
release cycle, the logic edge that releases the divider, comes later, by 2.45 ns at tt and 2.64 ns at ff, chosen from
the fitted release run so that the release falls about half a DCO period before the DCO edge that starts the first
divided period. A digital delay on the DCO's enable in the bench deck then shifts every DCO edge, and the first trip
with them, without moving the reference. The trim, aim and ten-cycle runs all see exactly this reference.

Whole loop bench on 79536b0 with the diff, 2026-12-21, before its last change (the aim taken from the buffered
reference edge rather than the source's, which is 20 ps later at half swing):

| Figure | tt | ff |
|---|---|---|
| start error (ps) | −7.2 | −22.5 |
| start miss against the aim (ps) | −17.2 | −32.5 |
| worst edge error of the ten cycles (ps) | 65.2 | 119.7 |
| early and late decisions | 6 and 4 | 7 and 3 |
| count errors | 0 | 0 |
| wrong corrections | 4 | 3 |
| trim error (ppm) | 664 | 1587 |
| CPU of the three transistor runs (s) | 1925 | 2150 |

Against main (clean-clone run of 2db92ca) the worst edge error fell from 1536 to 65 ps at tt and from 1835 to 120 ps
at ff, but neither corner meets the item. The late fall still slows the DCO by 0.22% in its slowest 10 ns window
(reference-gap check at tt, 1468 s of CPU), against 2.47% for the 17.3 ns cycle, and the DCO is back within 0.02%
about 70 ns into the ten cycles. That recovery drives the late walk of the edge. At ff the ten-cycle run's DCO delay
moved 393 ps from the aim run's, and its edges moved 414 ps, so a large shift from the aim costs a few tens of ps.
A scratch rerun of the ten-cycle deck at tt with the last change started 0.6 ps from its aim with a worst error of
81 ps and two wrong corrections, but it ran without signoff's ngspice settings, so it only indicates the direction.
The version in the diff has not been run as a whole bench at any corner, and ss was not run at all. It is not on
main, because a loop bench that stops would leave the loop's rows unmeasured in CI.

Finds of this attempt that stand on main as well:

- The wrong-correction rule judges each decision by the sign of the edge error, while in the loop the detector's
  threshold sits between −21 and −10 ps at tt (its block bench gives −1.8 ps). An edge in that band counts as a
  wrong correction. The settling runs show the same offset, a lock point near −16 ps at every corner.
- The settling run's reference has the same long cycle before its 200 cycles (180 to 197.2 ns at tt), and
  `loop_settling_start_error_ps` reads 79.3 ps rather than 100 ps, because the start is placed from the source's
  half-swing crossing rather than the buffered edge.
- The trim run enables the DCO at t = 0 while the logic enables it about 6 ns later in the loop deck.

## Attempt 2: a regular reference, the release on a bench edge, and a check run

The change is in bench/loop.py, bench/decks/loop.sp, bench/decks/loop_trim.sp and tests/test_loop.py, and is
described in doc/notes/loop-transistor-start.md (the release on a bench edge). Attempt 1 was not ported, because
its late release fall still slowed the DCO by 0.22% and the 16 preset cycles still ran on the reference. The
reference is now regular from t = 0 in every transistor run. The logic counts its preset cycles on bench pulses
merged into its own clock, and the divider's release comes on one more bench pulse, placed so that the first trip
meets the aim. A DCO start delay sets the phase, a short check run to the first trip confirms it, and the ten-cycle
run takes the check's miss off the delay. The ten cycles start at the sixth reference edge, 60 ns into the run.

Wrong corrections are now judged from the detector's lock point, the mean edge error over the last 100 cycles of
the settling run, instead of from zero. The old count is still printed as `loop_transistor_wrong_signs`.

Whole loop bench on 2a75d0b with the change, `signoff sim build/work/loopstart.toml loop --corner C --out
build/signoff/loopstart_C` for C = tt, ss and ff in parallel, 21 December 2026. The machine was loaded with these
three and other runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| start error (ps) | 11.4 | 6.0 | 10.5 |
| start miss against the aim (ps) | 1.4 | -4.0 | 0.5 |
| worst edge error of the ten cycles (ps) | 37.6 | 68.9 | 68.3 |
| early and late decisions | 7 and 3 | 9 and 1 | 8 and 2 |
| count errors | 0 | 0 | 0 |
| wrong corrections from the lock point | 0 | 0 | 0 |
| detector lock point (ps) | -17.4 | -13.0 | -18.6 |
| wrong corrections by sign alone | 2 | 0 | 1 |
| check run's miss (ps) | 8.9 | -11.0 | 6.5 |
| trim error (ppm) | 4457 | 7005 | 3943 |
| CPU of the transistor runs (s) | 1283 | 1053 | 1537 |
| `loop_cpu_s` | 3272 | 2936 | 3559 |

The ten cycles meet the item at all three corners in this run: each starts within 4.1 ps of its aim, keeps every
edge error within 69 ps, has decisions of both signs, and has no count error and no wrong correction judged from the
detector's lock point (run folders build/signoff/loopstart_tt, build/signoff/loopstart_ss and
build/signoff/loopstart_ff of the worktree loopstart). Judged by sign alone, as before, tt has 2 wrong corrections
and ff 1. Each of them is an edge between the lock point and zero that the detector reads as late (at tt -1.0 and
-10.3 ps against a lock point of -17.4 ps, at ff -9.5 ps against -18.6 ps).

In every corner the edge walks early through the ten cycles, to -38, -69 and -68 ps at tt, ss and ff. The first
logic edge after the release reads late before any trip and raises the fine code by the proportional step (2 LSB,
at tt from 150 to 152), and the DCO is still settling 50 ns after its start, so in the first 10 ns of the ten
cycles it runs at 996.1, 997.0 and 996.6 MHz against 995 MHz. Once the decisions turn early the code drops to its
low step, which holds the DCO at or a little above 995 MHz, and the integral path moves the code by only 1/32 LSB a
cycle in tracking (alpha 2 on six fraction bits). A later start (the eighth reference edge) would give more margin
at about 280 s more CPU a corner. It was not tried.

The other loop figures stay within their rows: `locked_cycles` 129, 127 and 132 (130, 127 and 132 in the clean-clone
run of 951e287), `model_step_error_pct` 0.70, 7.97 and 4.03. `analog_power_mw` rose from 9.91, 9.64 and 10.00 to
10.12, 9.79 and 10.28 mW, because it is read over the ten cycles, which now come 60 to 150 ns into the run while
the DCO still settles, where they came about 200 to 290 ns into it before. We did not break that rise down further.

The CPU figures are from a loaded machine. The settling run, whose deck did not change, took 1.4 to 1.5 times its
time in the clean-clone run of 951e287, so the transistor runs' 1283, 1053 and 1537 s correspond to about 850, 750
and 1110 s on that run's footing, against 1842, 1489 and 2188 s there (doc/notes/loop-bench-cpu.md).

This version should go on main: it is better than main on every figure of the item at every corner, and the bench
ran to its end at all three.

