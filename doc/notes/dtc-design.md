# DTC

The DTC delays the retimed divider edge by t0 − code·LSB. A ramp node is held at ground between edges. At the rising edge of start the reset opens, the bottom plates of a binary MIM bank step from 0 to vdd according to the code, and a PMOS current source charges the whole bank at a constant slope. An inverter senses the threshold crossing, which sets the output latch and resets the ramp.

## Ports

| Port | Direction | Function |
|---|---|---|
| start | input | retimed divider edge, the rising edge starts the ramp |
| code0 to code7 | input | delay code, delay falls as the code rises |
| clear | input | logic clock, its rising edge clears out |
| vbias | input | vbp_dtc from the bias cell |
| out | output | dtc_out, latched |
| trip | output | unlatched threshold pulse for the PFD and the arbiter |
| vdd, vss | supply | 1.8 V |

Every input enters through the block's own inverter.

## How the delay is set

The ramp node holds the top plates of 255 + 110 units of cap_mim_m3_1 (1.5 um by 1.5 um, Cu = 5.45 fF at tt) plus the parasitics of the switches and the sense inverter, Ctot in total. Stepping the plates of code units by vdd lifts the ramp by code·Cu·vdd/Ctot, and the source current I then takes it to the threshold Vth. So the delay is

delay = (Vth·Ctot − code·Cu·vdd)/I + logic delay

and the LSB is vdd·Cu/I, whatever Ctot is. The current comes from 140 pfet units (W = 2 um, L = 0.5 um) that copy the bias cell's switched-capacitor reference, so the LSB follows Cu/Cref and the reference frequency rather than the MIM corner (see the bias cell's note). The 110 fixed units keep the ramp's starting point at the full code below the threshold at every corner.

Only the final plate voltages matter, since the charge on the ramp node is conserved. The plate drivers must still finish before the earliest trip, or the highest codes are compressed.

## Sequencing

The start edge is turned into a pulse of about 0.6 ns by a dlygate4sd3_1, which sets a NOR latch. The latch output (idle) releases the reset nfet, enables the plate drivers and, through two inverters, turns on a 60 um source switch in series with the current source. The current source is switched off between ramps to save about 2 mW, and the switch sits on the source side because a drain-side switch would not conduct with the ramp near ground.

The sense inverter has a strong pfet, which puts its threshold near 1.0 V at tt. Its output (stop) resets the run latch and sets the output latch. The run latch then resets the ramp, the plates fall, and the trip pulse ends after about 0.3 ns. The ramp is back at ground well within 6 ns.

The output latch is cleared by a pulse of about 0.2 ns made from the rising edge of clear. A trip that comes while the clear pulse is still high drives out high at once and is held when the pulse ends, so a trip 0.5 ns after the clear edge is never lost.

## Hazards

Turning the source switch on lifts the source node of the current source by about 0.3 V, which couples into vbias through the gate capacitance of the 280 um of source devices. vbias rises by 50 to 75 mV at the start of every ramp and stays there for its length, so it acts as a fixed gain error. The bench therefore runs the DTC during the whole settling time, because the mean of vbias moves by several millivolts when the DTC starts running.
