* model_column: the column's read stage alone, for the timed model's t_lbl(code), t_out and t_q
* The drawn column (extracted), with the keeper code {band} that meas/model_bench.py
* sets for each run. Its row 15 holds 1 and row 14 holds 0 (bit 15 of the access
* bench's words, 0xAAAA over 0x5555). Four reads, edges at 10, 30, 50 and 70 ns:
*   A  row 14, latch open from the edge: DOUT settles at 0
*   B  row 15, latch opened 6 ns after the edge, the GBL settled: t_q, DOUT's rise
*   C  row 14, latch opened 6 ns after the edge: t_q, DOUT's fall
*   D  row 15, latch open from the edge: t_lbl(code) and t_out
* RWL14 and RWL15 come from row_drivers on an RWL_EN line from an en_driver;
* PRE_N and KEN_N1..3 each from an en_driver, LAT_EN from a kit buf_2 as at the
* macro top; the sources have 100 ps edges and step together at each edge, as
* the controller's RWL_EN, LAT_EN and PRE_N gates do. The row, the lines and
* DOUT carry the macro's loads. RWL15 stays high for 30 ns in read D, past the
* 10 ns high phase, so that a slow read is still timed. meas/model_bench.py
* reads model_column.txt: t_q = LAT_EN rise to DOUT (B and C), t_lbl = RWL15
* rise to LBLN_L rise, t_out = LBLN_L rise to DOUT rise (D), 50 % each.
* Inner nets are named as in the schematic (xcol.xb15.q); meas/model_bench.py
* gives them the extracted column's names when the column is extracted.
.include $ROOT/build/bench/vbp_load.spice

vdd vdd 0 {vdd}

* sources: row 14 selected for the edges at 10 and 50 ns, row 15 at 30 and 70 ns
vs_rwlen s_rwlen 0 pwl(0 0 9.95n 0 10.05n {vdd} 19.95n {vdd} 20.05n 0 29.95n 0 30.05n {vdd}
+ 39.95n {vdd} 40.05n 0 49.95n 0 50.05n {vdd} 59.95n {vdd} 60.05n 0 69.95n 0 70.05n {vdd})
vs_laten s_laten 0 pwl(0 0 9.95n 0 10.05n {vdd} 20.45n {vdd} 20.55n 0 35.95n 0 36.05n {vdd}
+ 40.45n {vdd} 40.55n 0 55.95n 0 56.05n {vdd} 60.45n {vdd} 60.55n 0 69.95n 0 70.05n {vdd})
vs_pren  s_pren  0 pwl(0 0 9.95n 0 10.05n {vdd} 20.95n {vdd} 21.05n 0 29.95n 0 30.05n {vdd}
+ 40.95n {vdd} 41.05n 0 49.95n 0 50.05n {vdd} 60.95n {vdd} 61.05n 0 69.95n 0 70.05n {vdd})
vs_pa14  pa14    0 pwl(0 {vdd} 20.95n {vdd} 21.05n 0 40.95n 0 41.05n {vdd} 60.95n {vdd} 61.05n 0)
vs_pa15  pa15    0 pwl(0 0 20.95n 0 21.05n {vdd} 40.95n {vdd} 41.05n 0 60.95n 0 61.05n {vdd})
vs_ken1  s_ken1  0 {band >= 1 ? 0 : vdd}
vs_ken2  s_ken2  0 {band >= 2 ? 0 : vdd}
vs_ken3  s_ken3  0 {band >= 3 ? 0 : vdd}

* RWL_EN line: its en_driver, 52 um of wire and the 17 row drivers of the decoder
xenr s_rwlen rwl_enb vdd 0 en_driver
xcw_rwlen rwl_enb 0 cparasitic c=10.4f
xrow14 pa14 vdd rwl_enb 0 rwl14 wwl14 vdd 0 row_driver
xrow15 pa15 vdd rwl_enb 0 rwl15 wwl15 vdd 0 row_driver
xrl0  0 0 rwl_enb 0 rl_r0  rl_w0  vdd 0 row_driver
xrl1  0 0 rwl_enb 0 rl_r1  rl_w1  vdd 0 row_driver
xrl2  0 0 rwl_enb 0 rl_r2  rl_w2  vdd 0 row_driver
xrl3  0 0 rwl_enb 0 rl_r3  rl_w3  vdd 0 row_driver
xrl4  0 0 rwl_enb 0 rl_r4  rl_w4  vdd 0 row_driver
xrl5  0 0 rwl_enb 0 rl_r5  rl_w5  vdd 0 row_driver
xrl6  0 0 rwl_enb 0 rl_r6  rl_w6  vdd 0 row_driver
xrl7  0 0 rwl_enb 0 rl_r7  rl_w7  vdd 0 row_driver
xrl8  0 0 rwl_enb 0 rl_r8  rl_w8  vdd 0 row_driver
xrl9  0 0 rwl_enb 0 rl_r9  rl_w9  vdd 0 row_driver
xrl10 0 0 rwl_enb 0 rl_r10 rl_w10 vdd 0 row_driver
xrl11 0 0 rwl_enb 0 rl_r11 rl_w11 vdd 0 row_driver
xrl12 0 0 rwl_enb 0 rl_r12 rl_w12 vdd 0 row_driver
xrl13 0 0 rwl_enb 0 rl_r13 rl_w13 vdd 0 row_driver
xrl14 0 0 rwl_enb 0 rl_r14 rl_w14 vdd 0 row_driver

* rows 14 and 15 across the macro: the 15 other columns' cells as gate loads
* (WWL low, Q = 1, LBL low: no read current) and their drawn row lines, 15 x
* 1.173 fF (RWL) and 15 x 1.421 fF (WWL) from the extracted column, whose own
* share is in xcol
xcw_rwl14 rwl14 0 cparasitic c=17.6f
xcw_rwl15 rwl15 0 cparasitic c=17.6f
xcw_wwl14 wwl14 0 cparasitic c=21.3f
xcw_wwl15 wwl15 0 cparasitic c=21.3f
xl14_1   vdd 0 0 rwl14 0 vdd 0 bitcell8t
xl14_2   vdd 0 0 rwl14 0 vdd 0 bitcell8t
xl14_3   vdd 0 0 rwl14 0 vdd 0 bitcell8t
xl14_4   vdd 0 0 rwl14 0 vdd 0 bitcell8t
xl14_5   vdd 0 0 rwl14 0 vdd 0 bitcell8t
xl14_6   vdd 0 0 rwl14 0 vdd 0 bitcell8t
xl14_7   vdd 0 0 rwl14 0 vdd 0 bitcell8t
xl14_8   vdd 0 0 rwl14 0 vdd 0 bitcell8t
xl14_9   vdd 0 0 rwl14 0 vdd 0 bitcell8t
xl14_10  vdd 0 0 rwl14 0 vdd 0 bitcell8t
xl14_11  vdd 0 0 rwl14 0 vdd 0 bitcell8t
xl14_12  vdd 0 0 rwl14 0 vdd 0 bitcell8t
xl14_13  vdd 0 0 rwl14 0 vdd 0 bitcell8t
xl14_14  vdd 0 0 rwl14 0 vdd 0 bitcell8t
xl14_15  vdd 0 0 rwl14 0 vdd 0 bitcell8t
xl15_1   vdd 0 0 rwl15 0 vdd 0 bitcell8t
xl15_2   vdd 0 0 rwl15 0 vdd 0 bitcell8t
xl15_3   vdd 0 0 rwl15 0 vdd 0 bitcell8t
xl15_4   vdd 0 0 rwl15 0 vdd 0 bitcell8t
xl15_5   vdd 0 0 rwl15 0 vdd 0 bitcell8t
xl15_6   vdd 0 0 rwl15 0 vdd 0 bitcell8t
xl15_7   vdd 0 0 rwl15 0 vdd 0 bitcell8t
xl15_8   vdd 0 0 rwl15 0 vdd 0 bitcell8t
xl15_9   vdd 0 0 rwl15 0 vdd 0 bitcell8t
xl15_10  vdd 0 0 rwl15 0 vdd 0 bitcell8t
xl15_11  vdd 0 0 rwl15 0 vdd 0 bitcell8t
xl15_12  vdd 0 0 rwl15 0 vdd 0 bitcell8t
xl15_13  vdd 0 0 rwl15 0 vdd 0 bitcell8t
xl15_14  vdd 0 0 rwl15 0 vdd 0 bitcell8t
xl15_15  vdd 0 0 rwl15 0 vdd 0 bitcell8t

* the lines along the columns, each from its en_driver (LAT_EN from a kit
* buf_2, as at the macro top): the macro top's wire (29.2 fF, 1.2 fF for
* LAT_EN) and the 15 other columns, estimated as in the decoder bench: 12 fF a
* column on PRE_N, 8 fF on KEN_N, 4 fF on LAT_EN
xdpre  s_pren  pre_n  vdd 0 en_driver
xdlat  lat_en s_laten vdd 0 sg13g2_buf_2
xdken1 s_ken1  ken_n1 vdd 0 en_driver
xdken2 s_ken2  ken_n2 vdd 0 en_driver
xdken3 s_ken3  ken_n3 vdd 0 en_driver
xcl_pre  pre_n  0 cparasitic c=209f
xcl_lat  lat_en 0 cparasitic c=61f
xcl_ken1 ken_n1 0 cparasitic c=149f
xcl_ken2 ken_n2 0 cparasitic c=149f
xcl_ken3 ken_n3 0 cparasitic c=149f

