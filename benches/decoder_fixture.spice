* The controller-and-decoder fixture of the decoder and capture benches
* (.included by their decks): the synthesised controller and the decoder as
* transistors, every pin through a kit sg13g2_buf_4 from the deck's sources on
* nodes s_clk, s_rst, s_me, s_we, s_a0..s_a3, s_deven (the 8 even DIN pins),
* s_dodd (the 8 odd ones), s_b0, s_b1; EN_FAR fed back from the decoder's
* replica row. Rows 0 and 15 carry 16 bitcell8t (their gates) and the
* extracted row lines of 16 columns, as the replica row does; the others the
* same lines and one bitcell8t; the controller's other outputs drive an
* en_driver each (LAT_EN a kit buf_2) into an estimate of the macro top's
* line, as at the top. The deck adds the sources and the analysis.
.include $ROOT/build/ctrl/swakeep_ctrl.spice
.include $ROOT/spice/decoder.spice

vdd vdd 0 {vdd}

* every pin through a kit buffer: a real source impedance and real edges
xbclk  clk    s_clk   vdd 0 sg13g2_buf_4
xbrst  rst_n  s_rst   vdd 0 sg13g2_buf_4
xbme   me     s_me    vdd 0 sg13g2_buf_4
xbwe   we     s_we    vdd 0 sg13g2_buf_4
xba0   a0     s_a0    vdd 0 sg13g2_buf_4
xba1   a1     s_a1    vdd 0 sg13g2_buf_4
xba2   a2     s_a2    vdd 0 sg13g2_buf_4
xba3   a3     s_a3    vdd 0 sg13g2_buf_4
* the 8 even and the 8 odd DIN pins share a buffer each (same waveform)
xbdev  deven  s_deven vdd 0 sg13g2_buf_4
xbdod  dodd   s_dodd  vdd 0 sg13g2_buf_4
xbb0   band0  s_b0    vdd 0 sg13g2_buf_4
xbb1   band1  s_b1    vdd 0 sg13g2_buf_4

* controller, decoder
xctrl clk rst_n me we a0 a1 a2 a3
+ deven dodd deven dodd deven dodd deven dodd deven dodd deven dodd deven dodd deven dodd
+ band0 band1 en_far rwl_en wwl_en lat_en pre_n wen a_l0 a_l1 a_l2 a_l3
+ d_l0 d_l1 d_l2 d_l3 d_l4 d_l5 d_l6 d_l7 d_l8 d_l9 d_l10 d_l11 d_l12 d_l13 d_l14 d_l15
+ ken_n1 ken_n2 ken_n3 vdd 0 swakeep_ctrl

xdec a_l0 a_l1 a_l2 a_l3 rwl_en wwl_en
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ en_far vdd 0 decoder

* wires between them, as at the top
* controller to decoder: 20 um x 0.2 fF/um per address line
xcw_al0 a_l0 0 cparasitic c=4f
xcw_al1 a_l1 0 cparasitic c=4f
xcw_al2 a_l2 0 cparasitic c=4f
xcw_al3 a_l3 0 cparasitic c=4f
* EN_FAR from the replica row's far end back to the controller: 80 um x 0.2 fF/um
xcw_enfar en_far 0 cparasitic c=16f

