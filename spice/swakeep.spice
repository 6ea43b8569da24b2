* swakeep: the macro top. Controller (synthesised to the kit's standard cells),
* decoder, 16 columns and 16 write drivers, and the enable drivers of the
* lines that run along all 16 columns. Wires are estimated at 0.2 fF/um
* (Metal1-2 with neighbours) on the drawn 4 um x 2.90 um cell pitch, as the
* kit's cparasitic wire load; the columns are their extracted netlist.
.subckt swakeep CLK RST_N ME WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ BAND0 BAND1
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD VSS
* controller: input latches, clock gates, falling-edge handshake on EN_FAR,
* band synchroniser (build/ctrl/swakeep_ctrl.spice, from rtl/swakeep_ctrl.sv)
xctrl CLK RST_N ME WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ BAND0 BAND1 EN_FAR RWL_EN_C WWL_EN_C LAT_EN_C PRE_N_C WEN_C A_L0 A_L1 A_L2 A_L3
+ D_L0 D_L1 D_L2 D_L3 D_L4 D_L5 D_L6 D_L7 D_L8 D_L9 D_L10 D_L11 D_L12 D_L13 D_L14 D_L15
+ KEN_C1 KEN_C2 KEN_C3 VDD VSS swakeep_ctrl
* decoder: predecoders, RWL_EN and WWL_EN drivers, 16 row drivers and the
* replica row whose far end returns EN_FAR
xdec A_L0 A_L1 A_L2 A_L3 RWL_EN_C WWL_EN_C
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ EN_FAR VDD VSS decoder
* drivers of the lines along the 16 columns (the synthesised cells are too weak)
xdpre  PRE_N_C  PRE_N  VDD VSS en_driver
* LAT_EN: 16 output-latch gates and the foot row, about 60 fF, on a kit buf_2:
* it opens after the replica's delay, so the en_driver's speed (sized for
* PRE_N's 250 fF) is not needed and its energy is (design notes, E2)
xdlat  LAT_EN LAT_EN_C VDD VSS sg13g2_buf_2
xdwen  WEN_C    WEN    VDD VSS en_driver
xdken1 KEN_C1   KEN_N1 VDD VSS en_driver
xdken2 KEN_C2   KEN_N2 VDD VSS en_driver
xdken3 KEN_C3   KEN_N3 VDD VSS en_driver
* the keepers' bias line: one reference branch for the 16 columns' limiters
xkb VBP VDD VSS kbias
* from the drivers at the macro's side into the periphery rows (each column's
* share of the row lines is in its extracted netlist): PRE_N and KEN_N join
* their pieces in gbl_out's row, the lower and the upper periphery's rows by
* one link up the macro's side, 6 um + 140 um = 146 um x 0.2 fF/um;
* LAT_EN the foot row only: 6 um; WEN runs along the 16 write drivers at the
* foot, which have no wire of their own: 16 x 4 um + 6 um = 70 um
xcw_pren  PRE_N  VSS cparasitic c=29.2f
xcw_laten LAT_EN VSS cparasitic c=1.2f
xcw_wen   WEN    VSS cparasitic c=14f
xcw_ken1  KEN_N1 VSS cparasitic c=29.2f
xcw_ken2  KEN_N2 VSS cparasitic c=29.2f
xcw_ken3  KEN_N3 VSS cparasitic c=29.2f
* VBP: the same run as KEN_N, between VDD shields
xcw_vbp   VBP    VDD cparasitic c=29.2f
* controller to decoder: 4 address lines of 20 um x 0.2 fF/um
xcw_al0 A_L0 VSS cparasitic c=4f
xcw_al1 A_L1 VSS cparasitic c=4f
xcw_al2 A_L2 VSS cparasitic c=4f
xcw_al3 A_L3 VSS cparasitic c=4f
* EN_FAR back from the replica row's far end to the controller: 80 um x 0.2 fF/um
xcw_enfar EN_FAR VSS cparasitic c=16f
* row lines RWL0..15, WWL0..15: no estimated wire; each column's extracted
* netlist holds its cell's gates and the drawn line across it (DR-18)
* data lines from the controller's latches to the write drivers: 40 um on average x 0.2 fF/um
xcw_dl0 D_L0 VSS cparasitic c=8f
xcw_dl1 D_L1 VSS cparasitic c=8f
xcw_dl2 D_L2 VSS cparasitic c=8f
xcw_dl3 D_L3 VSS cparasitic c=8f
xcw_dl4 D_L4 VSS cparasitic c=8f
xcw_dl5 D_L5 VSS cparasitic c=8f
xcw_dl6 D_L6 VSS cparasitic c=8f
xcw_dl7 D_L7 VSS cparasitic c=8f
xcw_dl8 D_L8 VSS cparasitic c=8f
xcw_dl9 D_L9 VSS cparasitic c=8f
xcw_dl10 D_L10 VSS cparasitic c=8f
xcw_dl11 D_L11 VSS cparasitic c=8f
xcw_dl12 D_L12 VSS cparasitic c=8f
xcw_dl13 D_L13 VSS cparasitic c=8f
xcw_dl14 D_L14 VSS cparasitic c=8f
xcw_dl15 D_L15 VSS cparasitic c=8f
* 16 write drivers, one at the foot of each column's write bitlines
xw0 D_L0 WEN WBL0 WBLB0 VDD VSS write_driver
xw1 D_L1 WEN WBL1 WBLB1 VDD VSS write_driver
xw2 D_L2 WEN WBL2 WBLB2 VDD VSS write_driver
xw3 D_L3 WEN WBL3 WBLB3 VDD VSS write_driver
xw4 D_L4 WEN WBL4 WBLB4 VDD VSS write_driver
xw5 D_L5 WEN WBL5 WBLB5 VDD VSS write_driver
xw6 D_L6 WEN WBL6 WBLB6 VDD VSS write_driver
xw7 D_L7 WEN WBL7 WBLB7 VDD VSS write_driver
xw8 D_L8 WEN WBL8 WBLB8 VDD VSS write_driver
xw9 D_L9 WEN WBL9 WBLB9 VDD VSS write_driver
xw10 D_L10 WEN WBL10 WBLB10 VDD VSS write_driver
xw11 D_L11 WEN WBL11 WBLB11 VDD VSS write_driver
xw12 D_L12 WEN WBL12 WBLB12 VDD VSS write_driver
xw13 D_L13 WEN WBL13 WBLB13 VDD VSS write_driver
xw14 D_L14 WEN WBL14 WBLB14 VDD VSS write_driver
xw15 D_L15 WEN WBL15 WBLB15 VDD VSS write_driver
* 16 columns; column b holds bit b of every word
xc0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL0 WBLB0 PRE_N LAT_EN KEN_N1 KEN_N2 KEN_N3 VBP DOUT0 LBLN_U0 LBLN_L0 VDD VSS column
xc1 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL1 WBLB1 PRE_N LAT_EN KEN_N1 KEN_N2 KEN_N3 VBP DOUT1 LBLN_U1 LBLN_L1 VDD VSS column
xc2 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL2 WBLB2 PRE_N LAT_EN KEN_N1 KEN_N2 KEN_N3 VBP DOUT2 LBLN_U2 LBLN_L2 VDD VSS column
xc3 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL3 WBLB3 PRE_N LAT_EN KEN_N1 KEN_N2 KEN_N3 VBP DOUT3 LBLN_U3 LBLN_L3 VDD VSS column
xc4 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL4 WBLB4 PRE_N LAT_EN KEN_N1 KEN_N2 KEN_N3 VBP DOUT4 LBLN_U4 LBLN_L4 VDD VSS column
xc5 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL5 WBLB5 PRE_N LAT_EN KEN_N1 KEN_N2 KEN_N3 VBP DOUT5 LBLN_U5 LBLN_L5 VDD VSS column
xc6 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL6 WBLB6 PRE_N LAT_EN KEN_N1 KEN_N2 KEN_N3 VBP DOUT6 LBLN_U6 LBLN_L6 VDD VSS column
xc7 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL7 WBLB7 PRE_N LAT_EN KEN_N1 KEN_N2 KEN_N3 VBP DOUT7 LBLN_U7 LBLN_L7 VDD VSS column
xc8 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL8 WBLB8 PRE_N LAT_EN KEN_N1 KEN_N2 KEN_N3 VBP DOUT8 LBLN_U8 LBLN_L8 VDD VSS column
xc9 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL9 WBLB9 PRE_N LAT_EN KEN_N1 KEN_N2 KEN_N3 VBP DOUT9 LBLN_U9 LBLN_L9 VDD VSS column
xc10 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL10 WBLB10 PRE_N LAT_EN KEN_N1 KEN_N2 KEN_N3 VBP DOUT10 LBLN_U10 LBLN_L10 VDD VSS column
xc11 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL11 WBLB11 PRE_N LAT_EN KEN_N1 KEN_N2 KEN_N3 VBP DOUT11 LBLN_U11 LBLN_L11 VDD VSS column
xc12 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL12 WBLB12 PRE_N LAT_EN KEN_N1 KEN_N2 KEN_N3 VBP DOUT12 LBLN_U12 LBLN_L12 VDD VSS column
xc13 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL13 WBLB13 PRE_N LAT_EN KEN_N1 KEN_N2 KEN_N3 VBP DOUT13 LBLN_U13 LBLN_L13 VDD VSS column
xc14 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL14 WBLB14 PRE_N LAT_EN KEN_N1 KEN_N2 KEN_N3 VBP DOUT14 LBLN_U14 LBLN_L14 VDD VSS column
xc15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL15 WBLB15 PRE_N LAT_EN KEN_N1 KEN_N2 KEN_N3 VBP DOUT15 LBLN_U15 LBLN_L15 VDD VSS column
.ends swakeep
