# Divider

The divider counts 8 + modulus DCO cycles between rising edges of `out`, for a modulus of 0 to 7. Three TSPC 2/3 cells form a Vaucher chain clocked from the DCO. A retiming cell gives `out` an edge tied to a DCO edge, synchronises the reset, and clocks a static 3-bit modulus register, so each divider edge takes the modulus for the period it starts. The whole block draws about 0.34 mW at 1.0 GHz at tt.

## Chain

Every cell holds three TSPC flops on its own input clock:

| Flop | Next state |
|---|---|
| count | NOT(count OR (count_last AND swallow)) |
| count_last | count |
| mode_b | NOT(mode_in AND count) |

`swallow` is mode AND the cell's program bit. Normally count toggles, so the cell divides by two. Once per output period the mode input from the next cell is high while count is high, mode rises for one input cycle, and if the program bit is set count stays low for one extra input cycle. Cell i therefore adds 2^i DCO cycles when bit i is set. The last cell's mode input is tied high, and each cell's buffered count clocks the next cell.

Cell 0 runs at the full DCO rate, so its count path is the widest: the three-high pull-up of its first stage and the two-high output stage are sized for 1.6 GHz at ff and 1.4 GHz at ss. Each stage keeps its clock device next to the stage output. A data input that changes while the clock is high then can't share the charge of the upper stack nodes with the output node.

## Retiming and modulus timing

The cells read their program bits on the first and second DCO edges after mode0 rises, so a register clocked by a late copy of mode0 would be too slow for cell 0. We therefore predict the mode0 edge one DCO cycle ahead. The flop `early` in the retiming cell takes mode2 AND count1 AND NOT count0 at each rising clk edge. That gate is true for exactly one cycle per period, so `early` is high in the cycle before mode0 rises. The flop `late` samples early on the falling edge, and the flop `retime` samples late_b on the next rising edge, so `out` rises on the same DCO edge as mode0 and stays high for one DCO cycle.

The modulus register is clocked by `load`, which is the output of `late` and comes half a DCO cycle before `out`. The new program bits then reach the cells about 1.5 DCO cycles before cell 0 reads its bit. A modulus that changes at any time between two divider edges is taken at the next edge and sets exactly the period that edge starts. For example, with a divider edge at 0 ns and a modulus change from 2 to 5 at +5 ns, the period from the next edge (+10 ns at 1 GHz) to the one after lasts 13 DCO cycles.

Each register bit is a static master-slave flop with clocked-inverter keepers, because `load` stays low for about 9 ns, longer than a dynamic node holds at 125 C. The master opens three gate delays after `load` falls and the slave closes after two, so a bit that changes just after the falling edge can't run through both latches.

| Timing path | Budget |
|---|---|
| count0 to count1 to mode2 to early_b (chain ripple) | two DCO cycles from the count0 edge that launched it |
| early into `late` | half a DCO cycle, less the clk-to-early delay |
| late_b into `retime` | half a DCO cycle, less the clk_b-to-late_b delay |
| `load` to the swallow input of cell 0 | about 1.5 DCO cycles |

## Reset

`reset` enters through the retiming cell's inverter, is sampled by a rising-edge flop and then by a falling-edge flop, and becomes `hold` and `hold_b`. While hold is high every chain flop is forced to the state just after a mode0 edge (count low, count_last high, mode high), early and retimed are forced low and late_b high, so `out` is low. The forcing devices sit in the output stage of each flop, so the state stays static in cells 1 and 2, whose clocks stop under reset. The slave latches of the modulus register are transparent under hold, so the modulus applied during reset sets the first period.

hold falls while clk is low, half a cycle after the DCO edge that samples reset low. That edge starts the first period, and `out` rises 8 + modulus DCO edges after it. For example, with modulus 2 held and reset falling just before DCO edge r, `out` first rises on edge r + 10, so 11 rising DCO edges lie between the fall of reset and the first rise of `out`.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | DCO clock, full swing |
| modulus0, modulus1, modulus2 | input | divide ratio minus 8, modulus0 the least significant |
| reset | input | synchronous reset, high holds `out` low |
| out | output | retimed divider edge, high for one DCO cycle |
| vdd, vss | supply | 1.8 V |

