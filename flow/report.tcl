# Routed logic at one corner: slack, electrical limits, antennas and size

set corner $::env(LAITRO_CORNER)
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Paths and limits, for reading
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} \
  -digits 3 > $reports/signoff_${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} \
  -digits 3 > $reports/signoff_${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/signoff_${corner}_electrical.rpt

# Worst slack of one side's paths between the given points
proc worst {side args} {
  set ends [find_timing_paths -path_delay $side -group_path_count 1 -sort_by_slack {*}$args]
  if {![llength $ends]} { return INF }
  return [sta::format_time [[lindex $ends 0] slack] 4]
}

# Figures
set block [ord::get_db_block]
set die [$block getDieArea]
set micron [$block getDefUnits]
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] ne "CORE_SPACER"} {
    set area [expr {$area + [$master getWidth] * [$master getHeight] / double($micron * $micron)}]
  }
}

set report [open $::env(LAITRO_REPORT) w]
puts $report "corner $corner"
puts $report "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $report "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts $report "setup_slack_registers_ns [worst max -from [all_registers -clock_pins] -to [all_registers -data_pins]]"
puts $report "setup_slack_inputs_ns [worst max -from [all_inputs]]"
puts $report "setup_slack_outputs_ns [worst max -to [all_outputs]]"
puts $report "setup_endpoints_failing [sta::endpoint_violation_count max]"
puts $report "hold_endpoints_failing [sta::endpoint_violation_count min]"
puts $report "slew_violations [sta::max_slew_violation_count]"
puts $report "capacitance_violations [sta::max_capacitance_violation_count]"
puts $report "fanout_violations [sta::max_fanout_violation_count]"
puts $report "antenna_violations [check_antennas -report_file $reports/signoff_${corner}_antenna.rpt]"
puts $report "width_um [expr {[$die dx] / double($micron)}]"
puts $report "height_um [expr {[$die dy] / double($micron)}]"
puts $report "cell_area_um2 [format %.1f $area]"
puts $report "end"
close $report
