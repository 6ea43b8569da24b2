# Crossings (outside CI): each block's shortest bench at six corners that the
# specification's five do not cover, the process, supply and temperature
# extremes crossed, and passives against transistors; and at X7, fs_hot's own
# conditions, which no row runs UGDN at.
#   make crossings   writes build/crossings/crossings.toml (the project's
#                    configuration plus the corners X1..X7), runs every
#                    bench at every crossing into build/crossings/BENCH_Xn/ (its
#                    signoff output in BENCH_Xn.log), and tabulates the figures
#                    in doc/crossings.md (meas/crossings.py)
# A row's own conditions (at = ...) would move a bench off the crossing, so the
# runs set them back to the crossing's: vdd and temp for hold_snm, temp and
# band for ugdn, band for access. hold_snm runs 2 mismatch samples (signoff sim
# takes --samples 0 or 2 or more); write and ugdn run without mismatch
# (--samples 0 leaves their mismatch rows out and runs the plain bench).

CROSS_OUT     := $(BUILD)/crossings
CROSS_CFG     := $(CROSS_OUT)/crossings.toml
# name: process vdd temp band [res, cap and hbt]
CROSS_X1      := ss 1.08 -40 0
CROSS_X2      := ff 1.08 125 3
CROSS_X3      := ff 1.32 -40 0
CROSS_X4      := ss 1.32 125 3
CROSS_X5      := ss 1.08 125 3 bcs
CROSS_X6      := ff 1.32 125 3 wcs
# leaky NMOS against a weak PMOS keeper, hot and high: UGDN's other hot corner
CROSS_X7      := fs 1.32 125 3
CROSSINGS     := X1 X2 X3 X4 X5 X6 X7
# the whole macro's access first: it takes longest
CROSS_BENCHES := access decoder ugdn write hold_snm leakage
# a sentence for the table on what the runs cannot show (make crossings CROSS_ABOUT='...')
CROSS_ABOUT   ?=
# three ngspice runs at a time, one thread each (the machine's budget)
CROSS_JOBS    := 3

# BENCH_Xn: BENCH and Xn
cross_bench = $(firstword $(subst _X, ,$(1)))
cross_name  = X$(lastword $(subst _X, ,$(1)))
cross_vdd  = $(word 2,$(CROSS_$(1)))
cross_temp = $(word 3,$(CROSS_$(1)))
cross_band = $(word 4,$(CROSS_$(1)))
# signoff sim options of each bench at crossing $(1)
cross_opts_hold_snm = --samples 2 --at vdd=$(call cross_vdd,$(1)) --at temp=$(call cross_temp,$(1))
cross_opts_write    = --samples 0
cross_opts_ugdn     = --samples 0 --at temp=$(call cross_temp,$(1)) --at band=$(call cross_band,$(1))
cross_opts_access   = --at band=$(call cross_band,$(1))

CROSS_LOGS := $(foreach b,$(CROSS_BENCHES),$(foreach x,$(CROSSINGS),$(CROSS_OUT)/$(b)_$(x).log))

.PHONY: crossings cross-runs

$(CROSS_CFG): mk/crossings.mk
	@mkdir -p $(CROSS_OUT)
	@{ printf '%s\n' \
	    '# Written by mk/crossings.mk: the crossings, outside CI.' \
	    'include = "signoff/swakeep.toml"' \
	    'name = "swakeep-crossings"'; \
	  $(foreach x,$(CROSSINGS),set -- $(CROSS_$(x)); \
	    printf '[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %s\ntemp = %s\nparams = {band = %s}\n' $(x) $$1 $$2 $$3 $$4; \
	    if [ -n "$$5" ]; then printf 'res = "%s"\ncap = "%s"\nhbt = "%s"\n' $$5 $$5 $$5; fi;) } >$@.tmp
	signoff validate $@.tmp
	mv $@.tmp $@

# A failed run does not stop the others: its log keeps signoff's reason and
# exit status, and the table shows it.
$(CROSS_OUT)/%.log: $(CROSS_CFG) | all
	signoff sim $(CROSS_CFG) $(call cross_bench,$*) --corner $(call cross_name,$*) \
	  $(call cross_opts_$(call cross_bench,$*),$(call cross_name,$*)) -j 1 \
	  --out $(CROSS_OUT)/$* >$@.tmp 2>&1; echo "signoff sim exit status $$?" >>$@.tmp
	mv $@.tmp $@

cross-runs: $(CROSS_LOGS)

crossings: all $(CROSS_CFG)
	$(MAKE) --no-print-directory -j$(CROSS_JOBS) cross-runs
	$(PYTHON) -m meas.crossings doc/crossings.md $(CROSS_OUT) $(CROSS_BENCHES:%=--bench %) $(CROSSINGS:%=--crossing %) \
	  $(if $(CROSS_ABOUT),--about "$(CROSS_ABOUT)")