The leaves are `divider_cell` (clk mode_in program_b hold hold_b out mode_out), `divider_retime` (clk count0 count1 mode2 reset out load hold hold_b) and `divider_modulus` (modulus0 to modulus2, clk, hold, program0_b to program2_b), each followed by vdd and vss. Estimated wire loads are in spice/divider.spice.

## Testbench

bench/divider.py drives clk from a 60 ps pulse source through a sky130_fd_sc_hd__inv_4. `out` drives 10 fF of wire and a copy of the DTC's start input stage (its sky130_fd_sc_hd__inv_1 with the inv_1 and nor2_2 behind it). The whole dtc cell as the load doubled the run time and showed the same figures at every corner. The modulus bits and reset come from sources with 100 ps edges into the divider's own input inverters. Each corner runs at 1.0 GHz and at its test maximum (tt 1.4 GHz, ss 1.3 GHz, ff 1.6 GHz).

A run holds reset for seven cycles with modulus 2, releases it, keeps modulus 2 for two more periods (three at 1.0 GHz, which is the power window), and then steps through moduli 0, 7, 1, 6, 3, 5 and 4, one period each. The changes rotate among 5 ns after a divider edge (as the logic does it), 1.5 DCO cycles after the edge and 2 cycles before the next edge. A time that leaves less than 1.5 cycles before the next edge is skipped, which drops the 5 ns case for short periods at the test maximum.

| Figure | Meaning | Target |
|---|---|---|
| divider_count_errors | periods whose count of rising DCO edges differs from 8 + the modulus present at the edge that starts them, plus missing periods, over both runs | 0 |
| divider_periods_checked | periods counted over both runs | 17 |
| divider_retime_margin_pct | least distance of a data edge from the sampling edges on either side, for early at `late` and late_b at `retime`, as % of Tdco, worst of both runs | at least 25 |
| divider_power_mw | mean power of the divider's own supply over two periods at modulus 2, 1.0 GHz | about 1.0 |
| divider_reset_ok | 1 when `out` stays below 10% of vdd under reset and its first edge follows exactly 9 + modulus DCO edges after the fall of reset | 1 |

The margin is a distance between crossings at vdd/2. It does not subtract the flops' own setup and hold times, which are a few tens of picoseconds.

The deck starts from zero node voltages (`uic`), since the reset sets every state and the operating point costs more than the rest of the run. One corner takes about 2 minutes of CPU.

## Results

These figures come from the `blocks` bench through signoff (`LAITRO_BLOCKS=divider`), on the schematics with their wire estimates.

| Corner | Count errors | Periods | Retiming margin | Power at 1.0 GHz | Reset | CPU |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 0 | 17 | 33.8% | 0.337 mW | 1 | 108 s |
| ss, 1.71 V, 125 C | 0 | 17 | 32.0% | 0.318 mW | 1 | 99 s |
| ff, 1.89 V, -40 C | 0 | 17 | 33.8% | 0.359 mW | 1 | 125 s |

The worst margin comes from the test maximum and from early at `late` at every corner. At 1.0 GHz the margin is 36% to 40%. `out` follows its DCO edge by about 180 ps (ff) to 300 ps (ss).

We also ran the same measurement outside signoff, with the kit's model sections loaded directly, at the crossings, at higher clock rates and at the DCO's lowest rate, where the dynamic nodes of cell 2 hold longest. Every run counted every period right and released reset correctly.

| Condition | Clock | Retiming margin |
|---|---|---|
| ss, 1.71 V, -40 C | 1.0 GHz | 31.7% |
| ss, 1.71 V, -40 C | 1.3 GHz | 26.3% |
| ff, 1.71 V, 125 C | 1.0 GHz | 39.2% |
| ff, 1.71 V, 125 C | 1.6 GHz | 32.7% |
| tt, 1.80 V, 27 C | 1.6 GHz | 31.5% |
| ss, 1.71 V, 125 C | 1.5 GHz | 29.5% |
| ff, 1.89 V, -40 C | 2.0 GHz | 29.1% |
| ss, 1.71 V, 125 C | 0.76 GHz | 39.5% |

The slow cold crossing is the tightest case, with 26% left at 1.3 GHz.
