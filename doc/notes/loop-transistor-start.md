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
2. A transistor run with the trimmed code, the same reference edges and the same start state gives the first trip,
   and the ten cycles are aimed from it, 10 ps late, so they start in lock and show decisions of both signs.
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

## A regular reference into the ten cycles

The fix belongs in the bench, and it was not built. On a regular reference the first trip comes a fixed time after
the release, set by the divider's first count and the DTC's delay (about 11.7 ns at tt), and that puts it about
2.6 ns before a reference edge, give or take one DCO period for the DCO's phase at the release. We propose:

1. Keep the reference regular through the release and the ten cycles, and hold the release cycle high for about
   2.6 ns longer, so that the logic edge that releases the divider moves later without a long cycle. The
   switched-capacitor references take one charge per cycle whatever the duty cycle, as long as the charge moves
   in the shorter low phase, which needs checking. The reference edge between the release and the first trip
   then clocks the logic once more, as it does in lock.
2. Set the DCO's phase with a bench delay on its enable. The DCO's edges then move with the delay, and the first
   trip with them, while the release stays between the same two DCO edges.
3. Aim as now, from a run with the same reference up to the first trip.

The 20 ps early start above was not examined. The aim run has no reference edge near its first trip and the
ten-cycle run has one 10 ps before it, so the detectors' load on `dtc_out` is one place to look.
