# DTC layout

Layout script layout/dtc.tcl (`make layout`), configuration signoff/dtc.toml, testbench bench/dtc.py (through bench/dtc_alone.py in signoff/dtc.toml and through the blocks bench in signoff/laitro.toml).

The DTC is drawn by one Magic script from kit devices and kit standard cells. `make layout` runs it in about a second and writes build/layout/dtc.mag and dtc.gds, which are never committed. The cell is 420.5 um by 95.9 um (40,326 um², signoff's dtc.area_um2), and doc/plots/dtc_layout.png is drawn from the GDS by doc/plots/dtc_layout.py.

![DTC layout](../plots/dtc_layout.png)

## Placement

Every transistor sits in one row, with its gate pad on the left, its drains strapped on metal 1 above it and its sources below. A tap on its right ties its body, and each pfet has its own n-well. Above the row runs a channel of metal 3 tracks, one net a track, where nets that do not overlap share a track. Each terminal rises to its track on its own metal 2 stub, and the script stops with an error if two stubs of different nets come closer than their pads allow. Under the row lie the supply straps, vdd on metal 3 and vss on metal 2, each 2 um wide, and every source strip of a supply-side device drops straight into its strap. The straps carry the 1 mA of the source and the plate drivers' edges (the MSB plate, about 0.7 pF with its wiring, swings to vdd early in each ramp).

From left to right the row holds:

| Group | Devices | Why there |
|---|---|---|
| source | M80, 57 units of 8/1 in one diffusion, a shorted dummy finger at each end, an n-tap guard ring | away from the switching logic, under its own hold capacitor |
| latch and clear pulse | x1 to x3, x30 to x40 | next to the sense and start path, so sensed_b, idle and wipe_b stay short |
| start path | M1 to M12, pfets and nfets side by side | the AOI and its idle node are in the delay at code 0 |
| ramp group | M81 cascode, M83 and M84 sense, M82 reset | next to the bank's ramp spine |
| plate drivers | the NAND pair and inverter of each bit, bit 0 first | under the bank, so the plate tracks are short |
| code inverters | x10 to x27 | the code settles long before start |

The capacitors sit above the channel. The vbias hold capacitor (15 plates of 10 um, vdd below) is over the source units, and its top drops onto the source gate's own stub, so vbias never shares the channel with a switching net. The four fixed plates of 9.55 um share one vss bottom plate next to the bank.

## Bank

The 255 units of 1.2 um are a 16 by 16 array at 3.8 um by 3.2 um, inside a ring of 68 dummy units whose top and bottom plates are tied together and to vss. A unit and its mirror through the centre of the array take the same bit, so every bit from 1 up has its centroid at the centre. Within that rule an ordered-dither value spreads each bit over the array, bit 7 on a checkerboard and each lower bit evenly over what is left. Bit 0 is a single unit and its mirror is left empty.

Each column has eight lanes of metal 2 under it, one for each bit it holds, running from the bit's top unit down into the channel, where the eight plate tracks lie on every other track next to the bank. A unit's bottom plate is metal 3, wide only along its row of lane vias, and its top plate is tied along the row by a metal 4 strip. The strips cross no plate but their own, so the parasitic from the ramp to each plate grows with its number of units and scales the LSB without bending the curve. Lanes 7 and 6 are kept apart by lane 0, which only one column uses.

The ramp leaves the bank through a metal 4 spine between the dummy column and the first column, and a short metal 4 bus takes it over the channel to the ramp group. It crosses no plate line, and its stubs cross only the few tracks of the ramp group's own nets.

A plate driver's drain stub must rise past the bank's lines into its plate track, so the script moves each inverter right until its drain strap reaches a gap between two columns or a lane of its own bit.

## Checks

`signoff run signoff/dtc.toml --only drc,lvs,pex` takes about 25 s: Magic's full rules and the kit's KLayout deck find nothing, netgen matches the layout to build/netlist/dtc.spice, and extraction is capacitance only. `signoff extract signoff/dtc.toml dtc` alone takes about 5 s. LVS matches whether or not the netlist's MIM lines carry `mult`, because only `m` multiplies there. The schematic's three wire estimates (40 fF on the ramp, 15 fF and 8 fF on plates 7 and 6) are ideal capacitors, which LVS refuses, so they have come out of xschem/dtc.sch. The benches now see the extracted wiring in their place.

The drawn DTC's flat netlist no longer brings the kit cells that the benches' decks use to drive and load the blocks (inv_2, inv_4), so both configurations include the kit's standard-cell netlist in every simulation. Parsing it adds about 0.05 s to a deck.

The layout fault, tests/faults/dtc_layout_short_line.patch, lets the search for each bit's top unit in a column stop one row short. The units of row 15 keep their vias but reach no line, and LVS reports 15 floating bottom plates.

## What extraction changed

Extraction gives the ramp 176 fF of wiring in place of the schematic's 40 fF estimate: 79 fF to vss, most of it by a rough count of edges from the row strips over the field between units, 87 fF to the plates, 0.33 to 0.40 fF for each unit of each bit, 6.6 fF to the cascode's source and under 3 fF to the sense and reset nets. The part to the plates adds about 9% to each unit, so the LSB grows by as much, and the whole adds about 8% to the ramp's capacitance, so the ramp from code 0 grows with it. The start path and the output NAND add another 100 ps to the delay at code 0 through their own wiring (idle 35 fF, sensed_b 34 fF, idle_b 82 fF). The plates carry 13 to 58 fF of wiring for bits 0 to 3, three to four times their own units. The top codes trip a few hundred picoseconds after the plates step, and the large steps all sit at the carries into bit 2 above the codes in use, which we take for plates 0 and 1 that have not yet settled.

| Figure | Schematic tt | Extracted tt | Schematic ss | Extracted ss | Schematic ff | Extracted ff | Limit |
|---|---|---|---|---|---|---|---|
| range (ps) | 1486 | 1623 | 1440 | 1564 | 1543 | 1694 | at least 1300 |
| largest step (ps) | 7.22 | 21.2 (code 208) | 8.22 | 29.2 (code 192) | 6.72 | 16.4 (code 208) | at most 15 |
| largest step over the codes in use (ps) | | 12.1 | | 20.9 | | 13.4 | |
| delay at code 0 (ps) | 1830 | 2112 | 1861 | 2167 | 1820 | 2086 | plan: at most 2000 |
| ramp of code 0 (ps) | 1585 | 1759 | 1585 | 1760 | 1589 | 1740 | plan: at least 1560 |
| LSB over the codes in use (ps) | 6.82 | 7.41 | 7.13 | 7.55 | 6.51 | 7.28 | plan: 5.5 to 8 |
| INL over the codes in use (LSB) | 0.25 | 0.94 | 0.33 | 1.45 | 0.22 | 1.56 | plan: within 1 |
| top code in use | 183 | 168 | 175 | 165 | | 171 | |
| code 0 after 255 less after 0 (ps) | −0.60 | −0.67 | −1.36 | −1.28 | −0.37 | −0.39 | plan: within 2 |
| largest move of vbias in a ramp (mV) | 0.75 | 1.40 | 1.08 | 1.97 | | 1.47 | under 2 |
| power at 100 MHz (mW) | 2.13 | 2.35 | 2.28 | 2.46 | 2.01 | 2.29 | plan: at most 3 |

The schematic's figures are those of the clean-clone CI run of commit 8db0176, which the README gives. The extracted ones come from `signoff run signoff/dtc.toml -j 2` on commit f78a90a (run folders build/signoff/dtc/spec/dtc/CORNER), whose bench is the DTC bench of the blocks bench. The tt run of the blocks bench on the same layout, `LAITRO_BLOCKS=dtc signoff sim signoff/laitro.toml blocks --corner tt --out build/runs/laitro_dtc_tt4`, gave the same figures as the tt corner of that run. That run ends SIGNOFF FAIL on its one row alone, which signoff judges "met on the schematic" because the bias cell that feeds the bench has no layout. The DTC bench took 908 s, 898 s and 899 s of CPU at tt, ss and ff in that run, and the whole run 2,739 s (45.5 minutes), with other jobs sharing the machine.

So the range holds with margin at every corner and the LSB stays inside the plan, but the largest step misses the specification's 15 ps at every corner, above the codes in use at tt and ff and just inside them at ss, and the delay at code 0 and, at ss and ff, the INL over the codes in use miss the plan. The step and the INL come from the small plates' wiring. Their drivers (a 0.5 um to 8 um pfet for bits 0 to 3) were sized for their units alone, so the remedy is either drivers sized for the drawn load, which is a change to the schematic, or a bank whose plate lines are much shorter. The delay at code 0 needs 90 to 170 ps from less ramp capacitance or a faster start path.

Earlier placements, in the runs build/runs/laitro_dtc_tt and laitro_dtc_tt3 of the same blocks bench, put the plate drivers of bits 0 to 3 at the far end of the row (tt: largest step 21.3 ps, INL over the codes in use 0.88 LSB, delay at code 0 2111 ps) and, before that, the whole row in one long channel with the sense and latch cells 300 um from the ramp group (tt: largest step 38.7 ps, INL 1.80 LSB, delay at code 0 2320 ps, vbias kick 7.8 mV from 42 fF of coupling to start and start_b).

The note "DTC layout: the clear pulse did not reach the output latch" records a failure of an earlier placement.
