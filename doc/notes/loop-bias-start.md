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
