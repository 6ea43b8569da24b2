# After CTS (no tree, flow/pre_cts.tcl): the clocks propagated, the one
# constraint that follows the tree (flow/swakeep_ctrl.sdc), then set-up and
# hold repair at both corners. The SDC is not sourced a second time: EN_FAR's
# reference-pin input delays set twice crashed the timer (signal 11 in
# enqueueRefPinInputDelays) once the run counter joined u_ken_cg.
set_propagated_clock [all_clocks]
repair_timing_helper
detailed_placement
check_placement -verbose
