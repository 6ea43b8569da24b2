* known case of tests/test_ci_cost.py
.lib ../../../../../models/kit.lib mos_tt
.include ../../../../../cells.spice
* one block: 10 MOS
xb1 a b y1 vdd 0 block
vdd vdd 0 1.2
.tran 10p 10n
.control
* an X line in the control block is not an instance
let xm9 = 1
run
rusage time totiter traniter tranpoints
.endc
.end
