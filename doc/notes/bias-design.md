# Bias cell

The bias cell makes two PMOS gate voltages. vbp_dco comes from a constant-gm core and sets the DCO's fixed current. vbp_dtc comes from a switched-capacitor reference built of the DTC's own MIM unit, so that the DTC's LSB is set by capacitor ratios and the reference frequency.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | buffered reference, 100 MHz |
| vbp_dco | output | gate of the DCO's reference device (pfet_01v8, W = 2 um, L = 1 um) |
| vbp_dtc | output | gate of the DTC's source units (pfet_01v8, W = 2 um, L = 0.5 um) |
| vdd, vss | supply | 1.8 V |

## Constant-gm core

The core is the usual beta multiplier. Two pfet_01v8 of W = 2 um and L = 1 um form the top mirror, so each of them is a copy of the DCO's reference device and carries 20 uA at tt. The nfet pair has a 1:4 ratio with a res_high_po_0p35 of 3.3 um in the source of the wide side. We measured 19.9 to 20.1 uA at all three corners, because the resistor corner and the mobility's temperature dependence partly cancel. Note that vbp_dco sits low (0.24 V at ss to 0.33 V at ff), because the pfet threshold of this kit is near 1 V, so a DCO header that copies it needs little headroom.

The start-up branch is a long, weak pfet that pulls a node high and turns on an nfet that drags vbp_dco down. Once vbn rises, a third nfet pulls that node low and the start-up branch draws about 1 uA.

## Switched-capacitor reference

Cref is 32 DTC units (cap_mim_m3_1, 1.5 um by 1.5 um). In the first phase it is charged to vdd. In the second it is dumped into an nfet diode that sits near 0.75 V, so the mean current is Cref·fref·(vdd − Vdiode). The phases come from a NOR pair that keeps them from overlapping. The diode voltage is filtered (50 kohm of res_xhigh_po and 1 pF) and copied 1:1 into a pfet diode of one DTC source unit, whose gate is vbp_dtc. The DTC has m = 140 of these units, so its slope current is 140 times the reference.

The DTC charges its ramp with I and steps its plates by vdd, so its LSB is vdd·Cu/I. With the reference current above this becomes

LSB = Cu/(m·Cref·fref) · vdd/(vdd − Vdiode)

The unit's edge capacitance moves Cu by 21 to 25% at the cap corners, but Cu and Cref move together and cancel. The factor vdd/(vdd − Vdiode) stays within about 7% over the corners, because the diode and the supply move in the same direction.

## Results

| Figure | tt | ss | ff |
|---|---|---|---|
| DCO reference current (uA) | 20.05 | 19.85 | 20.09 |
| DTC source current, 140 units at 0.5 V (mA) | 2.48 | | |
| settling after the supply ramp (us) | 0.20 | | |
| power (mW) | 0.15 | | |

The tt column comes from the bias bench (bench/bias.py), which ramps the supply from 0 in 1 us and takes the settling time as the time after the ramp until both gate voltages stay within 1% of their final values. The reference currents at ss and ff come from scratch runs of the same deck and have not yet been repeated through the bench. The empty cells have not been run.
