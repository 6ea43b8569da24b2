* march: the whole Swakeep macro as transistors writes and reads a checkerboard and its inverse at 50 MHz
* Reset, then 16 writes of the checkerboard from the first cycle that the
* controller takes (a write needs no agreed code), 16 reads from the first
* cycle with the band code agreed (the 14th rising edge after RST_N rises or
* later: meas/stimulus.py, AGREE_EDGES; DR-19), 16 writes of the inverse, 16
* reads: 512 bit reads. Every bitcell stores 0 at t = 0 (.ic).
* Every input changes at the stated hold time after the rising edge and
* adjacent rows get opposite data (DR-1, DR-6). The stimulus and its plan come
* from meas/stimulus.py (make stim); the post script meas/march_post.py scores
* DOUT at each read cycle's end against the word written (DR-3) and prints the
* read energy and the falling-edge margins (DR-1, DR-2), and the keepers' bias
* line's movement in the access phases (VBP at the macro instance, DR-23).
.include $ROOT/benches/macro_fixture.spice
.include $ROOT/build/stim/march_stim.spice

* band code pins from the corner's {band}: BAND0 = band mod 2, BAND1 = band div 2
vs_band0 s_BAND0 0 {vdd*(band-2*floor(band/2))}
vs_band1 s_BAND1 0 {vdd*floor(band/2)}

* A functional run: ngspice's default relative tolerance (the configuration's
* 1e-4 serves the timing benches) halves its time; on the access bench at tt
* it moved the access time by 2 % (design notes).
.option reltol=1e-3
.tran 50p {stim_stop} 0 1n
.control
save v(clk) v(a0) v(xm.en_far) v(xm.pre_n) v(xm.lat_en) v(xm.xctrl.latch_g) v(xm.xctrl.latch_gd) v(xm.xc0.gbl) v(xm.xc15.gbl)
+ v(xm.ken_n1) v(xm.ken_n2) v(xm.ken_n3) i(vddm)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xm.rwl0) v(xm.rwl1) v(xm.rwl2) v(xm.rwl3) v(xm.rwl4) v(xm.rwl5) v(xm.rwl6) v(xm.rwl7)
+ v(xm.rwl8) v(xm.rwl9) v(xm.rwl10) v(xm.rwl11) v(xm.rwl12) v(xm.rwl13) v(xm.rwl14) v(xm.rwl15)
+ v(xm.wwl0) v(xm.wwl1) v(xm.wwl2) v(xm.wwl3) v(xm.wwl4) v(xm.wwl5) v(xm.wwl6) v(xm.wwl7)
+ v(xm.wwl8) v(xm.wwl9) v(xm.wwl10) v(xm.wwl11) v(xm.wwl12) v(xm.wwl13) v(xm.wwl14) v(xm.wwl15)
+ v(xm.wbl15) v(xm.wblb15) v(xm.d_l15) v(xm.vbp)
run
set wr_singlescale
set wr_vecnames
wrdata march.txt v(clk) v(a0) v(xm.en_far) v(xm.pre_n) v(xm.lat_en) v(xm.xctrl.latch_g) v(xm.xctrl.latch_gd) v(xm.xc0.gbl) v(xm.xc15.gbl)
+ v(xm.ken_n1) v(xm.ken_n2) v(xm.ken_n3) i(vddm)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xm.rwl0) v(xm.rwl1) v(xm.rwl2) v(xm.rwl3) v(xm.rwl4) v(xm.rwl5) v(xm.rwl6) v(xm.rwl7)
+ v(xm.rwl8) v(xm.rwl9) v(xm.rwl10) v(xm.rwl11) v(xm.rwl12) v(xm.rwl13) v(xm.rwl14) v(xm.rwl15)
+ v(xm.wwl0) v(xm.wwl1) v(xm.wwl2) v(xm.wwl3) v(xm.wwl4) v(xm.wwl5) v(xm.wwl6) v(xm.wwl7)
+ v(xm.wwl8) v(xm.wwl9) v(xm.wwl10) v(xm.wwl11) v(xm.wwl12) v(xm.wwl13) v(xm.wwl14) v(xm.wwl15)
+ v(xm.wbl15) v(xm.wblb15) v(xm.d_l15) v(xm.vbp)
rusage time totiter traniter tranpoints
.endc
.end
