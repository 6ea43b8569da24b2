# After CTS (no tree, flow/pre_cts.tcl): the constraints again with the
# clocks propagated, then set-up and hold repair at both corners.
set ::clock_tree_built 1
source $::env(SWAKEEP_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
