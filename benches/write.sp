* write: one bitcell8t written 0 over 1, then 1 over 0, on its column's write bitlines
* The cell under test (xdut) sits on WBL/WBLB with the column's 15 other cells
* (holding data, their WWL low) and 50 um of wire per write bitline, driven by
* one write_driver. Its WWL comes from a row_driver (PA = PB = high, RWL_EN low,
* WWL_EN the pulse) loaded by the row's 15 other cells' access gates and the
* extracted row line; the cell under test is the far one. WEN comes from an
* en_driver over 70 um of wire; the other 15 write drivers' WEN inputs (0.9 um of gate each)
* are left out to keep the bench short, so WEN falls a little faster here than
* in the macro (which brings the bitlines down sooner after WWL: not kinder).
* D comes from a kit buffer (standing in for the controller's latch) over 40 um.
* The macro's closing order: WWL falls first, and WEN and D change only once
* WWL is low at the far end (the falling-edge handshake on EN_FAR).
* Prints, as name = number:
*   t_write0_ns   write 0 over 1: WWL 50 % rise to the later of Q past 10 % and QB past 90 % of VDD
*   t_write1_ns   write 1 over 0: WWL 50 % rise to the later of Q past 90 % and QB past 10 % of VDD
*   t_write_ns    the worse of the two (row write_time)
*   q_margin0_mv  V(QB) - V(Q) a few ns after write 0 has closed and both write bitlines are low
*   q_margin1_mv  V(Q) - V(QB) likewise after write 1
*   q_margin_mv   the smaller of the two (row write_kept): positive while the written value is kept
*   t_close_ns    least delay from WWL's fall past 10 % of VDD at the far cell to the first
*                 move of D, WBL or WBLB (10 % of VDD from its level), as the march's
*                 row order_wwl_write measures it in the macro
*   t_wl_off_ns, t_d_path_ns  the two delays below, as this run gives them (from each
*                 source's 50 % point: the sources' equal edges drop out of t_close)

* timing
* t_close: D moves this long after WWL is low at the far end: the least that
* the macro shows, march.m_wwl_wbl_ns at ff_hot (0.474 ns; tt 0.710, ss_hot
* 1.129, fs_hot 0.619, sf_cold 0.873 ns), the march of the CI run of commit
* cadff25, replica loaded as a real row (DR-18)
.param t_close=0.474n
* t_wl_off: from the WWL_EN source's fall to WWL below 10 % of VDD at the far
* cell (kit buffer, row_driver, the row's line), and t_d_path: from the D
* source to D's first move at the write driver (kit buffer), each from its
* source's 50 % point, at ss, 1.08 V, -40 C, the slowest corner, without
* mismatch (0.423 ns, with 0.02 ns more for the mismatch spread, and 0.090 ns).
* D moves first and WEN (kit buffer, en_driver) falls after it, both from one
* source edge: in the macro D_L moves first between two writes, WEN before a
* read. Elsewhere WWL closes sooner by more than D's path shortens;
* t_close_ns prints what each run gives.
.param t_wl_off=0.44n t_d_path=0.09n
* t_wen_on: WEN and D are set this long before WWL_EN rises (the low phase)
.param t_wen_on=2n
* t_wl: WWL_EN pulse; t_hold: wait after WEN's fall before the margin is read
.param t_wl=4n t_hold=3n t_edge=100p
.param t_on1=3n
.param t_off1={t_on1+t_wl+t_wl_off+t_close-t_d_path}
.param t_m1={t_off1+t_hold}
.param t_on2={t_m1+0.2n+t_wen_on}
.param t_off2={t_on2+t_wl+t_wl_off+t_close-t_d_path}
.param t_m2={t_off2+t_hold}
.param t_end={t_m2+0.2n}

* supplies and pins
vdd vdd 0 {vdd}
* WWL_EN pulses at t_on1 and t_on2, t_wl wide
vs_wle s_wle 0 pwl(0 0 {t_on1} 0 {t_on1+t_edge} {vdd} {t_on1+t_wl} {vdd} {t_on1+t_wl+t_edge} 0
+ {t_on2} 0 {t_on2+t_edge} {vdd} {t_on2+t_wl} {vdd} {t_on2+t_wl+t_edge} 0)
* WEN: on t_wen_on before each pulse, off at t_off1 and t_off2
vs_wen s_wen 0 pwl(0 0 {t_on1-t_wen_on} 0 {t_on1-t_wen_on+t_edge} {vdd} {t_off1} {vdd} {t_off1+t_edge} 0
+ {t_on2-t_wen_on} 0 {t_on2-t_wen_on+t_edge} {vdd} {t_off2} {vdd} {t_off2+t_edge} 0)
* D: 0 for the first write, 1 for the second, 0 again after it; its source steps
* with WEN's, and D moves first (t_d_path)
vs_d s_d 0 pwl(0 0 {t_off1} 0 {t_off1+t_edge} {vdd} {t_off2} {vdd} {t_off2+t_edge} 0)
* static levels: PA = PB = high, RWL_EN and the other rows' wordlines low
vs_hi s_hi 0 {vdd}
vs_lo s_lo 0 0
xb_wle wle s_wle vdd 0 sg13g2_buf_4
xb_wen wen_in s_wen vdd 0 sg13g2_buf_4
xb_d d s_d vdd 0 sg13g2_buf_1
xb_hi hi s_hi vdd 0 sg13g2_buf_1
xb_lo lo s_lo vdd 0 sg13g2_buf_1

* wordline
xrd hi hi lo wle rwl wwl vdd 0 row_driver
* WWL and RWL across the 16 columns: the extracted column's drawn lines, 16 x
* 1.421 fF and 16 x 1.173 fF (its heaviest row), as on the decoder's replica
xcw_wwl wwl 0 cparasitic c=22.73f
xcw_rwl rwl 0 cparasitic c=18.77f
* the row's 15 other cells (other columns: written 1 by their own bitlines)
xr1  vdd 0 wwl rwl vdd vdd 0 bitcell8t
xr2  vdd 0 wwl rwl vdd vdd 0 bitcell8t
xr3  vdd 0 wwl rwl vdd vdd 0 bitcell8t
xr4  vdd 0 wwl rwl vdd vdd 0 bitcell8t
xr5  vdd 0 wwl rwl vdd vdd 0 bitcell8t
xr6  vdd 0 wwl rwl vdd vdd 0 bitcell8t
xr7  vdd 0 wwl rwl vdd vdd 0 bitcell8t
xr8  vdd 0 wwl rwl vdd vdd 0 bitcell8t
xr9  vdd 0 wwl rwl vdd vdd 0 bitcell8t
xr10 vdd 0 wwl rwl vdd vdd 0 bitcell8t
xr11 vdd 0 wwl rwl vdd vdd 0 bitcell8t
xr12 vdd 0 wwl rwl vdd vdd 0 bitcell8t
xr13 vdd 0 wwl rwl vdd vdd 0 bitcell8t
xr14 vdd 0 wwl rwl vdd vdd 0 bitcell8t
xr15 vdd 0 wwl rwl vdd vdd 0 bitcell8t

* column
* the cell under test, at the far end of its row
xdut wbl wblb wwl rwl vdd vdd 0 bitcell8t
* the column's 15 other cells: wordlines low, LBLs precharged, alternate data
xc1  wbl wblb lo lo vdd vdd 0 bitcell8t
xc2  wbl wblb lo lo vdd vdd 0 bitcell8t
xc3  wbl wblb lo lo vdd vdd 0 bitcell8t
xc4  wbl wblb lo lo vdd vdd 0 bitcell8t
xc5  wbl wblb lo lo vdd vdd 0 bitcell8t
xc6  wbl wblb lo lo vdd vdd 0 bitcell8t
xc7  wbl wblb lo lo vdd vdd 0 bitcell8t
xc8  wbl wblb lo lo vdd vdd 0 bitcell8t
xc9  wbl wblb lo lo vdd vdd 0 bitcell8t
xc10 wbl wblb lo lo vdd vdd 0 bitcell8t
xc11 wbl wblb lo lo vdd vdd 0 bitcell8t
xc12 wbl wblb lo lo vdd vdd 0 bitcell8t
xc13 wbl wblb lo lo vdd vdd 0 bitcell8t
xc14 wbl wblb lo lo vdd vdd 0 bitcell8t
xc15 wbl wblb lo lo vdd vdd 0 bitcell8t
* WBL, WBLB: the extracted column's wiring (12.0 and 14.3 fF, signoff extract
* signoff/column.toml column) and 10 um to the write driver
xcw_wbl  wbl  0 cparasitic c=14f
xcw_wblb wblb 0 cparasitic c=16.3f

* write drivers
* D from the controller's latch over 40 um x 0.2 fF/um
xcw_d d 0 cparasitic c=8f
xwd d wen wbl wblb vdd 0 write_driver
* WEN: the enable driver of the 16 write drivers, over 70 um x 0.2 fF/um
xen wen_in wen vdd 0 en_driver
xcw_wen wen 0 cparasitic c=14f

* initial state
* bistable nodes: the cell under test holds 1; the column's cells alternate; the
* row's cells hold 1
.ic v(xdut.q)={vdd} v(xdut.qb)=0
.ic v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)=0 v(xc15.qb)={vdd}
.ic v(xr1.q)={vdd} v(xr1.qb)=0 v(xr2.q)={vdd} v(xr2.qb)=0 v(xr3.q)={vdd} v(xr3.qb)=0
.ic v(xr4.q)={vdd} v(xr4.qb)=0 v(xr5.q)={vdd} v(xr5.qb)=0 v(xr6.q)={vdd} v(xr6.qb)=0
.ic v(xr7.q)={vdd} v(xr7.qb)=0 v(xr8.q)={vdd} v(xr8.qb)=0 v(xr9.q)={vdd} v(xr9.qb)=0
.ic v(xr10.q)={vdd} v(xr10.qb)=0 v(xr11.q)={vdd} v(xr11.qb)=0 v(xr12.q)={vdd} v(xr12.qb)=0
.ic v(xr13.q)={vdd} v(xr13.qb)=0 v(xr14.q)={vdd} v(xr14.qb)=0 v(xr15.q)={vdd} v(xr15.qb)=0

