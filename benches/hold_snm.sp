* hold_snm: butterfly of one bitcell8t, loop opened, both wordlines low
* The open-loop copy (make bench-netlists: meas/openloop.py) has the same
* devices as bitcell8t, so each keeps its own mismatch draw; its two core
* inverters' inputs QIN and QBIN are swept together from 0 to VDD in one DC
* sweep (the two halves share only the rails). Hold: WWL and RWL low, the write
* bitlines low as the write driver holds them outside a write, LBL at VDD as its
* precharge holds it (a supply stands for the precharge device). The low pins
* come through a kit buffer; the swept inputs are the cell's own storage nodes
* and take the ideal source. meas/snm_post.py takes the largest square in each
* lobe and prints snm_mv (the smaller lobe), snm_q0_mv and snm_q1_mv.
.include $ROOT/build/bench/bitcell8t_open.spice

vdd vdd 0 {vdd}
vs_lo s_lo 0 0
xb_lo lo s_lo vdd 0 sg13g2_buf_1
vin vin 0 0
* WBL WBLB WWL RWL LBL VDD VSS QBIN QIN Q QB
xdut lo lo lo lo vdd vdd 0 vin vin q qb bitcell8t_open

.dc vin 0 {vdd} 1m
.control
save v(vin) v(q) v(qb)
run
set wr_singlescale
set wr_vecnames
wrdata butterfly.txt v(vin) v(q) v(qb)
rusage time totiter traniter tranpoints
.endc
.end
