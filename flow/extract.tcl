# Parasitics of the routed logic, one SPEF per corner

read_db $::env(FLOW_ODB)

# Check the antenna rule on the routed layout
check_antennas

# Extract slow with maximum RC and fast with minimum RC
foreach {corner rules} [list slow $::env(FLOW_RULES_MAX) fast $::env(FLOW_RULES_MIN)] {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $rules
  write_spef $::env(FLOW_RUN_DIR)/ramtof_ctrl_$corner.spef
  puts "extracted $corner corner with [file tail $rules]"
}
exit
