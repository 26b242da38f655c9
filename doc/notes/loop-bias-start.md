# Loop runs started with an unsettled bias

The bias cell's switched-capacitor reference charges about 2.6 pF of filter through a diode-connected device and
takes about 0.5 us to settle. The first settling run started from zero, and at 200 ns the DTC current was still
too small for the ramp to trip, so no divided edge reached the detector.

The loop bench now takes the bias cell's node voltages at the end of its DTC fit (after 0.5 us of settling at the
same corner) and starts every loop run from them with `.ic`, which is the preset voltage start that the loop
bench's sequence calls for.

With the DCO's own switched-capacitor reference (see bias-design.md), the state must also be taken at the right
phase of the reference. The bench now takes the nodes 0.5 ns after a reference edge, with the DCO's input filter and
gate line included and loaded as in the loop, and every loop run starts with the reference high, falling half a
period before its first rising edge (loop-transistor-start.md).

## Start state from a coarse-step bias run

The 0.5 us of settling in the DTC fit run was not enough. In the clean-clone run of commit 279fc98 at tt the DCO's
input filter (`vbias_filtered`) and gate line were still falling by 1.6 mV and 0.9 mV over the last 40 ns of that
run, and they were handed to the loop runs at 249.43 mV and 482.93 mV. Every loop run then started with its DCO
still creeping.

The DTC fit now runs its deck twice. The bias run (`loop_dtc_bias`) has a 1 ns step, starts from the DCO bench's
settled bias (`loop_dco_bias`, 1.5 us at a 1 ns step with a stand-in for the DTC) and runs 0.6 us, and its nodes
0.5 ns after the last reference edge are the start state of every loop run. The fit run (`loop_dtc`) starts from
that state and measures codes 0 and 128 after 40 ns at its 10 ps step. Its own nodes are not used for the start
state, because its start from the `.ic` values disturbs the bias again, and 40 ns is too short for that to settle.
A 1.5 us bias run from zero, made while choosing the settle and not kept, agreed with the 0.6 us run within
0.01 mV on every node.

In the loop bench at tt (`signoff sim build/work/loop.toml loop --corner tt`, 20 December 2026) the start state
has `vbias_filtered` at 247.00 mV and the gate line at 481.52 mV, 2.43 mV and 1.41 mV below the old state. The DCO
in place still creeps up by about 0.3% over the trim run's 285 ns (988.8 MHz at 40 ns to 991.7 MHz at 250 ns, in
20 ns windows, against 986.0 MHz to 991.5 MHz in the run of 279fc98), so the old start state was only part of
that creep.
