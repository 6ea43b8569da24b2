* decoder bench: synthesised controller and decoder as transistors, write and read of row 15
*
* The controller and the decoder as in benches/decoder_fixture.spice, at 50 MHz,
* from sources with 100 ps edges. Sequence: reset (released at 25 ns, in the
* low phase), the band code 01 on the pins throughout, a write to row 15 at
* the rising edge of 90 ns and a read of row 15 at 110 ns; every input moves
* 1 ns after the edge before.
*
* Figures (CLK = the controller's CLK pin, after its buffer; all at 50 %):
*   t_wwl_ns, t_rwl_ns            CLK rise to WWL15 / RWL15 rise
*   t_wwl_fall_ns, t_rwl_fall_ns  CLK fall to WWL15 / RWL15 fall
*   t_enfar_to_pren_ns            EN_FAR fall to PRE_N fall (read; _w_: write)
*   t_enfar_to_open_ns            EN_FAR fall to the input latches' gate rise (read)
*   t_hold_ns                     CLK rise to the input latches' gate fall (read;
*                                 _w_: write): the inputs' hold time (DR-17)
*   ken_code_reset, ken_code      the code in force on KEN_N in reset (20 ns)
*                                 and at the read's edge (110 ns): 3 both, as code
*                                 1 on the pins is weaker and waits for 12 equal
*                                 samples (DR-19; the logic benches time that)
*   v_other_wl_max                the highest of RWL0, WWL0, RWL14, WWL14 while
*                                 row 15 is accessed (85 to 125 ns)
*   m_ctrl_ns, m_dec_ns, m_far_rise_ns, m_far_fall_ns, m_lat_ns
*                                 the timed model's terms (read of row 15): CLK
*                                 pin to RWL_EN at the row drivers, on to RWL15
*                                 and to EN_FAR's rise; CLK pin's fall to
*                                 EN_FAR's fall; EN_FAR's rise to LAT_EN at the
*                                 columns

.include $ROOT/benches/decoder_fixture.spice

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

* analysis
.save v(clk) v(rst_n) v(rwl15) v(wwl15) v(en_far) v(pre_n) v(xctrl.latch_g)
+ v(ken_n1) v(ken_n2) v(ken_n3) v(rwl0) v(wwl0) v(rwl14) v(wwl14)
+ v(rwl_en) v(wwl_en) v(lat_en) v(xdec.rwl_r) v(xdec.wwl_r)
+ v(a0) v(xdec.pa0) v(xdec.pa3) v(xdec.pb0) v(xdec.pb3) v(xdec.wwl_enb)
* no control block (a run in one would run the deck twice with its .meas):
* acct prints ngspice's rusage lines at the end
.option acct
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
