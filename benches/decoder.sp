* decoder bench: synthesised controller and decoder as transistors, write and read of row 15
*
* The controller (build/ctrl/swakeep_ctrl.spice, kit standard cells) and the
* decoder (spice/decoder.spice) at 50 MHz, every pin through a kit sg13g2_buf_4
* from sources with 100 ps edges; EN_FAR fed back from the decoder's replica
* row. Sequence: reset (released at 25 ns, in the low phase), the band code
* 01 on the pins throughout, a write to row 15 at the rising edge of 90 ns and
* a read of row 15 at 110 ns; every input moves 1 ns after the edge before.
* Rows 0 and 15 carry 16 bitcell8t (their gates) and 12.8 fF of wire, the
* others 12.8 fF and one bitcell8t; the controller's other outputs drive an
* en_driver each (LAT_EN a kit buf_2) into an estimate of the macro top's
* line, as at the top.
*
* Figures (CLK = the controller's CLK pin, after its buffer; all at 50 %):
*   t_wwl_ns, t_rwl_ns            CLK rise to WWL15 / RWL15 rise
*   t_wwl_fall_ns, t_rwl_fall_ns  CLK fall to WWL15 / RWL15 fall
*   t_enfar_to_pren_ns            EN_FAR fall to PRE_N fall (read; _w_: write)
*   t_enfar_to_open_ns            EN_FAR fall to the input latches' gate rise (read)
*   t_hold_ns                     CLK rise to the input latches' gate fall (read;
*                                 _w_: write): the inputs' hold time (DR-17)
*   ken_code_reset, ken_code      the code in force on KEN_N in reset (20 ns)
*                                 and at the read's edge (110 ns): 3, then 1
*   t_code_cycles                 RST_N pin rise to KEN_N3's rise (code 3 -> 1), in cycles
*   v_other_wl_max                the highest of RWL0, WWL0, RWL14, WWL14 while
*                                 row 15 is accessed (85 to 125 ns)
*   m_ctrl_ns, m_dec_ns, m_far_rise_ns, m_far_fall_ns, m_lat_ns
*                                 the timed model's terms (read of row 15): CLK
*                                 pin to RWL_EN at the row drivers, on to RWL15
*                                 and to EN_FAR's rise; CLK pin's fall to
*                                 EN_FAR's fall; EN_FAR's rise to LAT_EN at the
*                                 columns

.include $ROOT/build/ctrl/swakeep_ctrl.spice
.include $ROOT/spice/decoder.spice

vdd vdd 0 {vdd}

