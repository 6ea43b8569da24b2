* capture: set-up and hold of the controller's input latches, one input moved near CLK's rise
* The synthesised controller and the decoder as transistors (the decoder
* bench's fixture). Reset is released at 3 ns; the first operation, at the
* third rising edge after it (14 ns), is the one tested: a write to row 15, or a
* read of it, with one input moved {t} ns before the edge (set-up, even cases)
* or after it (hold, odd cases). The idle cycles before it run at 250 MHz
* (ME low, no wordline: only the reset synchroniser moves) so that each of
* the bisection's runs is short; the tested cycle is high for 10 ns, as at 50 MHz. meas/capture.py runs it by bisection on {t}
* and judges capture.txt: the intended row's wordline fires fully, its other
* wordline and every other row's stay closed, and for DIN the latched D_L0 is
* in before WWL15 opens and held until it has closed.
*   case 0 ADDR 0 -> 15 set-up, write    case 1 ADDR 15 -> 0 hold, write
*   case 2 WE 0 -> 1 set-up, write       case 3 WE 1 -> 0 hold, write
*   case 4 WE 1 -> 0 set-up, read        case 5 WE 0 -> 1 hold, read
*   case 6 DIN 0 -> 1 set-up, write      case 7 DIN 1 -> 0 hold, write
.include $ROOT/benches/decoder_fixture.spice

.param case=0 t=0.5
.param cs={case} ts={t}
.param tedge=14n
.param tmove={tedge + (cs - 2*floor(cs/2) > 0.5 ? ts*1n : -ts*1n)}
* each pin's level before and after its move (the other pins hold theirs)
.param a_from={cs == 0 ? 0 : vdd} a_to={cs == 1 ? 0 : vdd}
.param we_from={cs == 2 || cs == 5 ? 0 : vdd} we_to={cs == 3 || cs == 4 ? 0 : vdd}
.param d_from={cs == 7 ? vdd : 0} d_to={cs == 6 ? vdd : 0}

* CLK: rises at 2, 6 and 10 ns (idle) and 14 ns (tested), falls at 24 ns
vclk   s_clk  0 pwl(0 0 1.95n 0 2.05n {vdd} 3.95n {vdd} 4.05n 0 5.95n 0 6.05n {vdd} 7.95n {vdd} 8.05n 0
+ 9.95n 0 10.05n {vdd} 11.95n {vdd} 12.05n 0 13.95n 0 14.05n {vdd} 23.95n {vdd} 24.05n 0)
vrst   s_rst  0 pwl(0 0 2.95n 0 3.05n {vdd})
* every input takes its first level 1 ns after the last idle edge (10 ns)
vme    s_me   0 pwl(0 0 10.95n 0 11.05n {vdd})
vwe    s_we   0 pwl(0 0 10.95n 0 11.05n {we_from} {tmove-0.05n} {we_from} {tmove+0.05n} {we_to})
va0    s_a0   0 pwl(0 0 10.95n 0 11.05n {a_from} {tmove-0.05n} {a_from} {tmove+0.05n} {a_to})
va1    s_a1   0 pwl(0 0 10.95n 0 11.05n {a_from} {tmove-0.05n} {a_from} {tmove+0.05n} {a_to})
va2    s_a2   0 pwl(0 0 10.95n 0 11.05n {a_from} {tmove-0.05n} {a_from} {tmove+0.05n} {a_to})
va3    s_a3   0 pwl(0 0 10.95n 0 11.05n {a_from} {tmove-0.05n} {a_from} {tmove+0.05n} {a_to})
vdeven s_deven 0 pwl(0 0 10.95n 0 11.05n {d_from} {tmove-0.05n} {d_from} {tmove+0.05n} {d_to})
vdodd  s_dodd  0 pwl(0 0 10.95n 0 11.05n {d_from} {tmove-0.05n} {d_from} {tmove+0.05n} {d_to})
* band code 11 (code 3, the reset code): the keeper code plays no part here
vb0    s_b0   0 {vdd}
vb1    s_b1   0 {vdd}

.tran 0.1n 28n
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(d_l0)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
run
wrdata capture.txt v(clk) v(d_l0)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
rusage time totiter traniter tranpoints
.endc
.end
