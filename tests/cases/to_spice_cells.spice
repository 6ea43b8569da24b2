* Port lines of four kit cells, typed from the kit's sg13g2_stdcell.spice
* for tests/test_to_spice.py (device lines left out).
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_nor2b_1 Y A B_N VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
