# Closed loop too slow on transistors alone

The first closed-loop deck put every analog block on transistors with the logic in d_cosim. At tt it has about
5,300 circuit equations, and 250 ns of simulation took 720 s with the default solver and a 20 ps step limit, which
is about 2.9 s of CPU for each nanosecond. With KLU (`.option klu`) a 30 ns probe went from 62 s to 38 s, so the
whole 220-cycle sequence would still need close to an hour at one corner. Most of the time is spent loading the
device models (three Newton iterations a step on average), not solving the matrix.

Because that is over the 30 minutes a corner that the specification allows, the loop bench uses its two-run form.
The settling run keeps the reference buffer, bias, DTC, BBPD and PFD on transistors and replaces the DCO and
divider with behavioural models fitted at the corner (a d_osc through the DCO bench's band table, and a divider in
the cosim library with the transistor divider's latency). The transistor run has every block on transistors for
ten reference cycles, started in lock 10 ps late (loop-transistor-start.md), and checks the divider's count and
the sign of each correction.

The model is compared with the settling run on the same sequence, with the loop bench's own band table, its
two-point DTC line, its presets and its divider latency. The model counts its cycles from 0, so its reference step
lands on the 61st edge where the settling run's lands on the 60th. The first comparison took both steps at the 60th
edge, found no step in the model's errors there and stopped the bench. Each step correction is now measured from
its own first stepped edge.
