# Logic: the bench around the macro's timed model and the controller's reset
# test, both in Icarus (the logic_bench and logic_reset rows' commands).
#   make logic-bench  benches/logic_bench.sv on rtl/swakeep_model.sv and the
#                     controller's RTL: prints failures = N, checks = M
#   make logic-reset  benches/logic_reset.sv on the synthesised controller
#                     (kit cell models): prints unknown_outputs = N, checks = M
#   make logic-test   the reset test's own test, and both benches failing
#                     when they can't run; `make test` calls it

LOGIC_OUT  := $(BUILD)/logic

# The model's plusargs: the architecture's stage budgets (section "Budgets":
# t_ctrl 0.6, t_dec 0.5, t_lbl 0.8, t_out 0.5 + 0.6 ns), EN_FAR's 0.6 ns rise
# from the row drivers (the replica row, as t_dec's 0.5 ns, and its OR) and
# 0.6 + 0.8 ns fall from CLK's fall, t_lat 1.2 ns (EN_FAR at 1.2 ns to the
# end of the GBL's budget at 2.4 ns: the delay cell covers the GBL), t_q 0.6 ns
# (the latch and DOUT driver's stage), and the UGDN design target U* (150 mV)
# at every code. Budgets, not figures of any run: no transistor corner bears
# on the logic.
LOGIC_TIMES := +t_ctrl_ns=0.6 +t_dec_ns=0.5 +t_out_ns=1.1 +t_far_rise_ns=0.6 +t_far_fall_ns=1.4 \
               +t_lat_ns=1.2 +t_q_ns=0.6 +t_lbl0_ns=0.8 +t_lbl1_ns=0.8 +t_lbl2_ns=0.8 +t_lbl3_ns=0.8
LOGIC_UGDN  := +ugdn0_mv=150 +ugdn1_mv=150 +ugdn2_mv=150 +ugdn3_mv=150
# the bench's one case of a code under the 120 mV limit: UGDN(code 0) 100 mV
LOGIC_UGDN_LOW := +ugdn0_mv=100 +ugdn1_mv=150 +ugdn2_mv=150 +ugdn3_mv=150

LOGIC_BENCH_SRC := benches/logic_bench.sv rtl/swakeep_model.sv rtl/swakeep_ctrl.sv
LOGIC_CARRY     := $(LOGIC_OUT)/logic_bench_main.txt
# the netlist that the reset test runs on (the own test points it at a copy)
RESET_NETLIST   ?= $(CTRL_OUT)/swakeep_ctrl.v

.PHONY: logic-bench logic-bench-compile logic-reset logic-test

# The synthesis writes the netlist with its JSON (mk/ctrl.mk).
$(CTRL_OUT)/swakeep_ctrl.v: $(CTRL_OUT)/swakeep_ctrl.json
	@test -s $@ || { echo "yosys wrote no $@"; exit 1; }

logic-bench-compile: | ctrl-check-pdk
	@mkdir -p $(LOGIC_OUT)
	@for f in $(LOGIC_BENCH_SRC); do test -f $$f || { echo "logic-bench: $$f is missing"; exit 1; }; done
	@iverilog -g2012 -o $(LOGIC_OUT)/logic_bench.vvp $(LOGIC_BENCH_SRC) $(CTRL_KITV) 2>$(LOGIC_OUT)/iverilog_bench.log \
	  || { grep -v 'sorry: ifnone' $(LOGIC_OUT)/iverilog_bench.log; echo "logic-bench: the bench does not compile"; exit 1; }

logic-bench: logic-bench-compile
	@rm -f $(LOGIC_CARRY)
	@vvp -n $(LOGIC_OUT)/logic_bench.vvp +part=main +carry=$(LOGIC_CARRY) $(LOGIC_TIMES) $(LOGIC_UGDN)
	@vvp -n $(LOGIC_OUT)/logic_bench.vvp +part=ugdn_low +carry=$(LOGIC_CARRY) $(LOGIC_TIMES) $(LOGIC_UGDN_LOW)

