# Loop runs started with an unsettled bias

The bias cell's switched-capacitor reference charges about 2.6 pF of filter through a diode-connected device and
takes about 0.5 us to settle. The first settling run started from zero, and at 200 ns the DTC current was still
too small for the ramp to trip, so no divided edge reached the detector.

The loop bench now takes the bias cell's node voltages at the end of its DTC fit (after 0.5 us of settling at the
same corner) and starts every loop run from them with `.ic`, which is the preset voltage start that the loop
bench's sequence calls for.
