* bank60: one read path of the later 64-row bank (DR-9), read of a stored 1
* Eight lbl_periph on one GBL: one with its eight bitcells on LBL0, seven idle
* (their LBLs precharged and held, RWLs of their rows low, so only their wire
* is kept), gbl_out, and 60 fF of GBL wire on top of the eight pull-downs and
* gbl_out's own devices. Run at ss_hot (ss, 1.08 V, 125 C, code 3) by
* make bank60 (mk/keeper.mk); not in CI.
*
* Sequence (50 MHz cycles of 20 ns, PRE_N low in the low phase):
*  0-9 ns   writes: row 0 <- 1, rows 1-7 <- 0 (cells start opposite by nodeset)
*  10 ns    cycle A: read row 1 (a 0): DOUT latched 0 by a real read
*  30 ns    cycle B: read row 0 (a 1): the measured read, DOUT rises
* Prints the delays from RWL0 50 % to LBL0 50 % (falling), LBLN0 50 %, GBL 50 %
* (falling) and DOUT 50 % (rising), and each stage's own delay.
.include $ROOT/build/bench/vbp_load.spice
vdd vdd 0 {vdd}

* bench sources, 100 ps edges
vs_wbl  s_wbl  0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
vs_wblb s_wblb 0 pwl(0 0 4n 0 4.1n {vdd} 9n {vdd} 9.1n 0)
vs_wwl0 s_wwl0 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
vs_wwlr s_wwlr 0 pwl(0 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0)
vs_pren s_pren 0 pwl(0 0 10n 0 10.1n {vdd} 19.5n {vdd} 19.6n 0 30n 0 30.1n {vdd} 39.5n {vdd} 39.6n 0)
vs_lat  s_lat  0 pwl(0 0 10.5n 0 10.6n {vdd} 19n {vdd} 19.1n 0 30.5n 0 30.6n {vdd} 39n {vdd} 39.1n 0)
vs_rwl1 s_rwl1 0 pwl(0 0 10.5n 0 10.6n {vdd} 19n {vdd} 19.1n 0)
vs_rwl0 s_rwl0 0 pwl(0 0 30.5n 0 30.6n {vdd} 39n {vdd} 39.1n 0)
vs_ken1 s_ken1 0 {band >= 1 ? 0 : vdd}
vs_ken2 s_ken2 0 {band >= 2 ? 0 : vdd}
vs_ken3 s_ken3 0 {band >= 3 ? 0 : vdd}

* kit buffers into the pins (sg13g2_buf_4: X A VDD VSS)
xbwbl  wbl    s_wbl  vdd 0 sg13g2_buf_4
xbwblb wblb   s_wblb vdd 0 sg13g2_buf_4
xbwwl0 wwl0   s_wwl0 vdd 0 sg13g2_buf_4
xbwwlr wwlr   s_wwlr vdd 0 sg13g2_buf_4
xbpren pre_n  s_pren vdd 0 sg13g2_buf_4
xblat  lat_en s_lat  vdd 0 sg13g2_buf_4
xbrwl0 rwl0   s_rwl0 vdd 0 sg13g2_buf_4
xbrwl1 rwl1   s_rwl1 vdd 0 sg13g2_buf_4
xbrwlo rwllo  0      vdd 0 sg13g2_buf_4
xbken1 ken_n1 s_ken1 vdd 0 sg13g2_buf_4
xbken2 ken_n2 s_ken2 vdd 0 sg13g2_buf_4
xbken3 ken_n3 s_ken3 vdd 0 sg13g2_buf_4
* RWL0 and RWL1 carry their row's other 15 read gates' worth of wire:
* 64 um x 0.2 fF/um
xcw_rwl0 rwl0 0 cparasitic c=13f
xcw_rwl1 rwl1 0 cparasitic c=13f

