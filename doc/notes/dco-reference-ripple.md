xschem/bias.sch, xschem/dco_output.sch; testbench bench/dco.py (decks dco_bands, dco_dynamics)

# DCO frequency carried the reference's ripple

## Symptom

The first band table with the switched-capacitor reference had band steps that alternated in size, for example
16.7, 23.7, 18.8 and 25.3 MHz from band 18 to 22 at tt, where a binary bank gives steps that grow smoothly. In
the dynamics run the frequency swung by 3.8 MHz peak to peak (0.38%) with a period of exactly 10 ns.

## Cause

The DCO's reference dumps one packet of charge into its diode every reference cycle. Behind the bias cell's
smoothing and gate capacitor, vbp_dco still carried about 2% of current ripple, and the gate-line driver's own
pole (near 10 MHz) took only a factor of four off it. The sweep holds each band for 5 ns, so odd and even bands
were read in opposite halves of the reference period.

## Fix

dco_output filters vbias with 50 kohm of res_xhigh_po and a 1 pF gate capacitor before its input copy. The
band steps at tt now grow smoothly (18.9, 19.8, 20.5, 21.3 and 22.8 MHz from band 17 to 22 at fine 0). The
filter's node settles with a 50 ns time constant, so a run that starts it from vbias at one instant crept by
about 0.3% over the first 100 ns in the DCO bench at tt. The DCO decks therefore also start the filter node and
the gate line from the bias run, which loads vbp_dco with a dco_output leaf.