* row loads
* bitcell8t as gate loads: WBL high, WBLB low (Q = 1 when written), LBL low
* (no read current); rows 0 and 15 carry all 16 cells
xl0_0  vdd 0 wwl0 rwl0 0 vdd 0 bitcell8t
xl0_1  vdd 0 wwl0 rwl0 0 vdd 0 bitcell8t
xl0_2  vdd 0 wwl0 rwl0 0 vdd 0 bitcell8t
xl0_3  vdd 0 wwl0 rwl0 0 vdd 0 bitcell8t
xl0_4  vdd 0 wwl0 rwl0 0 vdd 0 bitcell8t
xl0_5  vdd 0 wwl0 rwl0 0 vdd 0 bitcell8t
xl0_6  vdd 0 wwl0 rwl0 0 vdd 0 bitcell8t
xl0_7  vdd 0 wwl0 rwl0 0 vdd 0 bitcell8t
xl0_8  vdd 0 wwl0 rwl0 0 vdd 0 bitcell8t
xl0_9  vdd 0 wwl0 rwl0 0 vdd 0 bitcell8t
xl0_10 vdd 0 wwl0 rwl0 0 vdd 0 bitcell8t
xl0_11 vdd 0 wwl0 rwl0 0 vdd 0 bitcell8t
xl0_12 vdd 0 wwl0 rwl0 0 vdd 0 bitcell8t
xl0_13 vdd 0 wwl0 rwl0 0 vdd 0 bitcell8t
xl0_14 vdd 0 wwl0 rwl0 0 vdd 0 bitcell8t
xl0_15 vdd 0 wwl0 rwl0 0 vdd 0 bitcell8t
xl15_0  vdd 0 wwl15 rwl15 0 vdd 0 bitcell8t
xl15_1  vdd 0 wwl15 rwl15 0 vdd 0 bitcell8t
xl15_2  vdd 0 wwl15 rwl15 0 vdd 0 bitcell8t
xl15_3  vdd 0 wwl15 rwl15 0 vdd 0 bitcell8t
xl15_4  vdd 0 wwl15 rwl15 0 vdd 0 bitcell8t
xl15_5  vdd 0 wwl15 rwl15 0 vdd 0 bitcell8t
xl15_6  vdd 0 wwl15 rwl15 0 vdd 0 bitcell8t
xl15_7  vdd 0 wwl15 rwl15 0 vdd 0 bitcell8t
xl15_8  vdd 0 wwl15 rwl15 0 vdd 0 bitcell8t
xl15_9  vdd 0 wwl15 rwl15 0 vdd 0 bitcell8t
xl15_10 vdd 0 wwl15 rwl15 0 vdd 0 bitcell8t
xl15_11 vdd 0 wwl15 rwl15 0 vdd 0 bitcell8t
xl15_12 vdd 0 wwl15 rwl15 0 vdd 0 bitcell8t
xl15_13 vdd 0 wwl15 rwl15 0 vdd 0 bitcell8t
xl15_14 vdd 0 wwl15 rwl15 0 vdd 0 bitcell8t
xl15_15 vdd 0 wwl15 rwl15 0 vdd 0 bitcell8t
* rows 1 to 14: one cell each
xl1  vdd 0 wwl1  rwl1  0 vdd 0 bitcell8t
xl2  vdd 0 wwl2  rwl2  0 vdd 0 bitcell8t
xl3  vdd 0 wwl3  rwl3  0 vdd 0 bitcell8t
xl4  vdd 0 wwl4  rwl4  0 vdd 0 bitcell8t
xl5  vdd 0 wwl5  rwl5  0 vdd 0 bitcell8t
xl6  vdd 0 wwl6  rwl6  0 vdd 0 bitcell8t
xl7  vdd 0 wwl7  rwl7  0 vdd 0 bitcell8t
xl8  vdd 0 wwl8  rwl8  0 vdd 0 bitcell8t
xl9  vdd 0 wwl9  rwl9  0 vdd 0 bitcell8t
xl10 vdd 0 wwl10 rwl10 0 vdd 0 bitcell8t
xl11 vdd 0 wwl11 rwl11 0 vdd 0 bitcell8t
xl12 vdd 0 wwl12 rwl12 0 vdd 0 bitcell8t
xl13 vdd 0 wwl13 rwl13 0 vdd 0 bitcell8t
xl14 vdd 0 wwl14 rwl14 0 vdd 0 bitcell8t
* every row line across the 16 columns: the extracted column's drawn line, 16 x
* 1.173 fF (RWL) and 16 x 1.421 fF (WWL), its heaviest row, as on the replica
xcw_rwl0  rwl0  0 cparasitic c=18.77f
xcw_rwl1  rwl1  0 cparasitic c=18.77f
xcw_rwl2  rwl2  0 cparasitic c=18.77f
xcw_rwl3  rwl3  0 cparasitic c=18.77f
xcw_rwl4  rwl4  0 cparasitic c=18.77f
xcw_rwl5  rwl5  0 cparasitic c=18.77f
xcw_rwl6  rwl6  0 cparasitic c=18.77f
xcw_rwl7  rwl7  0 cparasitic c=18.77f
xcw_rwl8  rwl8  0 cparasitic c=18.77f
xcw_rwl9  rwl9  0 cparasitic c=18.77f
xcw_rwl10 rwl10 0 cparasitic c=18.77f
xcw_rwl11 rwl11 0 cparasitic c=18.77f
xcw_rwl12 rwl12 0 cparasitic c=18.77f
xcw_rwl13 rwl13 0 cparasitic c=18.77f
xcw_rwl14 rwl14 0 cparasitic c=18.77f
xcw_rwl15 rwl15 0 cparasitic c=18.77f
xcw_wwl0  wwl0  0 cparasitic c=22.73f
xcw_wwl1  wwl1  0 cparasitic c=22.73f
xcw_wwl2  wwl2  0 cparasitic c=22.73f
xcw_wwl3  wwl3  0 cparasitic c=22.73f
xcw_wwl4  wwl4  0 cparasitic c=22.73f
xcw_wwl5  wwl5  0 cparasitic c=22.73f
xcw_wwl6  wwl6  0 cparasitic c=22.73f
xcw_wwl7  wwl7  0 cparasitic c=22.73f
xcw_wwl8  wwl8  0 cparasitic c=22.73f
xcw_wwl9  wwl9  0 cparasitic c=22.73f
xcw_wwl10 wwl10 0 cparasitic c=22.73f
xcw_wwl11 wwl11 0 cparasitic c=22.73f
xcw_wwl12 wwl12 0 cparasitic c=22.73f
xcw_wwl13 wwl13 0 cparasitic c=22.73f
xcw_wwl14 wwl14 0 cparasitic c=22.73f
xcw_wwl15 wwl15 0 cparasitic c=22.73f

