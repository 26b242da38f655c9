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
