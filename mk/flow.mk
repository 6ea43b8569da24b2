# Controller through the kit's OpenROAD-flow-scripts ($FLOW_HOME, ihp-sg13g2):
# synthesis to the routed, extracted layout (flow/config.mk), then its worst
# slack at the slow and the fast corner, one Liberty at a time (flow/report.tcl).
#   make flow        the whole flow in build/flow, then the five figures
#   make flow-bench  the same in $SIGNOFF_DIR/flow when signoff runs it (the
#                    flow bench's command), else in build/flow
# Each run starts from an empty folder; the figures are the only output on
# stdout, and a failed step or an unread figure exits non-zero.

FLOW_KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
FLOW_LIB_slow = $(FLOW_KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
FLOW_LIB_fast = $(FLOW_KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

.PHONY: flow flow-bench flow-check-tools

flow-check-tools:
	@test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME does not point at OpenROAD-flow-scripts" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" -a -f "$(FLOW_LIB_slow)" -a -f "$(FLOW_LIB_fast)" || { echo "PDK_ROOT does not hold the kit's slow and fast Liberty" >&2; exit 1; }
	@command -v openroad >/dev/null && command -v yosys >/dev/null || { echo "openroad or yosys is not on PATH" >&2; exit 1; }

flow: flow-check-tools
	@$(MAKE) --no-print-directory flow-run FLOW_WORK=$(abspath $(BUILD)/flow)

flow-bench: flow-check-tools
	@$(MAKE) --no-print-directory flow-run FLOW_WORK=$(if $(SIGNOFF_DIR),$(SIGNOFF_DIR)/flow,$(abspath $(BUILD)/flow))

# MAKEFLAGS is dropped so that this make's flags and variables stay out of the
# flow's own make.
.PHONY: flow-run
flow-run:
	@test -n "$(FLOW_WORK)" || { echo "flow-run needs FLOW_WORK" >&2; exit 1; }
	@rm -rf $(FLOW_WORK) && mkdir -p $(FLOW_WORK)
	@env -u MAKEFLAGS -u MAKELEVEL $(MAKE) --no-print-directory -C $(FLOW_HOME) \
	  DESIGN_CONFIG=$(CURDIR)/flow/config.mk SWAKEEP_ROOT=$(CURDIR) WORK_HOME=$(FLOW_WORK) \
	  finish >$(FLOW_WORK)/flow.log 2>&1 \
	  || { tail -30 $(FLOW_WORK)/flow.log >&2; echo "flow: the OpenROAD flow failed ($(FLOW_WORK)/flow.log)" >&2; exit 1; }
	@for c in slow fast; do \
	  lib=$(FLOW_LIB_slow); test $$c = fast && lib=$(FLOW_LIB_fast); \
	  FLOW_RESULTS=$(FLOW_WORK)/results/ihp-sg13g2/swakeep_ctrl/base FLOW_CORNER=$$c FLOW_LIB=$$lib \
	  SWAKEEP_SDC=$(CURDIR)/flow/swakeep_ctrl.sdc SWAKEEP_RTL=$(CURDIR)/rtl/swakeep_ctrl.sv \
	  openroad -no_init -no_splash -exit flow/report.tcl >$(FLOW_WORK)/timing_$$c.log 2>&1 \
	    || { tail -30 $(FLOW_WORK)/timing_$$c.log >&2; echo "flow: timing at $$c failed ($(FLOW_WORK)/timing_$$c.log)" >&2; exit 1; }; \
	done
	@$(PYTHON) -m meas.flow_post $(FLOW_WORK)
