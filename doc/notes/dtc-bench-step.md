# DTC bench: time step

Testbench bench/dtc.py with bench/decks/dtc.sp.

The DTC bench times every code with a solver step of at most 5 ps from the start edge to the out edge. The first DTC bench ran with a 50 ps maximum step. The ramp is linear, so the solver took the whole 50 ps through it, and each trip came from the sense inverter's answer to a ramp sampled every 50 ps. With a 7.8 ps LSB the steps then rippled with a period of about five codes (6.4 to 16.3 ps, against 9.4 to 10.0 ps at 5 ps), which alone missed the 15 ps step row.

A uniform 5 ps step would make the sweep many times longer, and ngspice has no step limit that changes with time. So the deck holds a guard: three sines of 34 ps period, 120 degrees apart, each on a 10 fF capacitor of its own and tied to nothing in the circuit. Their truncation error holds the solver's step between 4 and 4.8 ps. The guard window opens 50 ps after the edge of the start source, which is about 90 ps before start crosses mid-supply at every corner, and the guard stops as soon as out has risen past 0.6 of the supply. The window itself closes on the next clear edge, whose breakpoints the solver takes anyway. The rest of each period runs at up to 200 ps.

The bench reads every accepted time point back and fails if any step between a start edge and its out edge exceeds 5 ps (it prints the largest as dtc_time_step_ps), or if an out edge comes within 0.1 ns of the end of its window.

The first guard was a single sine. With a 30 ps period it let a 6.1 ps step through at tt. With 22 ps it held the step near 3.1 ps inside the ramps (the clean-clone CI run of commit 279fc98 at tt), far below the 5 ps needed, because the truncation error of one sine passes through zero twice a period and the period had to be short enough for those moments. With three phases one of the sines is always near its steepest, so the step stays even and the period can be longer.

The sweep order is 29 periods of code 0 that are dropped (see the note "DTC bench: warm-up before the memory figure"), code 0 three times, then 255 and 0 again for the memory figure, then every code rising from 1. The settling run before it is described in dtc-bench-cpu.md.
