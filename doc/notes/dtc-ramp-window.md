# DTC: the delay at code 0 and the top codes in use

Schematic xschem/dtc.sch, testbench bench/dtc.py. The attempts behind this note are recorded in runs/attempts/dtc_t0.md and runs/attempts/dtc_inl_used.md.

The plan asks three things of the code-0 ramp at every corner. Its delay must stay within 2.0 ns, so the modulus register's clock comes late enough after the logic's outputs. The ramp alone must last at least 1.56 ns, so that the loop's top code (1250 ps/LSB) starts at most 0.8 of the way to the threshold. And the range must reach 1.3 ns. The delay at code 0 is the start path (start to the reset's release), the ramp, and one NAND after the sense.

## Why the window was missed

The ramp time is Vth·Ctot/I and the LSB is vdd·Cu/I, and both follow the bias cell's switched-capacitor reference. With the fixed part of Ctot built of the same 1.2 um units as the code bank, the ramp spreads exactly as the LSB does, 19% from ss to ff (1882 ps against 1576 ps). Holding 1.56 ns at ff then puts the ramp at ss near 1.86 ns, and with 350 ps of start path the delay at ss comes out at 2.23 ns.

Part of that spread is the cap corner. The cap model adds a fixed edge to each side, so small units move more than large ones:

| Capacitor | caps high | caps low |
|---|---|---|
| DTC unit, 1.2 um | +27.7% | −23.1% |
| reference unit, 1.5 um | +24.7% | −21.0% |
| plate of 11.6 um | +13.5% | −12.5% |

The reference current follows Cref, so against it a large plate is 9% smaller at caps high and 11% larger at caps low. At ss (caps high, slow, hot) the LSB is long, and at ff (caps low) it is short, so a fixed cap of large plates works against the rest of the spread.

## What closes it at tt, ss and ff

The change of runs/attempts/dtc_t0.md (attempt 1), now on the schematic, replaces the 338 fixed units by four plates of 11.6 um (1.10 pF at tt). The code bank keeps its 1.2 um units, so the unit charge stays at 6.6 fC and the LSB is unchanged. The ramp spread from ss to ff falls to 3%, and the ramp can sit near 1.63 ns everywhere. It also makes the start path faster (wider start_b pull-down, start_i pull-up and idle pull-down stack), and the delay outside the ramp falls by 35 ps at tt and 64 ps at ss.

The scratch bench (every 8th code, see the attempt records) gives, for that copy:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| delay at code 0 (ps) | 1878 | 1948 | 1832 | at most 2000 |
| ramp of code 0 (ps) | 1630 | 1664 | 1617 | at least 1560 |
| start of the top code in use, share of the ramp | 0.76 | 0.75 | 0.77 | at most 0.8 |
| LSB over the codes in use (ps) | 6.91 | 7.59 | 6.42 | 5.5 to 8 |
| INL over the codes in use (LSB) | 0.32 | 0.16 | 0.59 | within 1 |
| power of the DTC (mW) | 2.06 | 2.12 | 1.94 | at most 3 |

The whole DTC bench with its warm-up (see the note "DTC bench: warm-up before the memory figure") gives, on the schematic with this change, a delay at code 0 of 1881, 1947 and 1838 ps, a ramp of 1633, 1663 and 1624 ps and an INL over the codes in use of 0.16, 0.15 and 0.21 LSB at tt, ss and ff (the Results of the note "DTC" list every figure).

Note that the ramp now moves with the cap corner on its own. At tt with passives high it is 1596 ps and with passives low 1684 ps (both within the window), where the unit-built ramp moved by about 1%. The compensation relies on the corners pairing caps high with slow silicon.

## Why the top codes flattened

The top codes tripped late because of the sense node, not the plates. The plate step lifts the ramp by up to 0.55 V in about 100 ps, and through the sense nfet's gate-drain capacitance it kicks sensed_b above vdd. With a 0.42 um pull-up the node then takes a few hundred picoseconds to come back to where a slowly rising ramp would have left it. At ss, code 176 found sensed_b at 1.32 V when the ramp passed 0.74 V, where code 0 had 1.05 V, so it tripped 18 mV higher on the ramp. The less time between the plate step and the trip, the larger the error, which is why it grows with the code. At the same time the plates themselves need to be settled to about 0.1% by the trip, because 1% of the MSB plate's swing is 1.5 LSB.

On the schematic the sense is a 6 um pfet against a 20 um nfet (DC threshold 0.73 V at tt), which pulls the node back quickly. The NAND pull-downs and plate pfets of bits 2 to 7 are doubled and the idle_b inverter is 30/15 um, so at ss the MSB plate is at 99.9% of vdd 280 ps after the release instead of 444 ps. The curve then holds to within 0.6 LSB of its line up to a start share of 0.8, and bends only above code 200 at ss and 216 at ff.

A cascode on the sense nfet made things worse (2.4 to 3.0 LSB). It keeps the kick off sensed_b, but the node between the two nfets then integrates the nfet's small current as the ramp approaches the threshold, so the trip depends even more on the ramp's history.

## Crossings

The crossings were run with the scratch bench on the schematic and on the proposed copy. The schematic misses at three of the four (a delay at code 0 of 2944 ps at ss and −40 °C and 2094 ps at tt with passives high, and an INL of 13.4 LSB at ff and 125 °C). The copy passes at tt with passives high and low, and misses at the other two:

| Figure | ss at −40 °C | ff at 125 °C | Limit |
|---|---|---|---|
| delay at code 0 (ps) | 2532 | 1777 | at most 2000 |
| ramp of code 0 (ps) | 2200 | 1532 | at least 1560 |
| LSB (ps) | 9.21 | 6.13 | 5.5 to 8 |
| INL over the codes in use (LSB) | 0.06 | 0.43 | within 1 |

At ss and −40 °C the source units lose their headroom. vbias sits at 0.315 V, so the units need 1.40 V of gate drive, and the cascode (gate at vss) holds their drains at 1.26 V, which leaves 0.45 V across them. They are in triode, the DTC's current falls short of 57 times the reference, and the LSB comes out at 9.2 ps. No sizing of the ramp cap can bring that delay under 2.0 ns while ff at 125 °C keeps 1.56 ns of ramp. The fix belongs to the mirror: a source unit (and the bias cell's matching diode) with less gate drive, which is a change to the bias cell, or a ramp threshold that follows vdd − Vdiode of the reference. At ff and 125 °C the ramp is 28 ps short. Sizing the plates for it would leave about 10 ps of margin at ss, so we kept the sizing centred on the three corners.

## Memory

The bench's memory figure (code 0 after 255 less code 0 after 0) read −1.81, −1.96 and −1.48 ps at tt, ss and ff on the schematic with this change, close to its 2 ps limit. Most of that was the bench's own drift at the start of the sweep, and the memory itself is −0.2 to −0.4 ps. The bench now runs a warm-up before the lead-in and reads −0.16, −0.35 and −0.19 ps (see the note "DTC bench: warm-up before the memory figure"). The crossings have not been run on the bench with the warm-up.
