* column: one bit of Swakeep, the block that is drawn (layout/column.tcl).
* 16 bitcell8t on two 8-cell local bitlines (LBL_U: rows 0-7, LBL_L: rows
* 8-15), each with its lbl_periph, and gbl_out at the foot. No wire loads here:
* the macro simulates this column's extracted netlist.
.subckt column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL WBLB PRE_N LAT_EN KEN_N1 KEN_N2 KEN_N3 VBP DOUT LBLN_U LBLN_L VDD VSS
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
* lbl_periph at the top of LBL_U and at the foot of LBL_L, both on GBL, their
* limiters on the macro's bias line VBP (kbias)
xpu LBL_U PRE_N KEN_N1 KEN_N2 KEN_N3 VBP LBLN_U GBL VDD VSS lbl_periph
xpl LBL_L PRE_N KEN_N1 KEN_N2 KEN_N3 VBP LBLN_L GBL VDD VSS lbl_periph
xgo GBL PRE_N LAT_EN DOUT VDD VSS gbl_out
.ends column