* the active local bitline LBL0: eight bitcells, 25 um of wire (5 fF)
xb0 wbl wblb wwl0 rwl0  lbl0 vdd 0 bitcell8t
xb1 wbl wblb wwlr rwl1  lbl0 vdd 0 bitcell8t
xb2 wbl wblb wwlr rwllo lbl0 vdd 0 bitcell8t
xb3 wbl wblb wwlr rwllo lbl0 vdd 0 bitcell8t
xb4 wbl wblb wwlr rwllo lbl0 vdd 0 bitcell8t
xb5 wbl wblb wwlr rwllo lbl0 vdd 0 bitcell8t
xb6 wbl wblb wwlr rwllo lbl0 vdd 0 bitcell8t
xb7 wbl wblb wwlr rwllo lbl0 vdd 0 bitcell8t
xcw_lbl0 lbl0 0 cparasitic c=5f
xp0 lbl0 pre_n ken_n1 ken_n2 ken_n3 vbp lbln0 gbl vdd 0 lbl_periph
* seven idle local bitlines, 25 um of wire each (their cells' RWLs are low)
xp1 lbl1 pre_n ken_n1 ken_n2 ken_n3 vbp lbln1 gbl vdd 0 lbl_periph
xp2 lbl2 pre_n ken_n1 ken_n2 ken_n3 vbp lbln2 gbl vdd 0 lbl_periph
xp3 lbl3 pre_n ken_n1 ken_n2 ken_n3 vbp lbln3 gbl vdd 0 lbl_periph
xp4 lbl4 pre_n ken_n1 ken_n2 ken_n3 vbp lbln4 gbl vdd 0 lbl_periph
xp5 lbl5 pre_n ken_n1 ken_n2 ken_n3 vbp lbln5 gbl vdd 0 lbl_periph
xp6 lbl6 pre_n ken_n1 ken_n2 ken_n3 vbp lbln6 gbl vdd 0 lbl_periph
xp7 lbl7 pre_n ken_n1 ken_n2 ken_n3 vbp lbln7 gbl vdd 0 lbl_periph
xcw_lbl1 lbl1 0 cparasitic c=5f
xcw_lbl2 lbl2 0 cparasitic c=5f
xcw_lbl3 lbl3 0 cparasitic c=5f
xcw_lbl4 lbl4 0 cparasitic c=5f
xcw_lbl5 lbl5 0 cparasitic c=5f
xcw_lbl6 lbl6 0 cparasitic c=5f
xcw_lbl7 lbl7 0 cparasitic c=5f
* VBP: kbias with the macro's load beyond this bench's eight peripheries (30
* idle ones' limiters and the wire, mk/vbp_load.mk); a bank's own bias plan is
* not set yet
xkb vbp vdd 0 kbias
xvbpl vbp vdd vbp_load
* LBLN inside each periphery: 5 um x 0.2 fF/um
xcw_lbln0 lbln0 0 cparasitic c=1f
* the global bitline: 300 um x 0.2 fF/um = 60 fF, and its output end
xcw_gbl gbl 0 cparasitic c=60f
xgo gbl pre_n lat_en dout vdd 0 gbl_out

* DOUT load: 20 fF of wire and a kit flip-flop's D input (clock held low, own supply)
vff vff 0 {vdd}
xcld dout 0 cparasitic c=20f
xffd ffq 0 dout vff vff 0 sg13g2_dfrbpq_1

.nodeset v(xb0.q)=0 v(xb0.qb)={vdd} v(xb1.q)={vdd} v(xb1.qb)=0
+ v(xb2.q)={vdd} v(xb2.qb)=0 v(xb3.q)={vdd} v(xb3.qb)=0 v(xb4.q)={vdd} v(xb4.qb)=0
+ v(xb5.q)={vdd} v(xb5.qb)=0 v(xb6.q)={vdd} v(xb6.qb)=0 v(xb7.q)={vdd} v(xb7.qb)=0
+ v(lbl0)={vdd} v(lbln0)=0 v(gbl)={vdd} v(xgo.gbln)=0 v(xgo.x)={vdd}

* no control block (a run in one would run the deck twice with its .meas):
* acct prints ngspice's rusage lines at the end
.option acct
.tran 5p 40n

* cycle A must leave DOUT at 0 before the measured read (checked by dout_before)
.meas tran dout_before find v(dout) at=30n
.meas tran t_rwl_lbl  trig v(rwl0) val={vdd/2} rise=1 td=30n targ v(lbl0)  val={vdd/2} fall=1 td=30n
.meas tran t_rwl_lbln trig v(rwl0) val={vdd/2} rise=1 td=30n targ v(lbln0) val={vdd/2} rise=1 td=30n
.meas tran t_rwl_gbl  trig v(rwl0) val={vdd/2} rise=1 td=30n targ v(gbl)   val={vdd/2} fall=1 td=30n
.meas tran t_rwl_dout trig v(rwl0) val={vdd/2} rise=1 td=30n targ v(dout)  val={vdd/2} rise=1 td=30n
.meas tran t_lbl_lbln  trig v(lbl0)  val={vdd/2} fall=1 td=30n targ v(lbln0) val={vdd/2} rise=1 td=30n
.meas tran t_lbln_gbl  trig v(lbln0) val={vdd/2} rise=1 td=30n targ v(gbl)   val={vdd/2} fall=1 td=30n
.meas tran t_gbl_dout  trig v(gbl)   val={vdd/2} fall=1 td=30n targ v(dout)  val={vdd/2} rise=1 td=30n
.meas tran dout_after find v(dout) at=39n

.meas tran bank_rwl_lbl_ps  param='t_rwl_lbl*1e12'
.meas tran bank_rwl_lbln_ps param='t_rwl_lbln*1e12'
.meas tran bank_rwl_gbl_ps  param='t_rwl_gbl*1e12'
.meas tran bank_rwl_dout_ps param='t_rwl_dout*1e12'
.meas tran bank_stage_lbln_ps param='t_lbl_lbln*1e12'
.meas tran bank_stage_gbl_ps  param='t_lbln_gbl*1e12'
.meas tran bank_stage_dout_ps param='t_gbl_dout*1e12'

* only the measured nodes are kept
.save v(rwl0) v(lbl0) v(lbln0) v(gbl) v(dout) v(rwl1)
.end