* the column: rows 0-13 idle, write bitlines low as in a read
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl14 rwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl14 wwl15
+ 0 0 pre_n lat_en ken_n1 ken_n2 ken_n3 vbp dout lbln_u lbln_l vdd 0 column
* VBP: the macro's kbias, the 15 other columns' limiters and the wire (mk/vbp_load.mk)
xkb vbp vdd 0 kbias
xvbpl vbp vdd vbp_load

* DOUT load: 20 fF of wire and a kit flip-flop's D input (clock held low, own supply)
vff vff 0 {vdd}
xcld dout 0 cparasitic c=20f
xffd ffq 0 dout vff vff 0 sg13g2_dfrbpq_1

* start state: row 15 holds 1, the others 0; bitlines precharged, DOUT latched 0.
* .ic, not .nodeset: at fs_hot a nodeset left rows 14 and 15 at 0.51 V in the
* operating point, and both then fell to 0 (design notes, S7)
.ic v(xcol.xb15.q)={vdd} v(xcol.xb15.qb)=0 v(xcol.xb14.q)=0 v(xcol.xb14.qb)={vdd}
+ v(xcol.xb13.q)=0 v(xcol.xb13.qb)={vdd} v(xcol.xb12.q)=0 v(xcol.xb12.qb)={vdd}
+ v(xcol.xb11.q)=0 v(xcol.xb11.qb)={vdd} v(xcol.xb10.q)=0 v(xcol.xb10.qb)={vdd}
+ v(xcol.xb9.q)=0 v(xcol.xb9.qb)={vdd} v(xcol.xb8.q)=0 v(xcol.xb8.qb)={vdd}
+ v(xcol.xb7.q)=0 v(xcol.xb7.qb)={vdd} v(xcol.xb6.q)=0 v(xcol.xb6.qb)={vdd}
+ v(xcol.xb5.q)=0 v(xcol.xb5.qb)={vdd} v(xcol.xb4.q)=0 v(xcol.xb4.qb)={vdd}
+ v(xcol.xb3.q)=0 v(xcol.xb3.qb)={vdd} v(xcol.xb2.q)=0 v(xcol.xb2.qb)={vdd}
+ v(xcol.xb1.q)=0 v(xcol.xb1.qb)={vdd} v(xcol.xb0.q)=0 v(xcol.xb0.qb)={vdd}
+ v(xcol.lbl_u)={vdd} v(lbln_u)=0 v(xcol.lbl_l)={vdd} v(lbln_l)=0
+ v(xcol.gbl)={vdd} v(xcol.xgo.gbln)=0 v(xcol.xgo.x)=0
.ic v(xl14_1.q)={vdd} v(xl14_1.qb)=0 v(xl14_2.q)={vdd} v(xl14_2.qb)=0 v(xl14_3.q)={vdd} v(xl14_3.qb)=0 v(xl14_4.q)={vdd} v(xl14_4.qb)=0
.ic v(xl14_5.q)={vdd} v(xl14_5.qb)=0 v(xl14_6.q)={vdd} v(xl14_6.qb)=0 v(xl14_7.q)={vdd} v(xl14_7.qb)=0 v(xl14_8.q)={vdd} v(xl14_8.qb)=0
.ic v(xl14_9.q)={vdd} v(xl14_9.qb)=0 v(xl14_10.q)={vdd} v(xl14_10.qb)=0 v(xl14_11.q)={vdd} v(xl14_11.qb)=0 v(xl14_12.q)={vdd} v(xl14_12.qb)=0
.ic v(xl14_13.q)={vdd} v(xl14_13.qb)=0 v(xl14_14.q)={vdd} v(xl14_14.qb)=0 v(xl14_15.q)={vdd} v(xl14_15.qb)=0
.ic v(xl15_1.q)={vdd} v(xl15_1.qb)=0 v(xl15_2.q)={vdd} v(xl15_2.qb)=0 v(xl15_3.q)={vdd} v(xl15_3.qb)=0 v(xl15_4.q)={vdd} v(xl15_4.qb)=0
.ic v(xl15_5.q)={vdd} v(xl15_5.qb)=0 v(xl15_6.q)={vdd} v(xl15_6.qb)=0 v(xl15_7.q)={vdd} v(xl15_7.qb)=0 v(xl15_8.q)={vdd} v(xl15_8.qb)=0
.ic v(xl15_9.q)={vdd} v(xl15_9.qb)=0 v(xl15_10.q)={vdd} v(xl15_10.qb)=0 v(xl15_11.q)={vdd} v(xl15_11.qb)=0 v(xl15_12.q)={vdd} v(xl15_12.qb)=0
.ic v(xl15_13.q)={vdd} v(xl15_13.qb)=0 v(xl15_14.q)={vdd} v(xl15_14.qb)=0 v(xl15_15.q)={vdd} v(xl15_15.qb)=0

.tran 10p 100n 0 0.1n
.control
save v(rwl14) v(rwl15) v(pre_n) v(lat_en) v(ken_n1) v(ken_n2) v(ken_n3) v(lbln_l) v(xcol.xgo.gbln) v(dout)
run
set wr_singlescale
set wr_vecnames
wrdata model_column.txt v(rwl14) v(rwl15) v(pre_n) v(lat_en) v(ken_n1) v(ken_n2) v(ken_n3) v(lbln_l)
+ v(xcol.xgo.gbln) v(dout)
rusage time totiter traniter tranpoints
.endc
.end