* the controller's other outputs
* Each drives an en_driver, LAT_EN a kit buf_2, as at the macro top; the lines
* beyond are estimates (wire at 0.2 fF/um plus gate loads, as one cparasitic
* each): PRE_N 16 x (7 fF column wire, extracted, + 3 precharge gates, about
* 5 fF) + 146 um = 221 fF; KEN_N 16 x 5 fF + 32 enable gates (about 1.5 fF)
* + 146 um = 157 fF; LAT_EN 16 columns x 4 fF (2.0 fF of extracted wire and
* 0.9 um of latch gates each) + the foot row's 6 um = 65 fF, as in
* benches/model_column.sp; WEN 16 write-driver inputs (about 3 fF) + 70 um = 62 fF.
xdpre  pre_n  pre_l  vdd 0 en_driver
xdlat  lat_l  lat_en vdd 0 sg13g2_buf_2
xdwen  wen    wen_l  vdd 0 en_driver
xdken1 ken_n1 ken_l1 vdd 0 en_driver
xdken2 ken_n2 ken_l2 vdd 0 en_driver
xdken3 ken_n3 ken_l3 vdd 0 en_driver
xcl_pre  pre_l  0 cparasitic c=221f
xcl_lat  lat_l  0 cparasitic c=65f
xcl_wen  wen_l  0 cparasitic c=62f
xcl_ken1 ken_l1 0 cparasitic c=157f
xcl_ken2 ken_l2 0 cparasitic c=157f
xcl_ken3 ken_l3 0 cparasitic c=157f
* D_L to the write drivers: 40 um on average x 0.2 fF/um plus a D input (about 2 fF)
xcl_dl0  d_l0  0 cparasitic c=10f
xcl_dl1  d_l1  0 cparasitic c=10f
xcl_dl2  d_l2  0 cparasitic c=10f
xcl_dl3  d_l3  0 cparasitic c=10f
xcl_dl4  d_l4  0 cparasitic c=10f
xcl_dl5  d_l5  0 cparasitic c=10f
xcl_dl6  d_l6  0 cparasitic c=10f
xcl_dl7  d_l7  0 cparasitic c=10f
xcl_dl8  d_l8  0 cparasitic c=10f
xcl_dl9  d_l9  0 cparasitic c=10f
xcl_dl10 d_l10 0 cparasitic c=10f
xcl_dl11 d_l11 0 cparasitic c=10f
xcl_dl12 d_l12 0 cparasitic c=10f
xcl_dl13 d_l13 0 cparasitic c=10f
xcl_dl14 d_l14 0 cparasitic c=10f
xcl_dl15 d_l15 0 cparasitic c=10f

