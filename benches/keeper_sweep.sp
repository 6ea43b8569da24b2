* keeper_sweep: UGDN of one local bitline against the strength of one whole keeper code
* The local bitline of the ugdn bench (eight bitcell8t, 25 um of wire) with
* lbl_periph as drawn and the macro's bias branch: build/keeper/kbias_swept.spice
* is kbias's own netlist with MNR's length divided by {kref}, so that kref
* scales the reference current, and with it every leg of the code together on
* the shared gate VBP (DR-25). make keeper-sweep writes it from
* build/xschem/kbias.spice. VBP is loaded as in the macro: a second lbl_periph
* (the column's other end, here the meter below) and vbp_load: the other 15
* columns' limiter gates and the line's wire (build/bench/vbp_load.spice).
* The enables follow {band} as in the ugdn bench.
* The meter: a second lbl_periph on the same VBP and code with LBL held at
* VDD/2 and LBLN at 0 (keeper fully on, as in benches/keeper_sweep_share.sp);
* the current its LBL source takes is the code's keeper current.
* The stimulus and the UGDN definition are those of benches/ugdn.sp: real
* writes (row 0 <- 0, rows 1-7 <- 1), precharge, RWL0 high, then Vn ramped on
* the seven other RWLs at the ugdn bench's rate (here 0.6 V in 480 us); the post
* script (meas/keeper_sweep.py) takes the rising crossing of V(LBLN) through Vn
* and the keeper current at the ramp's start.
.include $ROOT/build/keeper/kbias_swept.spice
.include $ROOT/build/bench/vbp_load.spice

.param kref=1
.param tramp=480u vnmax=0.6 nstep=38400
.param t0ramp=14n

vdd vdd 0 {vdd}

* bench sources, 100 ps edges
vs_wbl   s_wbl   0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
vs_wblb  s_wblb  0 pwl(0 0 4n 0 4.1n {vdd} 8n {vdd} 8.1n 0)
vs_wwlh  s_wwlh  0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
vs_wwl0  s_wwl0  0 pwl(0 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0)
vs_pren  s_pren  0 pwl(0 0 11n 0 11.1n {vdd})
vs_rwl0  s_rwl0  0 pwl(0 0 12n 0 12.1n {vdd})
vs_ken1  s_ken1  0 {band >= 1 ? 0 : vdd}
vs_ken2  s_ken2  0 {band >= 2 ? 0 : vdd}
vs_ken3  s_ken3  0 {band >= 3 ? 0 : vdd}
vnoise   vnoise  0 pwl(0 0 {t0ramp} 0 {t0ramp + tramp} {vnmax})

* kit buffers into the pins (sg13g2_buf_4: X A VDD VSS)
xbwbl  wbl    s_wbl  vdd 0 sg13g2_buf_4
xbwblb wblb   s_wblb vdd 0 sg13g2_buf_4
xbwwlh wwlh   s_wwlh vdd 0 sg13g2_buf_4
xbwwl0 wwl0   s_wwl0 vdd 0 sg13g2_buf_4
xbpren pre_n  s_pren vdd 0 sg13g2_buf_4
xbrwl0 rwl0   s_rwl0 vdd 0 sg13g2_buf_4
xbken1 ken_n1 s_ken1 vdd 0 sg13g2_buf_4
xbken2 ken_n2 s_ken2 vdd 0 sg13g2_buf_4
xbken3 ken_n3 s_ken3 vdd 0 sg13g2_buf_4
* the seven noisy read wordlines, held low by buffers whose VSS pin is Vn
xbrwl1 rwl1 0 vdd vnoise sg13g2_buf_4
xbrwl2 rwl2 0 vdd vnoise sg13g2_buf_4
xbrwl3 rwl3 0 vdd vnoise sg13g2_buf_4
xbrwl4 rwl4 0 vdd vnoise sg13g2_buf_4
xbrwl5 rwl5 0 vdd vnoise sg13g2_buf_4
xbrwl6 rwl6 0 vdd vnoise sg13g2_buf_4
xbrwl7 rwl7 0 vdd vnoise sg13g2_buf_4

* the local bitline: eight cells and 25 um x 0.2 fF/um of wire (as spice/column.spice)
xb0 wbl wblb wwl0 rwl0 lbl vdd 0 bitcell8t
xb1 wbl wblb wwlh rwl1 lbl vdd 0 bitcell8t
xb2 wbl wblb wwlh rwl2 lbl vdd 0 bitcell8t
xb3 wbl wblb wwlh rwl3 lbl vdd 0 bitcell8t
xb4 wbl wblb wwlh rwl4 lbl vdd 0 bitcell8t
xb5 wbl wblb wwlh rwl5 lbl vdd 0 bitcell8t
xb6 wbl wblb wwlh rwl6 lbl vdd 0 bitcell8t
xb7 wbl wblb wwlh rwl7 lbl vdd 0 bitcell8t
xcw_lbl lbl 0 cparasitic c=5f
xcw_wbl wbl 0 cparasitic c=10f
xcw_wblb wblb 0 cparasitic c=10f
xp lbl pre_n ken_n1 ken_n2 ken_n3 vbp lbln gbl vdd 0 lbl_periph
xcw_lbln lbln 0 cparasitic c=1f

* bias branch and VBP's load as in the macro
xkb vbp vdd 0 kbias_swept
xld vbp vdd vbp_load
* the meter (its precharge and pull-down held off)
vlm lm 0 {vdd/2}
vlnm lnm 0 0
xm lm vdd ken_n1 ken_n2 ken_n3 vbp lnm vdd vdd 0 lbl_periph
* GBL held precharged by the column's own end
xcw_gbl gbl 0 cparasitic c=11f
xgo gbl pre_n 0 dout vdd 0 gbl_out

.nodeset v(xb0.q)={vdd} v(xb0.qb)=0
+ v(xb1.q)=0 v(xb1.qb)={vdd} v(xb2.q)=0 v(xb2.qb)={vdd} v(xb3.q)=0 v(xb3.qb)={vdd}
+ v(xb4.q)=0 v(xb4.qb)={vdd} v(xb5.q)=0 v(xb5.qb)={vdd} v(xb6.q)=0 v(xb6.qb)={vdd}
+ v(xb7.q)=0 v(xb7.qb)={vdd}
+ v(lbl)={vdd} v(lbln)=0 v(gbl)={vdd} v(xgo.gbln)=0 v(xgo.x)=0

* steps of at most 1/38400 of the ramp (16 uV of Vn): with the folded limiter
* runs stopped at the flip on a time step too small at 1/9600 and at 1/19200
* (design notes, K5); with kbias, code 1 at 50 C and kref = 0.6 still stopped so
.tran 10p {t0ramp + tramp} 0 {tramp/nstep}

.control
save i(vlm) v(vbp) v(rwl1) v(rwl7) v(lbln) v(lbl) v(pre_n) v(rwl0) v(ken_n1) v(ken_n2) v(ken_n3) v(xb0.q) v(xb1.q) v(xb2.q) v(xb3.q) v(xb4.q) v(xb5.q) v(xb6.q) v(xb7.q)
run
set wr_singlescale
set wr_vecnames
wrdata sweep.txt i(vlm) v(vbp) v(rwl1) v(rwl7) v(lbln) v(lbl) v(pre_n) v(rwl0) v(ken_n1) v(ken_n2) v(ken_n3) v(xb0.q) v(xb1.q) v(xb2.q) v(xb3.q) v(xb4.q) v(xb5.q) v(xb6.q) v(xb7.q)
rusage time totiter traniter tranpoints
.endc
.end
