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

## Still open

In the clean-clone run of commit 279fc98 the ten cycles started 20.5 ps (tt) and 20.7 ps (ss) before their aim,
with no count error. After the divider's release, though, the DCO in the transistor run slows by about 1.7% at a
fixed fine code (at ss from 995 MHz just before the release to 978 MHz 100 ns later, read from that run's
`loop.txt`), so all ten decisions read late and the edge walks to +1.45 ns at tt and +0.95 ns at ss. The trim run,
with the divider held, does not show it. What couples the running divider and DTC into the DCO is not found yet.