logic-reset: $(RESET_NETLIST) | ctrl-check-pdk
	@mkdir -p $(LOGIC_OUT)
	@test -f benches/logic_reset.sv || { echo "logic-reset: benches/logic_reset.sv is missing"; exit 1; }
	@iverilog -g2012 -o $(LOGIC_OUT)/logic_reset.vvp benches/logic_reset.sv $(RESET_NETLIST) $(CTRL_KITV) 2>$(LOGIC_OUT)/iverilog_reset.log \
	  || { grep -v 'sorry: ifnone' $(LOGIC_OUT)/iverilog_reset.log; echo "logic-reset: the test does not compile"; exit 1; }
	@vvp -n $(LOGIC_OUT)/logic_reset.vvp

# Own tests. The reset test: clean, it runs and prints its figure; on a copy
# of the controller with A_L[0] left out of the reset
# (tests/cases/reset_unreset_output.patch, synthesised under build/logic/),
# it counts A_L[0] unknown. Both benches exit non-zero when they can't run: no
# netlist, a missing plusarg, the main part's counts missing or garbled; the
# counts carried over are added to the last part's.
LT := $(LOGIC_OUT)/test
LT_BENCH = vvp -n $(LOGIC_OUT)/logic_bench.vvp +part=ugdn_low $(LOGIC_TIMES) $(LOGIC_UGDN_LOW)

logic-test: $(CTRL_OUT)/swakeep_ctrl.v | ctrl-check-pdk
	@rm -rf $(LT) && mkdir -p $(LT)/unreset/build/ctrl
	$(MAKE) -s logic-reset LOGIC_OUT=$(LT) >$(LT)/clean.log
	@grep -Eq '^unknown_outputs = [0-9]+$$' $(LT)/clean.log || { cat $(LT)/clean.log; echo "logic-test: the reset test printed no figure"; exit 1; }
	cp -r rtl syn $(LT)/unreset/
	patch -s -p1 -d $(LT)/unreset <tests/cases/reset_unreset_output.patch
	cd $(LT)/unreset && $(CTRL_ENV) yosys -q -c syn/swakeep_ctrl.tcl -l build/ctrl/yosys.log
	$(MAKE) -s logic-reset LOGIC_OUT=$(LT) RESET_NETLIST=$(LT)/unreset/build/ctrl/swakeep_ctrl.v >$(LT)/unreset.log
	@grep -q '^FAIL .*: A_L\[0\] is x in reset' $(LT)/unreset.log && grep -Eq '^unknown_outputs = [1-9][0-9]*$$' $(LT)/unreset.log \
	  || { cat $(LT)/unreset.log; echo "logic-test: the reset test missed A_L[0] left unreset"; exit 1; }
	@! $(MAKE) -s logic-reset LOGIC_OUT=$(LT) RESET_NETLIST=$(LT)/none.v >$(LT)/none.log 2>&1 \
	  || { echo "logic-test: the reset test ran without a netlist"; exit 1; }
	$(MAKE) -s logic-bench-compile
	@! vvp -n $(LOGIC_OUT)/logic_bench.vvp +part=main +carry=$(LT)/carry.txt $(LOGIC_UGDN) >$(LT)/noarg.log 2>&1 \
	  || { echo "logic-test: the logic bench ran without the model's timing plusargs"; exit 1; }
	@! $(LT_BENCH) +carry=$(LT)/missing.txt >$(LT)/missing.log 2>&1 \
	  || { echo "logic-test: the logic bench ran without the main part's counts"; exit 1; }
	@printf 'logic_bench main two 10\n' >$(LT)/garbled.txt
	@! $(LT_BENCH) +carry=$(LT)/garbled.txt >$(LT)/garbled.log 2>&1 \
	  || { echo "logic-test: the logic bench read garbled counts"; exit 1; }
	@printf 'logic_bench main 2 10\n' >$(LT)/known.txt
	@$(LT_BENCH) +carry=$(LT)/known.txt >$(LT)/known.log 2>&1 && grep -qx 'failures = 2' $(LT)/known.log \
	  && grep -Eq '^checks = [0-9]{3,}$$' $(LT)/known.log \
	  || { cat $(LT)/known.log; echo "logic-test: the logic bench did not add the main part's counts"; exit 1; }
	@echo "logic-test: passed"
