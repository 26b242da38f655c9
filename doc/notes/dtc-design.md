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

The output latch is cleared by a pulse made from the rising edge of clear by two dlygate4sd1_1 in series. It is about 0.18 ns wide at ff and 0.32 ns at ss, which is long enough for the nor2_2 to flip the latch at -40 C. A trip that comes while the clear pulse is still high drives out high at once and is held when the pulse ends, so a trip 0.5 ns after the clear edge is never lost.

## Hazards

Turning the source switch on lifts the source node of the current source by about 0.3 V, which couples into vbias through the gate capacitance of the 280 um of source devices. vbias rises by 50 to 75 mV at the start of every ramp and stays there for its length, so it acts as a fixed gain error. The bench therefore runs the DTC during the whole settling time, because the mean of vbias moves by several millivolts when the DTC starts running.

## Results

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| range, code 0 to 255 (ps) | 1980 | 2163 | 1912 | at least 1300 |
| largest step (ps) | 15.5 | 18.9 | 20.2 | at most 15 |
| LSB, end points (ps) | 7.76 | 8.48 | 7.50 | 7 at tt, 5.1 to 15 |
| INL (LSB) | 35.3 | 30.7 | 39.5 | within 1 (stretch) |
| slope sign | −1 | −1 | −1 | −1 |
| delay at code 255 (ps) | 896 | 1197 | 697 | t0 at most 400 |
| power of the DTC and the bias cell at 100 MHz (mW) | 0.67 | 0.75 | 0.62 | 1.2 |

These figures come from the DTC bench (bench/dtc.py) through signoff. The bench starts the DTC every 10 ns, also during the 0.5 us in which the bias settles, and steps the code by one each period from 0 to 255. dtc_t0_ps is the delay at code 255, the least delay. The crossings have not been run with this version.

The curve is linear to within a few LSB up to about code 150 and then flattens, so the INL and the delay at full code both miss. The plates of the upper bits are still rising when the ramp reaches the threshold, and the logic from start to the ramp and from the sense to out adds about 0.45 ns. Faster plate drivers and a shorter start path are the next step. Note also that one step near the top of the code range is positive (6 to 8 ps), so the curve is not monotonic there.

The largest step at tt and ss is between codes 0 and 16. The bias has not quite settled when the sweep starts, and the delay at code 0 is still falling by about 10 ps per period at ss (3 ps at tt), which adds to every early step. The solver also scatters each delay by up to 3 ps between runs that differ only in the output latch, so a step limit of 15 ps is within the noise at tt. A tighter reltol in the deck, or a longer settling time before the sweep, would separate the two.
