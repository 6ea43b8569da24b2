* DOUT loads of the whole-macro benches (.included by march, access and access_codes):
* on each DOUT pin 20 fF of wire (the kit's cparasitic) and the D input of a kit
* flip-flop (sg13g2_dfrbpq_1: Q CLK D RESET_B VDD VSS) whose clock is held low.
* The flip-flops have their own supply, so that the macro's VDD current is its own.
vff vff 0 {vdd}
xcl0  dout0  0 cparasitic c=20f
xcl1  dout1  0 cparasitic c=20f
xcl2  dout2  0 cparasitic c=20f
xcl3  dout3  0 cparasitic c=20f
xcl4  dout4  0 cparasitic c=20f
xcl5  dout5  0 cparasitic c=20f
xcl6  dout6  0 cparasitic c=20f
xcl7  dout7  0 cparasitic c=20f
xcl8  dout8  0 cparasitic c=20f
xcl9  dout9  0 cparasitic c=20f
xcl10 dout10 0 cparasitic c=20f
xcl11 dout11 0 cparasitic c=20f
xcl12 dout12 0 cparasitic c=20f
xcl13 dout13 0 cparasitic c=20f
xcl14 dout14 0 cparasitic c=20f
xcl15 dout15 0 cparasitic c=20f
xff0  ffq0  0 dout0  vff vff 0 sg13g2_dfrbpq_1
xff1  ffq1  0 dout1  vff vff 0 sg13g2_dfrbpq_1
xff2  ffq2  0 dout2  vff vff 0 sg13g2_dfrbpq_1
xff3  ffq3  0 dout3  vff vff 0 sg13g2_dfrbpq_1
xff4  ffq4  0 dout4  vff vff 0 sg13g2_dfrbpq_1
xff5  ffq5  0 dout5  vff vff 0 sg13g2_dfrbpq_1
xff6  ffq6  0 dout6  vff vff 0 sg13g2_dfrbpq_1
xff7  ffq7  0 dout7  vff vff 0 sg13g2_dfrbpq_1
xff8  ffq8  0 dout8  vff vff 0 sg13g2_dfrbpq_1
xff9  ffq9  0 dout9  vff vff 0 sg13g2_dfrbpq_1
xff10 ffq10 0 dout10 vff vff 0 sg13g2_dfrbpq_1
xff11 ffq11 0 dout11 vff vff 0 sg13g2_dfrbpq_1
xff12 ffq12 0 dout12 vff vff 0 sg13g2_dfrbpq_1
xff13 ffq13 0 dout13 vff vff 0 sg13g2_dfrbpq_1
xff14 ffq14 0 dout14 vff vff 0 sg13g2_dfrbpq_1
xff15 ffq15 0 dout15 vff vff 0 sg13g2_dfrbpq_1
