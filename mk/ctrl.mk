# Controller: synthesis onto the kit's sg13g2 standard cells, the SPICE
# netlist for the transistor-level benches, and the Icarus self-check.
#   make ctrl       -> build/ctrl/swakeep_ctrl.spice (generated, never committed)
#   make ctrl-test  -> tests/ctrl/tb_swakeep_ctrl.sv on the RTL and on the
#                      synthesised netlist (kit cell models)

CTRL_OUT   := $(BUILD)/ctrl
KIT_SC      = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
# Subcircuit port order: buses bit by bit, lowest first; VDD VSS follow.
CTRL_PORTS := CLK RST_N ME WE ADDR DIN BAND EN_FAR RWL_EN WWL_EN LAT_EN PRE_N WEN A_L D_L KEN_N
# Yosys' abc hangs with TERM unset or dumb and a long TMPDIR; HOME may be empty.
CTRL_ENV    = env HOME=$(XHOME) TMPDIR=/tmp TERM=xterm

.PHONY: ctrl ctrl-test ctrl-check-pdk

ctrl: $(CTRL_OUT)/swakeep_ctrl.spice

ctrl-check-pdk:
	@test -n "$(PDK_ROOT)" -a -d "$(KIT_SC)" || { echo "PDK_ROOT does not point at the kit"; exit 1; }

$(CTRL_OUT)/swakeep_ctrl.json: rtl/swakeep_ctrl.sv syn/swakeep_ctrl.tcl | ctrl-check-pdk
	@mkdir -p $(CTRL_OUT) $(XHOME)
	$(CTRL_ENV) yosys -q -c syn/swakeep_ctrl.tcl -l $(CTRL_OUT)/yosys.log
	@test -s $@ || { echo "yosys wrote no $@"; exit 1; }

$(CTRL_OUT)/swakeep_ctrl.spice: $(CTRL_OUT)/swakeep_ctrl.json syn/to_spice.py
	$(PYTHON) syn/to_spice.py $< $(KIT_SC)/spice/sg13g2_stdcell.spice swakeep_ctrl "$(CTRL_PORTS)" $@.tmp
	mv $@.tmp $@

CTRL_TB    := tests/ctrl/tb_swakeep_ctrl.sv
CTRL_KITV   = $(KIT_SC)/verilog/sg13g2_stdcell.v $(KIT_SC)/verilog/sg13g2_udp.v

ctrl-test: $(CTRL_OUT)/swakeep_ctrl.json | ctrl-check-pdk
	@mkdir -p $(CTRL_OUT)
	iverilog -g2012 -o $(CTRL_OUT)/tb_rtl.vvp $(CTRL_TB) rtl/swakeep_ctrl.sv $(CTRL_KITV) 2>$(CTRL_OUT)/iverilog_rtl.log || { cat $(CTRL_OUT)/iverilog_rtl.log; exit 1; }
	vvp -n $(CTRL_OUT)/tb_rtl.vvp | tee $(CTRL_OUT)/tb_rtl.log
	@grep -qx 'ctrl-test: 0 failures' $(CTRL_OUT)/tb_rtl.log && ! grep -q '^FAIL' $(CTRL_OUT)/tb_rtl.log || { echo "ctrl-test failed on the RTL"; exit 1; }
	iverilog -g2012 -o $(CTRL_OUT)/tb_gates.vvp $(CTRL_TB) $(CTRL_OUT)/swakeep_ctrl.v $(CTRL_KITV) 2>$(CTRL_OUT)/iverilog_gates.log || { cat $(CTRL_OUT)/iverilog_gates.log; exit 1; }
	vvp -n $(CTRL_OUT)/tb_gates.vvp | tee $(CTRL_OUT)/tb_gates.log
	@grep -qx 'ctrl-test: 0 failures' $(CTRL_OUT)/tb_gates.log && ! grep -q '^FAIL' $(CTRL_OUT)/tb_gates.log || { echo "ctrl-test failed on the synthesised netlist"; exit 1; }
