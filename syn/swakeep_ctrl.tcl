# Synthesis of the Swakeep controller onto the kit's sg13g2 standard cells.
# Run from the project root by `make ctrl` (mk/ctrl.mk):
#   yosys -c syn/swakeep_ctrl.tcl
# with PDK_ROOT set, TMPDIR=/tmp and TERM set (Yosys' abc can hang otherwise).
# Writes build/ctrl/swakeep_ctrl.json (read by syn/to_spice.py), a Verilog
# netlist for reading, and the cell statistics.
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/ctrl

# The kit cells instantiated in the RTL are known from the Liberty file.
read_liberty -lib $lib
read_slang --top swakeep_ctrl rtl/swakeep_ctrl.sv
hierarchy -check -top swakeep_ctrl

synth -top swakeep_ctrl -flatten
# Flip-flops and latches onto the kit's cells, then the logic by abc.
dfflibmap -liberty $lib
# One clock inverter for the falling-edge registers, not one each.
opt
abc -liberty $lib
opt_clean
# Constants from tie cells, never from a rail.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o $out/swakeep_ctrl.stat stat -liberty $lib

write_json $out/swakeep_ctrl.json
write_verilog -noattr $out/swakeep_ctrl.v
