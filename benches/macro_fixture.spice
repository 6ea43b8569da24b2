* The whole-macro fixture of the march, access, access_codes and
* read_energy_ones benches (.included by their decks): the SPICE levels and the
* controller's netlist,
* the macro's own supply (its current is the read energy) and the bench's, every
* pin through a kit buffer from the deck's sources on nodes s_PIN, and the DOUT
* loads. The deck adds the stimulus (build/stim/NAME_stim.spice: the sources
* and the array's start state, every bitcell set by .ic to the word that the
* bench stores; design notes, S2, S9), the band pins and the analysis. The 16
* columns are the drawn column's extracted netlist, which signoff supplies.
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/swakeep.spice
.include $ROOT/build/ctrl/swakeep_ctrl.spice

* KLU solves the whole macro's matrix a quarter faster than ngspice's default
* sparse solver, with the same iterations and access time within 1 ps (design
* notes, S1)
.option klu

* supplies: the macro's own (its current is the read energy) and the bench's
vddm vddm 0 {vdd}
vddb vddb 0 {vdd}

* every pin through a kit buffer (a real source impedance and real edges)
xbclk  clk  s_CLK  vddb 0 sg13g2_buf_4
xbrst  rst_n s_RST_N vddb 0 sg13g2_buf_1
xbme   me   s_ME   vddb 0 sg13g2_buf_1
xbwe   we   s_WE   vddb 0 sg13g2_buf_1
xba0   a0   s_ADDR0 vddb 0 sg13g2_buf_1
xba1   a1   s_ADDR1 vddb 0 sg13g2_buf_1
xba2   a2   s_ADDR2 vddb 0 sg13g2_buf_1
xba3   a3   s_ADDR3 vddb 0 sg13g2_buf_1
xbd0   d0   s_DIN0  vddb 0 sg13g2_buf_1
xbd1   d1   s_DIN1  vddb 0 sg13g2_buf_1
xbd2   d2   s_DIN2  vddb 0 sg13g2_buf_1
xbd3   d3   s_DIN3  vddb 0 sg13g2_buf_1
xbd4   d4   s_DIN4  vddb 0 sg13g2_buf_1
xbd5   d5   s_DIN5  vddb 0 sg13g2_buf_1
xbd6   d6   s_DIN6  vddb 0 sg13g2_buf_1
xbd7   d7   s_DIN7  vddb 0 sg13g2_buf_1
xbd8   d8   s_DIN8  vddb 0 sg13g2_buf_1
xbd9   d9   s_DIN9  vddb 0 sg13g2_buf_1
xbd10  d10  s_DIN10 vddb 0 sg13g2_buf_1
xbd11  d11  s_DIN11 vddb 0 sg13g2_buf_1
xbd12  d12  s_DIN12 vddb 0 sg13g2_buf_1
xbd13  d13  s_DIN13 vddb 0 sg13g2_buf_1
xbd14  d14  s_DIN14 vddb 0 sg13g2_buf_1
xbd15  d15  s_DIN15 vddb 0 sg13g2_buf_1
xbb0   band0 s_BAND0 vddb 0 sg13g2_buf_1
xbb1   band1 s_BAND1 vddb 0 sg13g2_buf_1

xm clk rst_n me we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ band0 band1
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vddm 0 swakeep

* DOUT loads: 20 fF of wire and a kit flip-flop's D input each (its clock held low)
.include $ROOT/benches/dout_load.spice

* the falling-edge handshake is a loop (enables, replica wordlines, EN_FAR,
* latch gate) with no unique DC state: its t = 0 state helps the operating
* point, which failed without it at ss, 1.08 V, -40 C (design notes, C5)
.nodeset v(xm.rwl_en_c)=0 v(xm.wwl_en_c)=0 v(xm.lat_en_c)=0 v(xm.pre_n_c)=0 v(xm.xctrl.latch_g)={vdd}
.nodeset v(xm.xdec.rwl_enb)=0 v(xm.xdec.wwl_enb)=0 v(xm.xdec.rwl_r)=0 v(xm.xdec.wwl_r)=0 v(xm.en_far)=0
