* known case of tests/test_ci_cost.py
.lib ../../../../../../../models/kit.lib mos_tt
.include ../../../../../../../cells.spice
* two blocks (20 MOS) and one MOS at the top: 21
xb1 a b y1 vdd 0 block
xb2 a b
+ y2 vdd 0 block
xm1 y1 y2 0 0 sg13_lv_nmos w=0.15u l=0.13u
vdd vdd 0 1.2
.tran 10p 10n
.control
* an X line in the control block is not an instance
let xm9 = 1
run
rusage time totiter traniter tranpoints
.endc
.end
