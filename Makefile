# Swakeep build: leaf-cell netlists from xschem, the column's layout from
# Magic, the controller through Yosys, the tests, and the main job (the
# typical march). Each block's own targets stand in mk/*.mk.

SHELL      := /bin/bash
BUILD      := build
XSCHEM_OUT := $(BUILD)/xschem
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETS  := $(CELLS:%=$(XSCHEM_OUT)/%.spice)
PYTHON     ?= python3
# xschem writes its start-up state under HOME; keep it inside build/ so that an
# empty or read-only HOME does not matter.
XHOME      := $(abspath $(BUILD)/home)

STIMULI    := march access access_codes read_energy_ones
STIM_FILES := $(STIMULI:%=$(BUILD)/stim/%_stim.spice)

.PHONY: all cells stim test march ci-cost clean
all: cells ctrl bench-netlists stim layout column-netlist

cells: $(CELL_NETS)

$(XSCHEM_OUT)/%.spice: cells/%.sch xschemrc
	@mkdir -p $(XSCHEM_OUT) $(XHOME)/.xschem
	HOME=$(XHOME) xschem -q -x -n -s --rcfile xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(XSCHEM_OUT) $< >$(XSCHEM_OUT)/$*.log 2>&1
	@test -s $@ || { cat $(XSCHEM_OUT)/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }
	@grep -qi '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; exit 1; }

stim: $(STIM_FILES)

$(BUILD)/stim/%_stim.spice: meas/stimulus.py
	$(PYTHON) -m meas.stimulus $* $(BUILD)/stim

# The project's own tests: the measurement and generator code's unit tests,
# then the controller's Icarus self-check on its RTL and its netlist.
test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	$(MAKE) ctrl-test
	$(MAKE) rules-test
	$(MAKE) logic-test
	$(MAKE) reset-write-test

march: all
	signoff sim signoff/swakeep.toml march --corner tt

# A configuration for a run outside CI: the project's plus one bench that no
# row judges. $(call bench_config,FILE,NAME,BENCH,DECK,MAKEFILE)
define bench_config
	@mkdir -p $(dir $(1))
	@printf '%s\n' '# Written by $(5): bench $(3), outside CI.' 'include = "signoff/swakeep.toml"' \
	  'name = "$(2)"' '[[bench]]' 'name = "$(3)"' 'deck = "$(4)"' >$(1).tmp
	signoff validate $(1).tmp
	mv $(1).tmp $(1)
endef

# The cost of every simulation of a whole CI run (its build/signoff folders),
# one row a run, the sum in CPU-minutes, and the macro's MOS by block.
CI_RUN ?= $(BUILD)/signoff
ci-cost:
	$(PYTHON) -m meas.ci_cost --blocks $(firstword $(wildcard $(CI_RUN)/swakeep/spec/access/*/run.sp)) swakeep \
	  $(CI_RUN)/swakeep $(CI_RUN)/column >doc/ci-cost.md.tmp || { rm -f doc/ci-cost.md.tmp; exit 1; }
	mv doc/ci-cost.md.tmp doc/ci-cost.md

clean:
	rm -rf $(BUILD)

-include mk/*.mk
