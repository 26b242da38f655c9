# Settling run started on a regular reference

Testbench bench/loop.py with bench/decks/loop_settling.sp; bench `loop`.

The settling run used to let the logic count its 16 preset cycles on the reference and then place the run's
200 cycles after a long reference cycle (180 to 197.2 ns at tt), so that its first trip came 100 ps after a
reference edge. The bias cell's switched-capacitor references saw that long cycle, as the transistor runs once did
(loop-transistor-start.md). The settling run now starts like the transistor runs: the reference is regular from
t = 0, the logic counts its preset cycles on bench edges merged into its own clock, and one more bench edge releases
the divider. A first run to the first trip (`settling_first`, about 20 s of CPU) gives the time from the DCO edge
that the divider takes to the trip, and the settling run delays the fitted DCO's output so that an edge falls where
the first trip comes 100 ps after the sixth reference edge. The bench checks that the settling run's divider took
that edge and prints the delay (`loop_settling_dco_shift_ps`) and the miss (`loop_settling_dco_edge_miss_ps`). The
release run is no longer needed.

## What failed first

The first version set the DCO's phase with the d_osc's `init_phase`. It missed its aim by 80 ps at tt, because
d_osc does not carry its initial phase through a change of its control: the logic changes the DCO's code when it
loads its presets, and after that change the edges had moved by about half of what the phase asked for.
`tests/cases/d_osc_phase.sp` shows it on a bare d_osc at 0.5 and then 1 GHz, where 0, 90 and 180 degrees move the
sixth edge to 8.025, 7.895 and 8.525 ns. A delay on the d_osc's output moves every edge by exactly the delay, so the
bench now uses that. The delay also holds back the DCO's response to a code change by under one DCO period, which
is under 1 ps of phase for the loop's fine steps.

## Result

Loop bench at tt on 5369eb5 (`signoff sim signoff/laitro.toml loop --corner tt --out build/signoff/loop3_tt`,
21 December 2026): the settling run started 96.0 ps late against its +100 ps aim, with the DCO delayed by 88.6 ps
and its edge where planned. It held 129 cycles in lock (130 in loop2_tt with the long reference cycle),
`model_step_error_pct` read 7.87% (2.62%), and the detector's lock point was −30.33 ps (−30.25 ps). `settling_first`
took 12 s of CPU and the release run is gone. ss and ff were not run.
