# tonslope sequencer timing

# read both corners and the routed block
define_corners slow fast
foreach library $::env(FLOW_SLOW_LIBS) {
  read_liberty -corner slow $library
}
foreach library $::env(FLOW_FAST_LIBS) {
  read_liberty -corner fast $library
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Slow late paths and speed up early ones by 5 %, on cells and wires, in
# clock and data alike. Setup then meets a late launch against an early
# capture clock, and hold the reverse.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Extract with the platform's rules, then take the wires 11 % heavier at the
# slow corner and 11 % lighter at the fast one, since the rules hold one
# nominal corner only.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
adjust_rc -res_factor 1.11 -cc_factor 1.11 -gndc_factor 1.11
write_spef $::env(FLOW_OUT)/slow.spef
adjust_rc -res_factor [expr {0.89 / 1.11}] -cc_factor [expr {0.89 / 1.11}] \
  -gndc_factor [expr {0.89 / 1.11}]
write_spef $::env(FLOW_OUT)/fast.spef
read_spef -corner slow $::env(FLOW_OUT)/slow.spef
read_spef -corner fast $::env(FLOW_OUT)/fast.spef

# list what the constraints leave out
check_setup -verbose

# report the worst paths
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -group_path_count 1
  report_checks -corner $corner -path_delay min -group_path_count 1
}

# print the worst slack of each corner, in ns
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts "flow: $corner setup_slack_ns [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts "flow: $corner hold_slack_ns [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}

# check the routed wires for antennas
set antenna_nets [check_antennas]
puts "flow: antenna_violations $antenna_nets"

# count the logic, leaving out fillers
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller]} {
    continue
  }
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $units / $units}]
puts "flow: cell_count $cells"
puts [format "flow: cell_area_um2 %.1f" $cell_area]
puts [format "flow: core_area_um2 %.1f" $core_area]