.save v(wwl) v(wen) v(wbl) v(wblb) v(d) v(s_wle) v(s_d) v(xdut.q) v(xdut.qb)
* no control block (a run in one would run the deck twice with its .meas):
* acct prints ngspice's rusage lines at the end
.option acct
.tran 5p {t_end}

* figures
* write 0 over 1 (first WWL pulse)
.meas tran tw_on1 when v(wwl)={vdd/2} rise=1
.meas tran tq_fall0 when v(xdut.q)={0.1*vdd} fall=1 td={t_on1}
.meas tran tqb_rise0 when v(xdut.qb)={0.9*vdd} rise=1 td={t_on1}
.meas tran t_write0_ns param='1e9*(max(tq_fall0,tqb_rise0)-tw_on1)'
* write 1 over 0 (second WWL pulse)
.meas tran tw_on2 when v(wwl)={vdd/2} rise=1 td={t_on2}
.meas tran tq_rise1 when v(xdut.q)={0.9*vdd} rise=1 td={t_on2}
.meas tran tqb_fall1 when v(xdut.qb)={0.1*vdd} fall=1 td={t_on2}
.meas tran t_write1_ns param='1e9*(max(tq_rise1,tqb_fall1)-tw_on2)'
.meas tran t_write_ns param='max(t_write0_ns,t_write1_ns)'
* the stored value a few ns after each write has closed (both write bitlines low)
.meas tran vq_m1 find v(xdut.q) at={t_m1}
.meas tran vqb_m1 find v(xdut.qb) at={t_m1}
.meas tran vq_m2 find v(xdut.q) at={t_m2}
.meas tran vqb_m2 find v(xdut.qb) at={t_m2}
.meas tran q_margin0_mv param='1e3*(vqb_m1-vq_m1)'
.meas tran q_margin1_mv param='1e3*(vq_m2-vqb_m2)'
.meas tran q_margin_mv param='min(q_margin0_mv,q_margin1_mv)'
* the closing order actually met: WWL low at the far cell, then the first move
* of D or of the write bitline that is high (the low one moves only after D or WEN)
.meas tran twl_low1 when v(wwl)={0.1*vdd} fall=1 td={t_on1}
.meas tran td_mv1 when v(d)={0.1*vdd} rise=1 td={t_on1}
.meas tran tbl_mv1 when v(wblb)={0.9*vdd} fall=1 td={t_on1}
.meas tran twl_low2 when v(wwl)={0.1*vdd} fall=1 td={t_on2}
.meas tran td_mv2 when v(d)={0.9*vdd} fall=1 td={t_on2}
.meas tran tbl_mv2 when v(wbl)={0.9*vdd} fall=1 td={t_on2}
.meas tran t_close_ns param='1e9*min(min(td_mv1,tbl_mv1)-twl_low1,min(td_mv2,tbl_mv2)-twl_low2)'
.meas tran tswle1 when v(s_wle)={vdd/2} fall=1 td={t_on1}
.meas tran tsd1 when v(s_d)={vdd/2} rise=1 td={t_on1}
.meas tran t_wl_off_ns param='1e9*(twl_low1-tswle1)'
.meas tran t_d_path_ns param='1e9*(td_mv1-tsd1)'
.end
