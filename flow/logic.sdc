# Laitro logic on the inverted reference at 100 MHz

set period 10.0
create_clock -name clk -period $period [get_ports clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Electrical limits
set_max_transition 1.5 [current_design]
set_max_fanout 16 [current_design]

# Port groups
set from_blocks_sync  [get_ports early]
set from_blocks_async [get_ports {first up down}]
set to_blocks [get_ports {band[*] fine_therm[*] fine_bin[*] dtc_code[*] modulus[*] dco_enable}]
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set bus_outputs [get_ports {prdata[*] pready lock}]

# Drivers and loads
# The reference buffer's inv_4 drives clk, and the detectors end in buf_1 cells.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {early first up down}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*]}]
set_load 0.01 [all_outputs]

# Budgets count from the clk port, not from the registers' mean clock arrival, because the
# analog blocks run on the reference itself, so the tree's latency is part of every budget.
# The falling edge of clk is the reference edge.

# Bang-bang detector
# Its latch holds the decision from 0.3 ns after the reference edge until the next one.
set_input_delay -clock clk -clock_fall -max 0.3 $from_blocks_sync
set_input_delay -clock clk -clock_fall -min 0.0 $from_blocks_sync

# Arbiter and PFD
# These have no fixed phase to clk during the band search and acquisition, so they are
# asynchronous inputs with no hold check. The 2 ns bound keeps them well inside the 4.7 ns by
# which they lead the logic edge in lock.
set_max_delay 2.0 -ignore_clock_latency -from $from_blocks_async
set_false_path -hold -from $from_blocks_async

# Controls to the blocks
# Band, fine code, DTC code and modulus must settle at the blocks 1.5 ns after the logic edge.
set_output_delay -clock clk -max [expr {$period - 1.5}] $to_blocks
set_output_delay -clock clk -min 0.0 $to_blocks

# A band trial releases the divider from the one falling-edge flop, on the reference edge, and
# every other change of the reset comes from the rising edge. The reset therefore gets its
# 1.5 ns as a bound from whichever edge launched it.
set_max_delay 1.5 -to [get_ports divider_reset]

# Reset
# rst_n is asserted and released at any time into the reset synchronisers.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# APB and lock, on the reference edge
# The bus keeps 2 ns of each half period for itself.
set_input_delay -clock clk -clock_fall -max 2.0 $bus_inputs
set_input_delay -clock clk -clock_fall -min 0.0 $bus_inputs
set_output_delay -clock clk -clock_fall -max 2.0 $bus_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $bus_outputs
