* march: the whole Swakeep macro as transistors writes and reads a checkerboard and its inverse at 50 MHz
* Reset, six idle cycles (the band code is agreed), then 16 writes of the
* checkerboard, 16 reads, 16 writes of the inverse, 16 reads: 512 bit reads.
* Every input changes at the stated hold time after the rising edge and
* adjacent rows get opposite data (DR-1, DR-6). The stimulus and its plan come
* from meas/stimulus.py (make stim); the post script meas/march_post.py scores
* DOUT at each read cycle's end against the word written (DR-3) and prints the
* read energy and the falling-edge margins (DR-1, DR-2).
.include $ROOT/benches/macro_fixture.spice
.include $ROOT/build/stim/march_stim.spice

* band code pins from the corner's {band}: BAND0 = band mod 2, BAND1 = band div 2
vs_band0 s_BAND0 0 {vdd*(band-2*floor(band/2))}
vs_band1 s_BAND1 0 {vdd*floor(band/2)}

* A functional run: ngspice's default relative tolerance (the configuration's
* 1e-4 serves the timing benches) halves its time; on the access bench at tt
* it moved the access time by 2 % (design notes).
.option reltol=1e-3
.tran 50p 1470n 0 1n
.control
save v(clk) v(a0) v(xm.en_far) v(xm.pre_n) v(xm.lat_en) v(xm.xctrl.latch_g) v(xm.xctrl.latch_gd) v(xm.xc0.gbl) v(xm.xc15.gbl)
+ v(xm.ken_n1) v(xm.ken_n2) v(xm.ken_n3) i(vddm)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
run
set wr_singlescale
set wr_vecnames
wrdata march.txt v(clk) v(a0) v(xm.en_far) v(xm.pre_n) v(xm.lat_en) v(xm.xctrl.latch_g) v(xm.xctrl.latch_gd) v(xm.xc0.gbl) v(xm.xc15.gbl)
+ v(xm.ken_n1) v(xm.ken_n2) v(xm.ken_n3) i(vddm)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
rusage time totiter traniter tranpoints
.endc
.end
