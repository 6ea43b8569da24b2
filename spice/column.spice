* column: one bit of Swakeep. 16 bitcell8t on two 8-cell local bitlines
* (LBL_U: rows 0-7, LBL_L: rows 8-15), each with its lbl_periph (precharge,
* keeper legs A-D, local inverter, GBL pull-down), and gbl_out (GBL precharge
* and keeper, inverter, output latch, DOUT driver). This is the block that is
* to be drawn; until then its wires are estimated below at 0.2 fF/um
* (Metal1-2 with neighbours) on a 4 um x 2.5 um cell pitch, as the kit's
* cparasitic wire load, which follows the corner's capacitance.
* Ports: RWL0..15 WWL0..15 WBL WBLB PRE_N LAT_EN KEN_N1..3 DOUT LBLN_U LBLN_L VDD VSS
.subckt column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL WBLB PRE_N LAT_EN KEN_N1 KEN_N2 KEN_N3 DOUT LBLN_U LBLN_L VDD VSS
* upper local bitline, rows 0-7
xb0  WBL WBLB WWL0  RWL0  LBL_U VDD VSS bitcell8t
xb1  WBL WBLB WWL1  RWL1  LBL_U VDD VSS bitcell8t
xb2  WBL WBLB WWL2  RWL2  LBL_U VDD VSS bitcell8t
xb3  WBL WBLB WWL3  RWL3  LBL_U VDD VSS bitcell8t
xb4  WBL WBLB WWL4  RWL4  LBL_U VDD VSS bitcell8t
xb5  WBL WBLB WWL5  RWL5  LBL_U VDD VSS bitcell8t
xb6  WBL WBLB WWL6  RWL6  LBL_U VDD VSS bitcell8t
xb7  WBL WBLB WWL7  RWL7  LBL_U VDD VSS bitcell8t
* lower local bitline, rows 8-15
xb8  WBL WBLB WWL8  RWL8  LBL_L VDD VSS bitcell8t
xb9  WBL WBLB WWL9  RWL9  LBL_L VDD VSS bitcell8t
xb10 WBL WBLB WWL10 RWL10 LBL_L VDD VSS bitcell8t
xb11 WBL WBLB WWL11 RWL11 LBL_L VDD VSS bitcell8t
xb12 WBL WBLB WWL12 RWL12 LBL_L VDD VSS bitcell8t
xb13 WBL WBLB WWL13 RWL13 LBL_L VDD VSS bitcell8t
xb14 WBL WBLB WWL14 RWL14 LBL_L VDD VSS bitcell8t
xb15 WBL WBLB WWL15 RWL15 LBL_L VDD VSS bitcell8t
* local periphery: one at the top end of LBL_U, one at the bottom end of LBL_L;
* both drive the one global bitline GBL of this column
xpu LBL_U PRE_N KEN_N1 KEN_N2 KEN_N3 LBLN_U GBL VDD VSS lbl_periph
xpl LBL_L PRE_N KEN_N1 KEN_N2 KEN_N3 LBLN_L GBL VDD VSS lbl_periph
* global bitline end: precharge, keeper, inverter, output latch, DOUT driver
xgo GBL PRE_N LAT_EN DOUT VDD VSS gbl_out
* estimated wires (removed once the column is drawn and extracted)
* LBL_U, LBL_L: 8 cells x 2.5 um + 5 um into the periphery = 25 um x 0.2 fF/um
xcw_lblu LBL_U VSS cparasitic c=5f
xcw_lbll LBL_L VSS cparasitic c=5f
* WBL, WBLB: 16 cells x 2.5 um + 10 um to the write driver = 50 um x 0.2 fF/um
xcw_wbl  WBL  VSS cparasitic c=10f
xcw_wblb WBLB VSS cparasitic c=10f
* GBL: from the upper periphery past 16 cells to gbl_out, 55 um x 0.2 fF/um
xcw_gbl  GBL  VSS cparasitic c=11f
* LBLN_U, LBLN_L: inside the periphery, 5 um x 0.2 fF/um
xcw_lblnu LBLN_U VSS cparasitic c=1f
xcw_lblnl LBLN_L VSS cparasitic c=1f
* PRE_N and KEN_N1..3 run across the macro in the two periphery rows (at the
* top, beside LBL_U's periphery, and at the foot, beside LBL_L's periphery and
* gbl_out), LAT_EN in the foot row only: this column's share is its 4 um pitch
* of each row line: 2 x 4 um = 8 um x 0.2 fF/um, and 4 um for LAT_EN.
xcw_pren PRE_N  VSS cparasitic c=1.6f
xcw_laten LAT_EN VSS cparasitic c=0.8f
xcw_ken1 KEN_N1 VSS cparasitic c=1.6f
xcw_ken2 KEN_N2 VSS cparasitic c=1.6f
xcw_ken3 KEN_N3 VSS cparasitic c=1.6f
.ends column
