# DTC bench: time step artifacts

Testbench bench/dtc.py with bench/decks/dtc.sp.

The first DTC bench ran with a 50 ps maximum step. The ramp is linear, so the solver took the whole 50 ps through it, and each trip came from the sense inverter's answer to a ramp sampled every 50 ps. With a 7.8 ps LSB the steps then rippled with a period of about five codes (6.4 to 16.3 ps, against 9.4 to 10.0 ps at 5 ps), which alone missed the 15 ps step row. The bias was also still settling over the first codes.

The bench now settles the bias for 1.5 us with the DTC running and checks that the bias nodes have stopped moving. The sweep then starts from those node voltages and runs every ramp, from 0.2 ns before the start edge to 0.25 ns past the expected trip, at a step of at most 5 ps. The rest of each period runs at up to 50 ps. A uniform 5 ps step would make the sweep several times longer, and ngspice has no step limit that changes with time. So the deck holds a guard, a sine of 22 ps period on a capacitor of its own, switched on through each ramp window, and the truncation error of that capacitor holds the solver's step under 5 ps there. The guard is tied to nothing in the circuit. The bench reads every accepted time point back and fails if any step between a start edge and its out edge exceeds 5 ps (it prints the largest as dtc_time_step_ps). A guard of 30 ps period let a 6.1 ps step through at tt, which the check caught.

The sweep order is code 0 three times, then 255 and 0 again for the memory figure, then every code rising from 1.
