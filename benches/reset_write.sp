* reset_write: the whole Swakeep macro as transistors, RST_N falling inside a write (DR-20)
* Rows 6, 7 and 8 are written with 0x0FF0, 0x5555 and 0xF00F; then row 7 with
* 0xAAAA, and RST_N falls 2 ns after that write's rising edge (150 ns), inside
* its high phase with WWL7 open. Reset is held over two edges and released; the
* three rows are then read (edges 250, 270, 290 ns). Band code 3, reset's
* code, throughout: no read waits for a code. Stimulus from meas/stimulus.py
* (make build/stim/reset_write_stim.spice).
* Whole: row 7 reads every bit of the new word 0xAAAA or every bit of the old
* word 0x5555 (the repaired controller lets the write finish: the new word),
* and rows 6 and 8 read their words unchanged. A bit counts at its read cycle's
* end less 0.2 ns, at 80 % of vdd or more as 1 and at 20 % or less as 0, as the
* march is scored.
* Figures:
*   rw_row6_ok, rw_row8_ok        bits of rows 6 and 8 read as written (of 16)
*   rw_row7_new, rw_row7_old      bits of row 7 read as the new, the old word (of 16)
*   rw_whole                      1 when whole as above, else 0
*   t_rst_in_write_ns             CLK pin's rise (150 ns) to RST_N pin's fall
*   t_wwl7_close_ns               CLK pin's fall to WWL7's fall in that write, at
*                                 the row driver: the write closed by CLK
*   m_wen_after_enfar_ns          EN_FAR's fall to WEN's fall: WEN holds the
*                                 write bitlines until the replica row has closed
* `make reset-write` runs it at tt and fails unless every figure is printed,
* rw_whole = 1, the reset fell inside the high phase and m_wen_after_enfar_ns >= 0.
.include $ROOT/benches/macro_fixture.spice
.include $ROOT/build/stim/reset_write_stim.spice

* The configuration's reltol 1e-4: at the march's 1e-3 the run stopped
* ('timestep too small' at 190.8 ns, node xbclk.net1). Plain batch: a .control
* block's run made ngspice run the transient twice, and the second's param
* measures failed.
.tran 50p 330n 0 1n
.save v(clk) v(rst_n) v(xm.en_far) v(xm.wen) v(xm.wwl7)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

* the reset inside the write, and the write's closing
.meas tran tclk_w  when v(clk)={vdd/2} rise=1 td=145n
.meas tran tclkf_w when v(clk)={vdd/2} fall=1 td=155n
.meas tran trst_f  when v(rst_n)={vdd/2} fall=1
.meas tran t_rst_in_write_ns param='(trst_f-tclk_w)/1n'
.meas tran twwl_f  when v(xm.wwl7)={vdd/2} fall=1 td=150n
.meas tran t_wwl7_close_ns param='(twwl_f-tclkf_w)/1n'
.meas tran tfar_f  when v(xm.en_far)={vdd/2} fall=1 td=155n
.meas tran twen_f  when v(xm.wen)={vdd/2} fall=1 td=150n
.meas tran m_wen_after_enfar_ns param='(twen_f-tfar_f)/1n'

