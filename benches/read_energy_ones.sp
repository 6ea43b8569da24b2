* read_energy_ones: read energy of the whole Swakeep macro, 16 ones read after 16 ones
* Rows 14 and 15 store 0xFFFF from t = 0 (.ic, no write). Reset, idle
* cycles while the band code is agreed (DR-19), then both rows are read with
* the corner's code in force, row 14 at the 14th rising edge after RST_N rises
* (meas/stimulus.py, AGREE_EDGES), row 15 at the 15th: a word of 16 ones after a word of 16 ones, so the measured read
* discharges 16 local bitlines and all 16 GBLs (DOUT holds its ones: the output
* latch opens late, E2). The march's checkerboard discharges half of them. The stimulus
* comes from meas/stimulus.py (read_energy_ones); the post script
* (meas/march_post.py --ones) prints e_read_ones_pj, the energy from the
* macro's VDD over the last read cycle, measured as the march's e_read_pj.
.include $ROOT/benches/macro_fixture.spice
.include $ROOT/build/stim/read_energy_ones_stim.spice

* band code pins from the corner's {band}: BAND0 = band mod 2, BAND1 = band div 2
vs_band0 s_BAND0 0 {vdd*(band-2*floor(band/2))}
vs_band1 s_BAND1 0 {vdd*floor(band/2)}

* the march's tolerance and time step, so that the two read energies compare
.option reltol=1e-3
.tran 50p {stim_stop} 0 1n
.control
save v(clk) v(xm.ken_n1) v(xm.ken_n2) v(xm.ken_n3) i(vddm)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
run
set wr_singlescale
set wr_vecnames
wrdata read_energy_ones.txt v(clk) v(xm.ken_n1) v(xm.ken_n2) v(xm.ken_n3) i(vddm)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
rusage time totiter traniter tranpoints
.endc
.end
