# DTC: slow at ss, −40 °C and short at ff, 125 °C

Schematics xschem/dtc.sch and xschem/bias.sch (the DTC reference), testbench bench/dtc.py. The attempts behind this note, with their scratch runs, are in runs/attempts/dtc_bias_cold.md.

At the ss_cold crossing (ss, −40 °C, 1.71 V, passives high) the DTC of commit 2a75d0b had a delay at code 0 of 2526 ps and an LSB of 9.18 ps, and at the ff_hot crossing (ff, 125 °C, 1.71 V, passives low) its ramp from code 0 was 1536 ps, short of 1560 ps (doc/crossings.md, run on 99ceb37). The plan wants the delay at code 0 within 2.0 ns and the ramp at least 1.56 ns at every corner and crossing, so the ramp has to stay within about ±5% everywhere.

## Cause

The ramp is the sense threshold times Ctot over the source current. Four parts of the reference chain lost current at −40 °C and ss, and together they took 17% of it against ss at 125 °C:

- The dump switch of the reference (M9, 2 um) no longer emptied the plate into sc_node within phase 2.
- M11 copied the diode M10 with its drain at vbp_dtc, 0.3 V at ss and −40 °C, against the diode's 0.8 V, and lost current to drain-induced barrier lowering.
- The DTC's source units sit behind their cascode near 1.28 V, while the diode M12 in the bias cell had 1.4 V across it, so the units carried 8% less than 57 times M12's current at ss_cold and 3% less at ff_hot.
- vdd less the nfet diode's voltage, which sets the reference current, falls at −40 °C.

The units were never in triode. A wider unit left their current where it was.

The sense inverter added the rest. With a 20 um nfet against a 6 um pfet its threshold sits near an nfet threshold, and at ss and −40 °C both devices are close to their thresholds there, so the output reached mid-supply 85 mV above the DC threshold on the ramp, about 200 ps late.

## Fix

In the bias cell the plate switches are wider (M8 3 um, M9 6 um, M13 3 um), M10 and M11 are low-Vt and 16 by 4 um, so M11 holds its current at a low drain, C3 is 3.2 pF against the larger ripple, and M12 has a cascode of its own (M27, a 57th of the DTC's cascode) so that it sees the units' drain voltage. The reference uses 36 of the DTC's own 1.2 um units. The source units are 8 by 1 um in the DTC and in the bias cell, which halves the current mismatch between M12 and the array.

The sense pull-up is now 40 um, so the threshold sits near vdd less a pfet threshold (0.85 V at tt). It falls at −40 °C and at 1.71 V as the reference current does, so the two track. The fixed ramp plates are 4 of 9.55 um for the higher threshold. Near that threshold the source cascode leaves saturation, and the drain step kicks vbias through the units' overlap capacitance, so the vbias hold cap in the DTC is 3 pF.

## Results

On the schematic with the fix, before the hold cap was raised to 3 pF, the DTC bench through signoff read a delay at code 0 of 1831 ps at tt and 1861 ps at ss, with the memory figure at −1.23 and −2.69 ps and the largest vbias move in a ramp at 1.09 and 1.62 mV (`LAITRO_BLOCKS=dtc,bias signoff sim build/work/dtc.toml blocks --corner C`, 21 December 2026). The memory at ss was over its 2 ps, which is why the hold cap went to 3 pF. With the 3 pF hold cap the memory figure is −0.60 and −1.36 ps and the kick 0.75 and 1.08 mV at tt and ss (the note "DTC" lists every figure).

At the crossings (`python3 -m bench.crossings --blocks dtc`, same day, doc/crossings.md) the delay at code 0 is 1969 ps at ss_cold with an LSB of 7.60 ps, and the ramp at ff_hot is 1716 ps with the top code in use starting at 0.73 of it. Both items are met. tt with passives high now misses instead: its ramp is 1514 ps, so the top code in use starts at 0.82 of it against 0.8. The caps-high corners lose ramp to the large fixed plates and to the reference's 1.2 um units, which move more at the cap corners than the plates, and the ramp window across all seven corners and crossings is only about ±1.3% wide, so lengthening tt with passives high by 3% would push ss_cold and ff_hot past 2.0 ns. A reference whose current follows the sense threshold more closely, such as a switched capacitor charged to an nfet's gate voltage, would widen the window. It needs a loop with its own start-up, and in a first try (runs/attempts/dtc_bias_cold.md, v5) the pfet diode and the two nfets of the loop did not fit in 1.8 V, so the loop railed at tt and at ss_cold.

In the clean-clone CI run of 8db0176 the DTC bench reads a delay at code 0 of 1830, 1861 and 1820 ps at tt, ss and ff, a ramp of 1585 to 1589 ps, and an INL over the codes in use of 0.25, 0.33 and 0.22 LSB. The five mismatch samples at tt give a delay at code 0 of 1792 to 1833 ps, against 1752 to 2049 ps before the fix, but their largest carry step rose to 14.6 ps (10.1 ps before), close to the specification's 15 ps. The mismatch bench does not print the ramp.
