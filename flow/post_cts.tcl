# Repair after the clock tree

# Read the SDC again with the tree built, so the port budgets follow it
set ::clock_tree_built 1
source $::env(RAMTOF_SDC)
estimate_parasitics -placement
repair_timing_helper

# Legalise what the repair moved
source $::env(RAMTOF_ROOT)/flow/padding.tcl
detailed_placement
check_placement -verbose
