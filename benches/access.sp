* access: read access of the whole Swakeep macro, clock pin to the last DOUT bit
* Row 15 (the far row) stores 0xAAAA from t = 0, so that the far column's bit
* 15 reads the conducting value, and row 14 its inverse (.ic, no write).
* Reset, idle cycles while the corner's band code is agreed (DR-7, DR-19), then
* row 14 is read and row 15 is read at the 14th rising edge after RST_N rises
* (meas/stimulus.py, AGREE_EDGES): every DOUT bit moves in the measured read
* (worst previous data). The post script meas/access_post.py prints t_access_ns
* and the keeper code in force at the measured edge, and fails unless it is the
* corner's {band}.
.include $ROOT/benches/macro_fixture.spice
.include $ROOT/build/stim/access_stim.spice

* band code pins from the corner's {band}: BAND0 = band mod 2, BAND1 = band div 2
vs_band0 s_BAND0 0 {vdd*(band-2*floor(band/2))}
vs_band1 s_BAND1 0 {vdd*floor(band/2)}

* The whole run at the configuration's 1e-4: ngspice's default tolerance in
* the reset and the code's wait stopped on 'timestep too small' at a CLK edge
* (tt, code 1, design notes S10)
.tran 20p {stim_stop} 0 1n
.control
save v(clk) v(xm.ken_n1) v(xm.ken_n2) v(xm.ken_n3)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
run
set wr_singlescale
set wr_vecnames
wrdata access.txt v(clk) v(xm.ken_n1) v(xm.ken_n2) v(xm.ken_n3)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
rusage time totiter traniter tranpoints
.endc
.end
