# DTC: the delay at code 0 and the top codes in use

Schematic xschem/dtc.sch, testbench bench/dtc.py.

The plan asks three things of the code-0 ramp at every corner. Its delay must stay within 2.0 ns, so the modulus register's clock comes late enough after the logic's outputs. The ramp alone must last at least 1.56 ns, so that the loop's top code (1250 ps/LSB) starts at most 0.8 of the way to the threshold. And the range must reach 1.3 ns. The start path (start to the release of the reset) and the sense path (threshold to out) come on top of the ramp, about 0.28 ns together at tt and 0.35 ns at ss.

The ramp time is Vth·Ctot/I, and it follows the LSB, which the bias cell's switched-capacitor reference sets. The LSB comes out 18% larger at ss than at ff (7.58, 6.92 and 6.44 ps at ss, tt and ff), partly because the DTC's 1.2 um unit and the reference's 1.5 um unit don't follow the cap corners exactly (about 5%) and mostly because the reference current and its mirror move with the corner. A sense threshold set by the nfet takes out the part that comes from the supply. What is left is wider than the window between 1.56 ns of ramp and 2.0 ns of delay.

We sized Ctot so that the ramp and the range hold with margin and the delay at code 0 sits near 2.0 ns at tt. At ss the delay at code 0 is then 2.23 ns, 0.23 ns over. The ramp (1.74 ns at tt, 1.88 ns at ss, 1.58 ns at ff) and the start share of the top code (0.71, 0.66 and 0.78) hold, ff with little margin.

The top codes still flatten. Above about code 150 at tt the plates and the sense inverter's soft transition overlap, the trip comes early against the line, and the INL over the codes in use is 1.19 LSB at tt, 1.36 LSB at ss and 1.51 LSB at ff against 1. Larger plate drivers made no difference in a scratch run, so the sense is the part to sharpen next (a second gain stage, or a longer nfet).

What would close the delay at ss is a smaller spread of the LSB. A plate swing taken from the same reference as Cref (vdd less the reference's diode voltage, driven from a low impedance) would remove the supply and the diode from the LSB and would also halve the unit charge. The bias cell is outside this block, so this is left open.