* sources
* CLK: 50 % points at 10 ns + k x 20 ns (rise) and 20 ns + k x 20 ns (fall)
vclk   s_clk  0 pulse(0 {vdd} 9.95n 0.1n 0.1n 9.9n 20n)
vrst   s_rst  0 pwl(0 0 24.95n 0 25.05n {vdd})
* ME: the write from 81 ns, the read after 91 ns, idle after 111 ns
vme    s_me   0 pwl(0 0 80.95n 0 81.05n {vdd} 110.95n {vdd} 111.05n 0)
vwe    s_we   0 pwl(0 0 80.95n 0 81.05n {vdd} 90.95n {vdd} 91.05n 0)
* ADDR = 15 for both accesses, 0 otherwise (one buffer per pin)
va0    s_a0   0 pwl(0 0 80.95n 0 81.05n {vdd} 110.95n {vdd} 111.05n 0)
va1    s_a1   0 pwl(0 0 80.95n 0 81.05n {vdd} 110.95n {vdd} 111.05n 0)
va2    s_a2   0 pwl(0 0 80.95n 0 81.05n {vdd} 110.95n {vdd} 111.05n 0)
va3    s_a3   0 pwl(0 0 80.95n 0 81.05n {vdd} 110.95n {vdd} 111.05n 0)
* DIN = 0x5555 for the write: even bits high, odd bits low
vdeven s_deven 0 pwl(0 0 80.95n 0 81.05n {vdd} 90.95n {vdd} 91.05n 0)
vdodd  s_dodd  0 0
* band code 01 (code 1) on the pins throughout
vb0    s_b0   0 {vdd}
vb1    s_b1   0 0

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
* every row line across the 16 columns: 64 um x 0.2 fF/um
xcw_rwl0  rwl0  0 cparasitic c=12.8f
xcw_rwl1  rwl1  0 cparasitic c=12.8f
xcw_rwl2  rwl2  0 cparasitic c=12.8f
xcw_rwl3  rwl3  0 cparasitic c=12.8f
xcw_rwl4  rwl4  0 cparasitic c=12.8f
xcw_rwl5  rwl5  0 cparasitic c=12.8f
xcw_rwl6  rwl6  0 cparasitic c=12.8f
xcw_rwl7  rwl7  0 cparasitic c=12.8f
xcw_rwl8  rwl8  0 cparasitic c=12.8f
xcw_rwl9  rwl9  0 cparasitic c=12.8f
xcw_rwl10 rwl10 0 cparasitic c=12.8f
xcw_rwl11 rwl11 0 cparasitic c=12.8f
xcw_rwl12 rwl12 0 cparasitic c=12.8f
xcw_rwl13 rwl13 0 cparasitic c=12.8f
xcw_rwl14 rwl14 0 cparasitic c=12.8f
xcw_rwl15 rwl15 0 cparasitic c=12.8f
xcw_wwl0  wwl0  0 cparasitic c=12.8f
xcw_wwl1  wwl1  0 cparasitic c=12.8f
xcw_wwl2  wwl2  0 cparasitic c=12.8f
xcw_wwl3  wwl3  0 cparasitic c=12.8f
xcw_wwl4  wwl4  0 cparasitic c=12.8f
xcw_wwl5  wwl5  0 cparasitic c=12.8f
xcw_wwl6  wwl6  0 cparasitic c=12.8f
xcw_wwl7  wwl7  0 cparasitic c=12.8f
xcw_wwl8  wwl8  0 cparasitic c=12.8f
xcw_wwl9  wwl9  0 cparasitic c=12.8f
xcw_wwl10 wwl10 0 cparasitic c=12.8f
xcw_wwl11 wwl11 0 cparasitic c=12.8f
xcw_wwl12 wwl12 0 cparasitic c=12.8f
xcw_wwl13 wwl13 0 cparasitic c=12.8f
xcw_wwl14 wwl14 0 cparasitic c=12.8f
xcw_wwl15 wwl15 0 cparasitic c=12.8f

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

* analysis
.save v(clk) v(rst_n) v(rwl15) v(wwl15) v(en_far) v(pre_n) v(xctrl.latch_g)
+ v(ken_n1) v(ken_n2) v(ken_n3) v(rwl0) v(wwl0) v(rwl14) v(wwl14)
+ v(rwl_en) v(wwl_en) v(lat_en) v(xdec.rwl_r) v(xdec.wwl_r)
+ v(a0) v(xdec.pa0) v(xdec.pa3) v(xdec.pb0) v(xdec.pb3) v(xdec.wwl_enb)
.tran 0.1n 125n

