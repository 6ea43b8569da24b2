* access_codes: read access of the whole Swakeep macro with the hot code and then the cold code
* At the row's temperature (-40 C), rows 15 and 14 storing inverse words from
* t = 0 (.ic, no write): reset with the band pins at code 3 (the reset
* code, in force at once), row 14 read, row 15 read (t_hot); then the band pins
* move to code 0, idle cycles let it be agreed (DR-19), and the same two reads
* repeat, the measured one at the 14th rising edge after the pins move
* (meas/stimulus.py, AGREE_EDGES) (t_cold). The post script
* meas/access_post.py --codes prints both, the codes in force at the measured
* edges (it fails unless they are 3 and 0, DR-7) and speedup_pct.
* Beside the macro, two fixtures of the same cells print the keeper current of
* codes 0 and 3 and the read stack's current, each with its LBL held at VDD/2
* (DR-8): the keeper with LBLN held low (its held state), the read stack with
* Q = 1 and RWL high. These fixtures are ideal sources on bench nodes, outside
* the macro; the keepers' VBP comes from a kbias of their own, loaded as in the
* macro (the two fixtures and 30 idle peripheries' limiters: 32).
.include $ROOT/benches/macro_fixture.spice
.include $ROOT/build/stim/access_codes_stim.spice
.include $ROOT/build/bench/vbp_load.spice

* keeper current of codes 0 and 3: LBL at VDD/2, LBLN low, PRE_N off, GBL high
xkp0 kl0 kpre kken0 kken0 kken0 kvbp kln0 kgbl vddb 0 lbl_periph
xkp3 kl3 kpre kken3 kken3 kken3 kvbp kln3 kgbl vddb 0 lbl_periph
xkbf kvbp vddb 0 kbias
xkbfl kvbp vddb vbp_load
vkl0 kl0 0 {vdd/2}
vkl3 kl3 0 {vdd/2}
vkln0 kln0 0 0
vkln3 kln3 0 0
vkpre kpre 0 {vdd}
vkgbl kgbl 0 {vdd}
vkken0 kken0 0 {vdd}
vkken3 kken3 0 0
* read stack current: a bitcell held at Q = 1 (written through its access devices), RWL high, LBL at VDD/2
xrc rwbl rwblb rwwl rrwl rlbl vddb 0 bitcell8t
vrwbl rwbl 0 {vdd}
vrwblb rwblb 0 0
vrwwl rwwl 0 {vdd}
vrrwl rrwl 0 {vdd}
vrlbl rlbl 0 {vdd/2}

* Reset and the wait for code 0 are a functional run: ngspice's default
* tolerance there, the configuration's 1e-4 over each pair of reads (from 2 ns
* before the first read's edge to 2 ns before the second's cycle ends; design
* notes, S10)
.option reltol=1e-3
.tran 20p {stim_stop} 0 1n
.control
save v(clk) v(xm.ken_n1) v(xm.ken_n2) v(xm.ken_n3) i(vkl0) i(vkl3) i(vrlbl)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
* one stop at a time: delete takes every stop (they share their numbers with the saves)
stop when time > $&stim_reads1
run
option reltol=1e-4
delete all
stop when time > $&stim_rest1
resume
option reltol=1e-3
delete all
stop when time > $&stim_reads2
resume
option reltol=1e-4
delete all
resume
meas tran ik0_a find i(vkl0) at=5n
meas tran ik3_a find i(vkl3) at=5n
meas tran ird_a find i(vrlbl) at=5n
* the keeper sources current into its LBL source (positive), the read stack sinks it (negative)
let i_keeper0_ua = ik0_a*1e6
let i_keeper3_ua = ik3_a*1e6
let i_read_ua = -ird_a*1e6
let keeper0_share_pct = 100*ik0_a/(-ird_a)
let keeper3_share_pct = 100*ik3_a/(-ird_a)
echo "i_keeper0_ua = $&i_keeper0_ua"
echo "i_keeper3_ua = $&i_keeper3_ua"
echo "i_read_ua = $&i_read_ua"
echo "keeper0_share_pct = $&keeper0_share_pct"
echo "keeper3_share_pct = $&keeper3_share_pct"
set wr_singlescale
set wr_vecnames
wrdata access_codes.txt v(clk) v(xm.ken_n1) v(xm.ken_n2) v(xm.ken_n3)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
rusage time totiter traniter tranpoints
.endc
.end
