# DTC: the source switch kicked the bias line

Schematic xschem/dtc.sch, testbench bench/dtc.py.

In the first cut a 60 um pfet switched the source devices on at each start edge and off after the trip, to save current between ramps. Turning it on lifted the sources' common node by about 0.3 V, which coupled through the gate capacitance of 280 um of source devices into vbias. vbias moved by 80 to 86 mV in every ramp and came back with a time constant of about 26 ns. The ramp current was 1.08 mA against 2.48 mA static, and each delay depended on the codes before it, so code 0 right after code 255 came 70 ps late.

We now keep the source conducting all the time and steer its current. A cascode (pfet_01v8, W = 40 um) with its gate at vss sits between the sources and the ramp, and between ramps the reset nfet takes the whole current to ground. The sources' drain stays near 1.1 V through the cycle, so neither the reset nor the ramp reaches vbias. The price is the current between ramps, which we paid for with a smaller unit (1.2 um instead of 1.5 um). The DTC now draws 1.98 mW at tt in the bench.

The bench prints the delay of code 0 right after code 255 less that of code 0 after code 0 (dtc_memory_ps, limit 2 ps) and the largest movement of vbias during any ramp of the sweep (dtc_kick_mv, limit 2 mV). Their values at each corner are in dtc-design.md.