* write, rising edge at 90 ns
.meas tran tc_w   when v(clk)={vdd/2} rise=1 td=85n
.meas tran tww_r  when v(wwl15)={vdd/2} rise=1 td=85n
.meas tran t_wwl_ns param='(tww_r-tc_w)/1n'
.meas tran tg_w   when v(xctrl.latch_g)={vdd/2} fall=1 td=85n
.meas tran t_hold_w_ns param='(tg_w-tc_w)/1n'
.meas tran tcf_w  when v(clk)={vdd/2} fall=1 td=95n
.meas tran tww_f  when v(wwl15)={vdd/2} fall=1 td=95n
.meas tran t_wwl_fall_ns param='(tww_f-tcf_w)/1n'
.meas tran tef_w  when v(en_far)={vdd/2} fall=1 td=95n
.meas tran tpf_w  when v(pre_n)={vdd/2} fall=1 td=95n
.meas tran t_enfar_to_pren_w_ns param='(tpf_w-tef_w)/1n'
* read, rising edge at 110 ns
* set-up (decode) time: the address moves at 81 ns from row 0 to row 15 while
* the input latches are open (CLK low, no access in flight); the decode is
* done when the new row's predecoder outputs have risen and the old row's
* have fallen. The set-up time is that decode less the delay from the CLK
* pin's rise (90 ns, the write to row 15) to WWL_EN at the row drivers, so
* that no row driver sees its enable before its predecoded address.
.meas tran ta_d   when v(a0)={vdd/2} rise=1 td=75n
.meas tran tpa3_d when v(xdec.pa3)={vdd/2} rise=1 td=75n
.meas tran tpb3_d when v(xdec.pb3)={vdd/2} rise=1 td=75n
.meas tran tpa0_d when v(xdec.pa0)={vdd/2} fall=1 td=75n
.meas tran tpb0_d when v(xdec.pb0)={vdd/2} fall=1 td=75n
.meas tran t_decode_ns param='(max(max(tpa3_d,tpb3_d),max(tpa0_d,tpb0_d))-ta_d)/1n'
.meas tran twe_d  when v(xdec.wwl_enb)={vdd/2} rise=1 td=85n
.meas tran t_clk_en_ns param='(twe_d-tc_w)/1n'
.meas tran t_setup_ns param='t_decode_ns-t_clk_en_ns'
.meas tran tc_r   when v(clk)={vdd/2} rise=1 td=105n
.meas tran trw_r  when v(rwl15)={vdd/2} rise=1 td=105n
.meas tran t_rwl_ns param='(trw_r-tc_r)/1n'
.meas tran tg_r   when v(xctrl.latch_g)={vdd/2} fall=1 td=105n
.meas tran t_hold_ns param='(tg_r-tc_r)/1n'
.meas tran tcf_r  when v(clk)={vdd/2} fall=1 td=115n
.meas tran trw_f  when v(rwl15)={vdd/2} fall=1 td=115n
.meas tran t_rwl_fall_ns param='(trw_f-tcf_r)/1n'
.meas tran tef_r  when v(en_far)={vdd/2} fall=1 td=115n
.meas tran tpf_r  when v(pre_n)={vdd/2} fall=1 td=115n
.meas tran t_enfar_to_pren_ns param='(tpf_r-tef_r)/1n'
.meas tran tgo_r  when v(xctrl.latch_g)={vdd/2} rise=1 td=115n
.meas tran t_enfar_to_open_ns param='(tgo_r-tef_r)/1n'
* keeper code in force: the number of KEN_N bits low (thermometer)
.meas tran kr1 find v(ken_n1) at=20n
.meas tran kr2 find v(ken_n2) at=20n
.meas tran kr3 find v(ken_n3) at=20n
.meas tran ken_code_reset param='(kr1<vdd/2 ? 1 : 0)+(kr2<vdd/2 ? 1 : 0)+(kr3<vdd/2 ? 1 : 0)'
.meas tran kc1 find v(ken_n1) at=110n
.meas tran kc2 find v(ken_n2) at=110n
.meas tran kc3 find v(ken_n3) at=110n
.meas tran ken_code param='(kc1<vdd/2 ? 1 : 0)+(kc2<vdd/2 ? 1 : 0)+(kc3<vdd/2 ? 1 : 0)'
.meas tran trst   when v(rst_n)={vdd/2} rise=1
.meas tran tk3    when v(ken_n3)={vdd/2} rise=1 td=25n
.meas tran t_code_cycles param='(tk3-trst)/20n'
* no other row may open while row 15 is accessed
.meas tran vr0  max v(rwl0)  from=85n to=125n
.meas tran vw0  max v(wwl0)  from=85n to=125n
.meas tran vr14 max v(rwl14) from=85n to=125n
.meas tran vw14 max v(wwl14) from=85n to=125n
.meas tran v_other_wl_max param='max(max(vr0,vw0),max(vr14,vw14))'
* the model's terms (meas/model_bench.py), read of row 15: CLK pin to RWL_EN at
* the row drivers, RWL_EN there to RWL15 and to EN_FAR's rise, CLK pin's fall
* to EN_FAR's fall, EN_FAR's rise to LAT_EN at the columns
.save v(xdec.rwl_enb) v(lat_l)
.meas tran tre_r  when v(xdec.rwl_enb)={vdd/2} rise=1 td=105n
.meas tran m_ctrl_ns param='(tre_r-tc_r)/1n'
.meas tran m_dec_ns param='(trw_r-tre_r)/1n'
.meas tran ter_r  when v(en_far)={vdd/2} rise=1 td=105n
.meas tran m_far_rise_ns param='(ter_r-tre_r)/1n'
.meas tran m_far_fall_ns param='(tef_r-tcf_r)/1n'
.meas tran tlat_r when v(lat_l)={vdd/2} rise=1 td=105n
.meas tran m_lat_ns param='(tlat_r-ter_r)/1n'
.end