* DOUT at the end of each read: row 6 (269.8 ns), row 7 (289.8 ns), row 8 (309.8 ns)
.meas tran r6b0 find v(dout0) at=269.8n
.meas tran r6b1 find v(dout1) at=269.8n
.meas tran r6b2 find v(dout2) at=269.8n
.meas tran r6b3 find v(dout3) at=269.8n
.meas tran r6b4 find v(dout4) at=269.8n
.meas tran r6b5 find v(dout5) at=269.8n
.meas tran r6b6 find v(dout6) at=269.8n
.meas tran r6b7 find v(dout7) at=269.8n
.meas tran r6b8 find v(dout8) at=269.8n
.meas tran r6b9 find v(dout9) at=269.8n
.meas tran r6b10 find v(dout10) at=269.8n
.meas tran r6b11 find v(dout11) at=269.8n
.meas tran r6b12 find v(dout12) at=269.8n
.meas tran r6b13 find v(dout13) at=269.8n
.meas tran r6b14 find v(dout14) at=269.8n
.meas tran r6b15 find v(dout15) at=269.8n
.meas tran r7b0 find v(dout0) at=289.8n
.meas tran r7b1 find v(dout1) at=289.8n
.meas tran r7b2 find v(dout2) at=289.8n
.meas tran r7b3 find v(dout3) at=289.8n
.meas tran r7b4 find v(dout4) at=289.8n
.meas tran r7b5 find v(dout5) at=289.8n
.meas tran r7b6 find v(dout6) at=289.8n
.meas tran r7b7 find v(dout7) at=289.8n
.meas tran r7b8 find v(dout8) at=289.8n
.meas tran r7b9 find v(dout9) at=289.8n
.meas tran r7b10 find v(dout10) at=289.8n
.meas tran r7b11 find v(dout11) at=289.8n
.meas tran r7b12 find v(dout12) at=289.8n
.meas tran r7b13 find v(dout13) at=289.8n
.meas tran r7b14 find v(dout14) at=289.8n
.meas tran r7b15 find v(dout15) at=289.8n
.meas tran r8b0 find v(dout0) at=309.8n
.meas tran r8b1 find v(dout1) at=309.8n
.meas tran r8b2 find v(dout2) at=309.8n
.meas tran r8b3 find v(dout3) at=309.8n
.meas tran r8b4 find v(dout4) at=309.8n
.meas tran r8b5 find v(dout5) at=309.8n
.meas tran r8b6 find v(dout6) at=309.8n
.meas tran r8b7 find v(dout7) at=309.8n
.meas tran r8b8 find v(dout8) at=309.8n
.meas tran r8b9 find v(dout9) at=309.8n
.meas tran r8b10 find v(dout10) at=309.8n
.meas tran r8b11 find v(dout11) at=309.8n
.meas tran r8b12 find v(dout12) at=309.8n
.meas tran r8b13 find v(dout13) at=309.8n
.meas tran r8b14 find v(dout14) at=309.8n
.meas tran r8b15 find v(dout15) at=309.8n
.meas tran rw_row6_ok param='(r6b0<=0.2*vdd?1:0)+(r6b1<=0.2*vdd?1:0)+(r6b2<=0.2*vdd?1:0)+(r6b3<=0.2*vdd?1:0)
+ +(r6b4>=0.8*vdd?1:0)+(r6b5>=0.8*vdd?1:0)+(r6b6>=0.8*vdd?1:0)+(r6b7>=0.8*vdd?1:0)
+ +(r6b8>=0.8*vdd?1:0)+(r6b9>=0.8*vdd?1:0)+(r6b10>=0.8*vdd?1:0)+(r6b11>=0.8*vdd?1:0)
+ +(r6b12<=0.2*vdd?1:0)+(r6b13<=0.2*vdd?1:0)+(r6b14<=0.2*vdd?1:0)+(r6b15<=0.2*vdd?1:0)'
.meas tran rw_row8_ok param='(r8b0>=0.8*vdd?1:0)+(r8b1>=0.8*vdd?1:0)+(r8b2>=0.8*vdd?1:0)+(r8b3>=0.8*vdd?1:0)
+ +(r8b4<=0.2*vdd?1:0)+(r8b5<=0.2*vdd?1:0)+(r8b6<=0.2*vdd?1:0)+(r8b7<=0.2*vdd?1:0)
+ +(r8b8<=0.2*vdd?1:0)+(r8b9<=0.2*vdd?1:0)+(r8b10<=0.2*vdd?1:0)+(r8b11<=0.2*vdd?1:0)
+ +(r8b12>=0.8*vdd?1:0)+(r8b13>=0.8*vdd?1:0)+(r8b14>=0.8*vdd?1:0)+(r8b15>=0.8*vdd?1:0)'
.meas tran rw_row7_new param='(r7b0<=0.2*vdd?1:0)+(r7b1>=0.8*vdd?1:0)+(r7b2<=0.2*vdd?1:0)+(r7b3>=0.8*vdd?1:0)
+ +(r7b4<=0.2*vdd?1:0)+(r7b5>=0.8*vdd?1:0)+(r7b6<=0.2*vdd?1:0)+(r7b7>=0.8*vdd?1:0)
+ +(r7b8<=0.2*vdd?1:0)+(r7b9>=0.8*vdd?1:0)+(r7b10<=0.2*vdd?1:0)+(r7b11>=0.8*vdd?1:0)
+ +(r7b12<=0.2*vdd?1:0)+(r7b13>=0.8*vdd?1:0)+(r7b14<=0.2*vdd?1:0)+(r7b15>=0.8*vdd?1:0)'
.meas tran rw_row7_old param='(r7b0>=0.8*vdd?1:0)+(r7b1<=0.2*vdd?1:0)+(r7b2>=0.8*vdd?1:0)+(r7b3<=0.2*vdd?1:0)
+ +(r7b4>=0.8*vdd?1:0)+(r7b5<=0.2*vdd?1:0)+(r7b6>=0.8*vdd?1:0)+(r7b7<=0.2*vdd?1:0)
+ +(r7b8>=0.8*vdd?1:0)+(r7b9<=0.2*vdd?1:0)+(r7b10>=0.8*vdd?1:0)+(r7b11<=0.2*vdd?1:0)
+ +(r7b12>=0.8*vdd?1:0)+(r7b13<=0.2*vdd?1:0)+(r7b14>=0.8*vdd?1:0)+(r7b15<=0.2*vdd?1:0)'
.meas tran rw_whole param='(rw_row6_ok==16 && rw_row8_ok==16 && (rw_row7_new==16 || rw_row7_old==16)) ? 1 : 0'

.end
