# Swakeep controller through the kit's OpenROAD-flow-scripts (ihp-sg13g2).
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG from mk/flow.mk, which sets
# SWAKEEP_ROOT (the project's root) and WORK_HOME (the run's folder).
export DESIGN_NAME     = swakeep_ctrl
export DESIGN_NICKNAME = swakeep_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(SWAKEEP_ROOT)/rtl/swakeep_ctrl.sv
export SDC_FILE      = $(SWAKEEP_ROOT)/flow/swakeep_ctrl.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs.
export SWAKEEP_SDC   = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# The ports stay on the cells that the RTL names: no extra stage on the
# inputs' set-up and hold, nor after the clock gates.
export DONT_BUFFER_PORTS = 1

export MAKE_TRACKS   = $(SWAKEEP_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SWAKEEP_ROOT)/flow/fastroute.tcl
# No decap cells: their Metal1 meets the routes (fill goes in after routing).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The delay cell u_far_dly stays (flow/pre_floorplan.tcl).
export PRE_FLOORPLAN_TCL = $(SWAKEEP_ROOT)/flow/pre_floorplan.tcl

# No clock tree (flow/pre_cts.tcl): the RTL's gates distribute CLK.
export PRE_CTS_TCL = $(SWAKEEP_ROOT)/flow/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SWAKEEP_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.15

export NUM_CORES = 2
export OR_SEED   = 1
