# Logic flow

The logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts as installed in `$FLOW_HOME`, platform sky130hd) by one script, `flow/run.sh FOLDER`. It runs the flow's own Makefile with `flow/config.mk` and the folder as its work area, and then times the routed block with `flow/report.tcl`. The flow reads every `rtl/*.sv` at once through read_slang with `laitro_logic` as the top, so the script names no module and follows the logic as it changes.

`bench/flow.py` runs the script and prints the figures. As the command bench `flow` it runs once, in signoff's run folder, because no simulation corner bears on it: `signoff sim signoff/laitro.toml flow --corner tt`. `make flow` does the same into `build/flow`. Nothing the flow writes is committed.

## Steps

| Step | Settings |
|---|---|
| synthesis | Yosys with read_slang, flattened, ABC's speed script on the typical Liberty; adders mapped by ABC, because the kit's full-adder cells ripple at about 0.9 ns a bit at the slow corner |
| floorplan | square core at 40% utilisation, 2 um margin, stock power grid and tap cells |
| placement | density 0.55, one site of padding on each side of every cell, ports buffered |
| clock tree | stock settings, then setup and hold repair |
| routing | global routing with repair, detailed routing with antenna repair, fill |
| final report | OpenRCX extraction to `6_final.spef` |

A first trial at 50% utilisation with no padding left the detailed router with more than a thousand met1 shorts at pins after three passes, so the density was lowered and the padding added.

The flow repairs both corners at once (`CORNERS = slow fast`), with 0.1 ns of setup and hold margin. `flow/report.tcl` then loads the routed block in one OpenROAD session for each corner, with that corner's Liberty alone, the extracted SPEF and the committed SDC, and propagated clocks.

## Corners

| Corner | Liberty | Process, supply, temperature |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | ss, 1.60 V, 100 C |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | ff, 1.95 V, -40 C |

The kit has no view at 125 C or at the ends of our 1.71 to 1.89 V range, so we use its usual sign-off pair. Both supplies lie outside our range, which makes the slow corner pessimistic in supply and optimistic by 25 C in temperature. Both corners use the same nominal extraction, and the SDC's 5% derate, early and late, on cells and nets stands in for the wiring corners.

## Constraints

`flow/logic.sdc` clocks the logic at 10 ns on `clk`, the inverted reference, so the falling edge of `clk` is the reference edge. Budgets count from the `clk` port and not from the registers' mean clock arrival, because the analog blocks run on the reference itself. The clock tree's latency is therefore part of every budget, which is where the plan's timing within a reference period puts it: the logic edge comes at +5 ns, and the outputs must settle at the blocks by +6.5 ns.

| Ports | Budget | Reason |
|---|---|---|
| early | arrives 0.3 ns after the reference edge, held until the next one | the bang-bang detector's SR latch |
| first, up, down | at most 2 ns from the port to the first register, no hold check | the arbiter and PFD have no fixed phase to `clk` in search and acquisition; 2 ns is well inside the 4.7 ns by which they lead the logic edge in lock |
| band, fine_therm, fine_bin, dtc_code, modulus, dco_enable | settled 1.5 ns after the rising edge of `clk` | the plan's +6.5 ns |
| divider_reset | settled 1.5 ns after whichever edge launched it | band trials release the divider from the one falling-edge flop |
| rst_n | at most 2 ns to the reset synchronisers, no hold check | asserted and released at any time |
| psel, penable, pwrite, paddr, pwdata | arrive 2 ns after the reference edge | the APB runs on the reference |
| prdata, pready, lock | needed 2 ns before the next reference edge | the same |

`clk` is driven by a sky130_fd_sc_hd__inv_4 (the reference buffer's), the detector and PFD outputs by buf_1 cells, and the bus and reset by buf_2. Every output drives 10 fF. The limits are a 1.5 ns transition and a fanout of 16, besides Liberty's own.

## Figures

| Figure | Meaning |
|---|---|
| setup_slack_ns, hold_slack_ns | worst of both corners; also printed for each corner |
| setup_slack_registers_ns, _inputs_ns, _outputs_ns | worst setup slack of register-to-register, port-to-register and register-to-port paths, of both corners |
| drc_violations | the detailed router's last count, which must agree with its report |
| antenna_violations | nets that fail check_antennas, worst corner's session |
| electrical_violations | slew, capacitance and fanout violations of the worse corner for each, added up; each is printed too |
| area_um2, width_um, height_um | the routed block's outline |
| cell_area_um2, utilisation_pct | every cell but fill, and its share of the outline |
| flow_cpu_s, flow_wall_s | CPU and wall time of the script and everything it started |

A report that is missing, unfinished, garbled or that timed nothing (an infinite slack) fails the bench.

## Results

From the bench run on b1b6b7a (`signoff sim signoff/laitro.toml flow --corner tt --out build/runs/flow2`), with the logic of that commit. The machine was shared with other simulations, which makes CPU figures read 2 to 4 times high.

| Figure | Slow | Fast |
|---|---|---|
| setup slack | -7.352 ns | -0.974 ns |
| hold slack | 0.236 ns | 0.101 ns |
| slew, capacitance and fanout violations | 0 | 0 |
| antenna violations | 0 | 0 |

| Figure | Value |
|---|---|
| detailed-routing DRC violations | 0 |
| outline | 367.8 um by 367.8 um, 0.135 mm2 |
| cell area | 68,830 um2, 50.9% of the outline |
| CPU, wall | 1,916 s, 1,924 s |

The setup misses are the logic's, not the flow's (doc/notes/logic-slow-corner-timing.md). In the earlier run on b6c29ec the CPU went to synthesis 35 s, floorplan 34 s, placement 72 s, clock tree 123 s, global routing 450 s (of which pin access 109 s and timing repair 293 s), detailed routing 1,126 s (five passes, pin access again, and one antenna diode) and the final report 34 s. Timing repair works hard on paths it can't mend, and it should fall once the logic meets timing.

## What the flow leaves out

The GDS gets no DRC or LVS here, because the flow's `make lvs` fails as installed, and the DRC figure is the detailed router's. OpenSTA's `check_setup` lists the first registers of `first`, `up` and `down` as unconstrained endpoints, because their only check is the 2 ns bound from an unclocked port. That bound is timed and shows in the path-delay group of the reports.