* bistable nodes
* every load and replica cell starts holding Q = 1 (what WBL high writes)
.nodeset v(xl0_0.q)={vdd} v(xl0_0.qb)=0 v(xl0_1.q)={vdd} v(xl0_1.qb)=0
.nodeset v(xl0_2.q)={vdd} v(xl0_2.qb)=0 v(xl0_3.q)={vdd} v(xl0_3.qb)=0
.nodeset v(xl0_4.q)={vdd} v(xl0_4.qb)=0 v(xl0_5.q)={vdd} v(xl0_5.qb)=0
.nodeset v(xl0_6.q)={vdd} v(xl0_6.qb)=0 v(xl0_7.q)={vdd} v(xl0_7.qb)=0
.nodeset v(xl0_8.q)={vdd} v(xl0_8.qb)=0 v(xl0_9.q)={vdd} v(xl0_9.qb)=0
.nodeset v(xl0_10.q)={vdd} v(xl0_10.qb)=0 v(xl0_11.q)={vdd} v(xl0_11.qb)=0
.nodeset v(xl0_12.q)={vdd} v(xl0_12.qb)=0 v(xl0_13.q)={vdd} v(xl0_13.qb)=0
.nodeset v(xl0_14.q)={vdd} v(xl0_14.qb)=0 v(xl0_15.q)={vdd} v(xl0_15.qb)=0
.nodeset v(xl15_0.q)={vdd} v(xl15_0.qb)=0 v(xl15_1.q)={vdd} v(xl15_1.qb)=0
.nodeset v(xl15_2.q)={vdd} v(xl15_2.qb)=0 v(xl15_3.q)={vdd} v(xl15_3.qb)=0
.nodeset v(xl15_4.q)={vdd} v(xl15_4.qb)=0 v(xl15_5.q)={vdd} v(xl15_5.qb)=0
.nodeset v(xl15_6.q)={vdd} v(xl15_6.qb)=0 v(xl15_7.q)={vdd} v(xl15_7.qb)=0
.nodeset v(xl15_8.q)={vdd} v(xl15_8.qb)=0 v(xl15_9.q)={vdd} v(xl15_9.qb)=0
.nodeset v(xl15_10.q)={vdd} v(xl15_10.qb)=0 v(xl15_11.q)={vdd} v(xl15_11.qb)=0
.nodeset v(xl15_12.q)={vdd} v(xl15_12.qb)=0 v(xl15_13.q)={vdd} v(xl15_13.qb)=0
.nodeset v(xl15_14.q)={vdd} v(xl15_14.qb)=0 v(xl15_15.q)={vdd} v(xl15_15.qb)=0
.nodeset v(xl1.q)={vdd} v(xl1.qb)=0 v(xl2.q)={vdd} v(xl2.qb)=0
.nodeset v(xl3.q)={vdd} v(xl3.qb)=0 v(xl4.q)={vdd} v(xl4.qb)=0
.nodeset v(xl5.q)={vdd} v(xl5.qb)=0 v(xl6.q)={vdd} v(xl6.qb)=0
.nodeset v(xl7.q)={vdd} v(xl7.qb)=0 v(xl8.q)={vdd} v(xl8.qb)=0
.nodeset v(xl9.q)={vdd} v(xl9.qb)=0 v(xl10.q)={vdd} v(xl10.qb)=0
.nodeset v(xl11.q)={vdd} v(xl11.qb)=0 v(xl12.q)={vdd} v(xl12.qb)=0
.nodeset v(xl13.q)={vdd} v(xl13.qb)=0 v(xl14.q)={vdd} v(xl14.qb)=0
.nodeset v(xdec.xrc0.q)={vdd} v(xdec.xrc0.qb)=0 v(xdec.xrc1.q)={vdd} v(xdec.xrc1.qb)=0
.nodeset v(xdec.xrc2.q)={vdd} v(xdec.xrc2.qb)=0 v(xdec.xrc3.q)={vdd} v(xdec.xrc3.qb)=0
.nodeset v(xdec.xrc4.q)={vdd} v(xdec.xrc4.qb)=0 v(xdec.xrc5.q)={vdd} v(xdec.xrc5.qb)=0
.nodeset v(xdec.xrc6.q)={vdd} v(xdec.xrc6.qb)=0 v(xdec.xrc7.q)={vdd} v(xdec.xrc7.qb)=0
.nodeset v(xdec.xrc8.q)={vdd} v(xdec.xrc8.qb)=0 v(xdec.xrc9.q)={vdd} v(xdec.xrc9.qb)=0
.nodeset v(xdec.xrc10.q)={vdd} v(xdec.xrc10.qb)=0 v(xdec.xrc11.q)={vdd} v(xdec.xrc11.qb)=0
.nodeset v(xdec.xrc12.q)={vdd} v(xdec.xrc12.qb)=0 v(xdec.xrc13.q)={vdd} v(xdec.xrc13.qb)=0
.nodeset v(xdec.xrc14.q)={vdd} v(xdec.xrc14.qb)=0 v(xdec.xrc15.q)={vdd} v(xdec.xrc15.qb)=0
* The controller's flip-flops are reset and its latches transparent at t = 0
* (RST_N low, CLK low, no enable): the operating point sets them. The
* handshake loop (enables, replica wordlines, EN_FAR, the latches' gate) gets
* its known t = 0 state as a hint: without it the operating point fails at
* ss, 1.08 V, -40 C (gmin and source stepping both fail).
.nodeset v(rwl_en)=0 v(wwl_en)=0 v(lat_en)=0 v(pre_n)=0 v(xctrl.latch_g)={vdd}
.nodeset v(xdec.rwl_enb)=0 v(xdec.wwl_enb)=0 v(xdec.rwl_r)=0 v(xdec.wwl_r)=0 v(en_far)=0
