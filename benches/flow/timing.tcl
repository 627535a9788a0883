# Routed timing at one Liberty corner

# Load the routed design with one corner
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Check the annotation and the constraints
report_parasitic_annotation -report_unannotated
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3 -group_path_count 3
report_checks -path_delay min -format full_clock_expanded -digits 3 -group_path_count 3

# Print the figures
proc worst_path {delay} {
  set worst ""
  foreach path [find_timing_paths -path_delay $delay -group_path_count 1] {
    if {$worst eq "" || [get_property $path slack] < [get_property $worst slack]} {
      set worst $path
    }
  }
  if {$worst eq ""} {
    puts "timing: no constrained $delay path"
    exit 1
  }
  return $worst
}
foreach {check delay} {setup max hold min} {
  set path [worst_path $delay]
  puts [format "worst_%s_path = %s -> %s, slack %.3f" $check \
    [get_full_name [get_property $path startpoint]] \
    [get_full_name [get_property $path endpoint]] [get_property $path slack]]
}
puts [format "setup_slack = %.4f" [worst_slack -max]]
puts [format "hold_slack = %.4f" [worst_slack -min]]

# Count the electrical and antenna violations
# The fanout count needs the limit checks that report_check_types sets up first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts [format "max_slew_violations = %d" [sta::max_slew_violation_count]]
puts [format "max_cap_violations = %d" [sta::max_capacitance_violation_count]]
puts [format "max_fanout_violations = %d" [sta::max_fanout_violation_count]]
puts [format "antenna_violations = %d" [check_antennas]]

# Count the cells that have timing, and the core
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] eq "CORE"} { incr cells }
}
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts [format "cell_count = %d" $cells]
puts [format "core_area_um2 = %.1f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
exit 0
