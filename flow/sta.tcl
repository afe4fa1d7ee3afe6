# Routed timing at one corner

# Load the routed design with this corner's Liberty and parasitics
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)

# Report each figure on a line of its own
proc figure {name value} {
  puts [format "figure %s %s" $name $value]
}

proc worst {kind args} {
  set paths [find_timing_paths -path_delay $kind {*}$args]
  if {[llength $paths] == 0} {
    return none
  }
  return [format "%.4f" [get_property [lindex $paths 0] slack]]
}

# Worst slack over every check
figure setup_slack [format "%.4f" [worst_slack -max]]
figure hold_slack [format "%.4f" [worst_slack -min]]

# Counter capture and ARM paths
foreach {name from to} [list \
  capture_a [get_clocks CK0] [get_pins captured_a*/D] \
  capture_b [get_clocks CK8] [get_pins captured_b*/D]] {
  figure ${name}_setup [worst max -from $from -to $to]
  figure ${name}_hold [worst min -from $from -to $to]
}
figure arm_setup [worst max -from [get_clocks SCKL] -fall_to [get_ports ARM]]
figure arm_hold [worst min -from [get_clocks SCKL] -to [get_ports ARM]]

# Cell area in square microns, fill excluded
figure area [format "%.1f" [expr {[rsz::design_area] * 1e12}]]

# Electrical limits
puts "report limits"
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators -digits 3
puts "report limits end"

# Paths behind the figures
puts "report setup"
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
puts "report hold"
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
puts "report capture"
report_checks -path_delay min_max -from [get_clocks CK0] -to [get_pins captured_a*/D] -format full_clock_expanded -digits 3
report_checks -path_delay min_max -from [get_clocks CK8] -to [get_pins captured_b*/D] -format full_clock_expanded -digits 3
report_checks -path_delay max -from [get_clocks SCKL] -fall_to [get_ports ARM] -format full_clock_expanded -digits 3
report_checks -path_delay min -from [get_clocks SCKL] -to [get_ports ARM] -format full_clock_expanded -digits 3
puts "report check_setup"
check_setup -verbose
puts "report end"
exit
