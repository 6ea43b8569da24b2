* ugdn: unity-gain DC noise margin of the upper local bitline of one column
* Definition (Meterelliyoz et al., ISLPED 2008, Section 4.2; Alvandpour et al.,
* JSSC 37(5), 2002): the selected cell of LBL_U (row 0) holds the non-conducting
* value 0 with its RWL high; the seven other cells of LBL_U (rows 1-7) hold the
* conducting value 1 and a DC noise Vn sits on their seven RWLs. UGDN is the Vn
* at which V(LBLN_U), rising, crosses Vn; the trivial meeting of the two near
* Vn = 0 does not count (DR-11). meas/ugdn_post.py measures it on ugdn.txt.
*
* Sequence: real writes through WBL/WBLB and the WWLs (row 1-15 <- 1, then
* row 0 <- 0; the nodesets start every cell at the opposite value, so the
* writes must flip them), precharge (PRE_N low, then high), RWL0 high, then Vn
* ramped slowly from 0 so that the bistable keeper starts in its held state.
* The ramp takes {tramp} for 0.5 V; halving its rate (--at tramp=800u) moved
* UGDN by 0.07 to 0.31 mV at the four ugdn rows (doc/keeper-sweep.md).
* The keeper code follows the corner's {band}: KEN_N1 low for band >= 1,
* KEN_N2 for band >= 2, KEN_N3 for band = 3.
* Every pin is fed through a kit buffer. The seven noisy RWLs are held low by
* kit buffers whose VSS pin is the ramp Vn: a wordline driver whose ground
* carries the noise, so each RWL sits at Vn through an on NMOS.
* column: the drawn column, extracted, which signoff supplies
* VBP: the macro's kbias, loaded by the 15 other columns' limiters and the wire
* (build/bench/vbp_load.spice, written from lbl_periph's netlist by mk/vbp_load.mk)
.include $ROOT/build/bench/vbp_load.spice

.param tramp=400u vnmax=0.5
.param ramp_steps=32000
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
* the DC noise: held at 0 through the writes and the precharge, then a slow ramp
vnoise   vnoise  0 pwl(0 0 {t0ramp} 0 {t0ramp + tramp} {vnmax})

* kit buffers into the column's pins (sg13g2_buf_4: X A VDD VSS)
xbwbl  wbl    s_wbl  vdd 0 sg13g2_buf_4
xbwblb wblb   s_wblb vdd 0 sg13g2_buf_4
xbwwlh wwlh   s_wwlh vdd 0 sg13g2_buf_4
xbwwl0 wwl0   s_wwl0 vdd 0 sg13g2_buf_4
xbpren pre_n  s_pren vdd 0 sg13g2_buf_4
xblat  lat_en 0      vdd 0 sg13g2_buf_4
xbrwl0 rwl0   s_rwl0 vdd 0 sg13g2_buf_4
xbrwlo rwllo  0      vdd 0 sg13g2_buf_4
xbken1 ken_n1 s_ken1 vdd 0 sg13g2_buf_4
xbken2 ken_n2 s_ken2 vdd 0 sg13g2_buf_4
xbken3 ken_n3 s_ken3 vdd 0 sg13g2_buf_4
* the seven noisy read wordlines of LBL_U, one buffer each
xbrwl1 rwl1 0 vdd vnoise sg13g2_buf_4
xbrwl2 rwl2 0 vdd vnoise sg13g2_buf_4
xbrwl3 rwl3 0 vdd vnoise sg13g2_buf_4
xbrwl4 rwl4 0 vdd vnoise sg13g2_buf_4
xbrwl5 rwl5 0 vdd vnoise sg13g2_buf_4
xbrwl6 rwl6 0 vdd vnoise sg13g2_buf_4
xbrwl7 rwl7 0 vdd vnoise sg13g2_buf_4

* the column: rows 8-15 (LBL_L) keep their RWLs low; WWL1-15 written together
xcol rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwllo rwllo rwllo rwllo rwllo rwllo rwllo rwllo
+ wwl0 wwlh wwlh wwlh wwlh wwlh wwlh wwlh wwlh wwlh wwlh wwlh wwlh wwlh wwlh wwlh
+ wbl wblb pre_n lat_en ken_n1 ken_n2 ken_n3 vbp dout lbln_u lbln_l vdd 0 column
xkb vbp vdd 0 kbias
xvbpl vbp vdd vbp_load

* DOUT load: 20 fF of wire and a kit flip-flop's D input (clock held low, own supply)
vff vff 0 {vdd}
xcld dout 0 cparasitic c=20f
xffd ffq 0 dout vff vff 0 sg13g2_dfrbpq_1

* start every cell opposite to what it is written; keeper loops and the latch held
.nodeset v(xcol.xb0.q)={vdd} v(xcol.xb0.qb)=0
+ v(xcol.xb1.q)=0 v(xcol.xb1.qb)={vdd} v(xcol.xb2.q)=0 v(xcol.xb2.qb)={vdd}
+ v(xcol.xb3.q)=0 v(xcol.xb3.qb)={vdd} v(xcol.xb4.q)=0 v(xcol.xb4.qb)={vdd}
+ v(xcol.xb5.q)=0 v(xcol.xb5.qb)={vdd} v(xcol.xb6.q)=0 v(xcol.xb6.qb)={vdd}
+ v(xcol.xb7.q)=0 v(xcol.xb7.qb)={vdd} v(xcol.xb8.q)=0 v(xcol.xb8.qb)={vdd}
+ v(xcol.xb9.q)=0 v(xcol.xb9.qb)={vdd} v(xcol.xb10.q)=0 v(xcol.xb10.qb)={vdd}
+ v(xcol.xb11.q)=0 v(xcol.xb11.qb)={vdd} v(xcol.xb12.q)=0 v(xcol.xb12.qb)={vdd}
+ v(xcol.xb13.q)=0 v(xcol.xb13.qb)={vdd} v(xcol.xb14.q)=0 v(xcol.xb14.qb)={vdd}
+ v(xcol.xb15.q)=0 v(xcol.xb15.qb)={vdd}
+ v(xcol.lbl_u)={vdd} v(lbln_u)=0 v(xcol.lbl_l)={vdd} v(lbln_l)=0
+ v(xcol.gbl)={vdd} v(xcol.xgo.gbln)=0 v(xcol.xgo.x)=0

* the writes and precharge want fine steps; the ramp, steps of at most
* 1/ramp_steps of it (1/32000: 16 uV of Vn): at 1/8000 a mismatch sample, and
* in the keeper sweep runs at 1/9600 and 1/19200, stopped on a time step too
* small at the flip (design notes, K5); the model bench runs 1/64000 (S6)
.tran 10p {t0ramp + tramp} 0 {tramp/ramp_steps}

.control
save v(rwl1) v(rwl7) v(lbln_u) v(xcol.lbl_u) v(ken_n1) v(ken_n2) v(ken_n3) v(pre_n) v(rwl0) v(xcol.xb0.q) v(xcol.xb1.q) v(xcol.xb2.q) v(xcol.xb3.q) v(xcol.xb4.q) v(xcol.xb5.q) v(xcol.xb6.q) v(xcol.xb7.q)
run
set wr_singlescale
set wr_vecnames
wrdata ugdn.txt v(rwl1) v(rwl7) v(lbln_u) v(xcol.lbl_u) v(ken_n1) v(ken_n2) v(ken_n3) v(pre_n) v(rwl0) v(xcol.xb0.q) v(xcol.xb1.q) v(xcol.xb2.q) v(xcol.xb3.q) v(xcol.xb4.q) v(xcol.xb5.q) v(xcol.xb6.q) v(xcol.xb7.q)
rusage time totiter traniter tranpoints
.endc
.end
