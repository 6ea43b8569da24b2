* decoder: row decoder and wordline drivers of Swakeep (hand-written).
* Two predec2to4 (A_L1:0 -> PA0..3, A_L3:2 -> PB0..3), two en_drivers that
* buffer RWL_EN and WWL_EN onto lines running past the 16 row drivers, the 16
* row_drivers (row r takes PA(r mod 4) and PB(r div 4)), and a replica row at
* the far end of the enable lines: a 17th row_driver with PA and PB high whose
* RWL and WWL carry the load of a real row (below). EN_FAR = RWL_R | WWL_R,
* taken past the replica's 16th cell: the controller's falling-edge handshake
* waits until a real, loaded wordline has closed at its far end, not for the
* enable line (DR-14: write drivers could otherwise pull both bitlines low
* while WWL is still open).
* A real row's load is the 16 extracted columns at the macro top: per column
* its cell's gates and the drawn row line across the column. The real rows'
* lines, EN_FAR's return wire to the controller and the columns are not here:
* the macro top adds them (benches/decoder.sp adds its own).
* Estimated wires are the kit's cparasitic at 0.2 fF/um (Metal1-2 with
* neighbours), on a 2.90 um row pitch and a 4 um column pitch (the drawn
* bitcell). The row lines carry no resistance (the column is extracted with C
* only; about 40 ohm for 64 um of Metal2, a few ps on 30 fF): a row line is
* one node, its far end.
.subckt decoder A_L0 A_L1 A_L2 A_L3 RWL_EN WWL_EN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ EN_FAR VDD VSS

* predecoders
xpa A_L0 A_L1 PA0 PA1 PA2 PA3 VDD VSS predec2to4
xpb A_L2 A_L3 PB0 PB1 PB2 PB3 VDD VSS predec2to4
* PA0..3, PB0..3: each runs past its 4 row drivers, 46 um x 0.2 fF/um
xcw_pa0 PA0 VSS cparasitic c=9.2f
xcw_pa1 PA1 VSS cparasitic c=9.2f
xcw_pa2 PA2 VSS cparasitic c=9.2f
xcw_pa3 PA3 VSS cparasitic c=9.2f
xcw_pb0 PB0 VSS cparasitic c=9.2f
xcw_pb1 PB1 VSS cparasitic c=9.2f
xcw_pb2 PB2 VSS cparasitic c=9.2f
xcw_pb3 PB3 VSS cparasitic c=9.2f

* enable line drivers (en_driver: the synthesised cells are too weak, DR-9)
xen_r RWL_EN RWL_ENB VDD VSS en_driver
xen_w WWL_EN WWL_ENB VDD VSS en_driver
* RWL_ENB, WWL_ENB: past 16 row drivers and the replica, 18 x 2.90 um = 52 um x 0.2 fF/um
xcw_rwlen RWL_ENB VSS cparasitic c=10.4f
xcw_wwlen WWL_ENB VSS cparasitic c=10.4f

* row drivers, row r = PA(r mod 4) and PB(r div 4)
xrow0  PA0 PB0 RWL_ENB WWL_ENB RWL0  WWL0  VDD VSS row_driver
xrow1  PA1 PB0 RWL_ENB WWL_ENB RWL1  WWL1  VDD VSS row_driver
xrow2  PA2 PB0 RWL_ENB WWL_ENB RWL2  WWL2  VDD VSS row_driver
xrow3  PA3 PB0 RWL_ENB WWL_ENB RWL3  WWL3  VDD VSS row_driver
xrow4  PA0 PB1 RWL_ENB WWL_ENB RWL4  WWL4  VDD VSS row_driver
xrow5  PA1 PB1 RWL_ENB WWL_ENB RWL5  WWL5  VDD VSS row_driver
xrow6  PA2 PB1 RWL_ENB WWL_ENB RWL6  WWL6  VDD VSS row_driver
xrow7  PA3 PB1 RWL_ENB WWL_ENB RWL7  WWL7  VDD VSS row_driver
xrow8  PA0 PB2 RWL_ENB WWL_ENB RWL8  WWL8  VDD VSS row_driver
xrow9  PA1 PB2 RWL_ENB WWL_ENB RWL9  WWL9  VDD VSS row_driver
xrow10 PA2 PB2 RWL_ENB WWL_ENB RWL10 WWL10 VDD VSS row_driver
xrow11 PA3 PB2 RWL_ENB WWL_ENB RWL11 WWL11 VDD VSS row_driver
xrow12 PA0 PB3 RWL_ENB WWL_ENB RWL12 WWL12 VDD VSS row_driver
xrow13 PA1 PB3 RWL_ENB WWL_ENB RWL13 WWL13 VDD VSS row_driver
xrow14 PA2 PB3 RWL_ENB WWL_ENB RWL14 WWL14 VDD VSS row_driver
xrow15 PA3 PB3 RWL_ENB WWL_ENB RWL15 WWL15 VDD VSS row_driver

* replica row at the far end of the enable lines: PA and PB tied high, so
* its RWL_R / WWL_R pulse in every read / write cycle
xrep VDD VDD RWL_ENB WWL_ENB RWL_R WWL_R VDD VSS row_driver
* loaded as a real row is: 16 cells, and the drawn row line's extracted
* capacitance, with no estimated wire (DR-18)
* the cells' gates: WBL high and WBLB low hold Q = 1 (no switching when WWL_R
* opens), LBL low (no read current when RWL_R opens)
xrc0  VDD VSS WWL_R RWL_R VSS VDD VSS bitcell8t
xrc1  VDD VSS WWL_R RWL_R VSS VDD VSS bitcell8t
xrc2  VDD VSS WWL_R RWL_R VSS VDD VSS bitcell8t
xrc3  VDD VSS WWL_R RWL_R VSS VDD VSS bitcell8t
xrc4  VDD VSS WWL_R RWL_R VSS VDD VSS bitcell8t
xrc5  VDD VSS WWL_R RWL_R VSS VDD VSS bitcell8t
xrc6  VDD VSS WWL_R RWL_R VSS VDD VSS bitcell8t
xrc7  VDD VSS WWL_R RWL_R VSS VDD VSS bitcell8t
xrc8  VDD VSS WWL_R RWL_R VSS VDD VSS bitcell8t
xrc9  VDD VSS WWL_R RWL_R VSS VDD VSS bitcell8t
xrc10 VDD VSS WWL_R RWL_R VSS VDD VSS bitcell8t
xrc11 VDD VSS WWL_R RWL_R VSS VDD VSS bitcell8t
xrc12 VDD VSS WWL_R RWL_R VSS VDD VSS bitcell8t
xrc13 VDD VSS WWL_R RWL_R VSS VDD VSS bitcell8t
xrc14 VDD VSS WWL_R RWL_R VSS VDD VSS bitcell8t
xrc15 VDD VSS WWL_R RWL_R VSS VDD VSS bitcell8t
* the row lines' wiring: the extracted column (signoff extract, Magic, C only)
* gives each RWL 1.161 to 1.173 fF and each WWL 1.405 to 1.421 fF a column,
* to ground and to quiet neighbours (bitlines, rails, storage nodes); 16
* columns of the heaviest row, lumped (the line has no resistance)
xcw_rwlr RWL_R VSS cparasitic c=18.77f
xcw_wwlr WWL_R VSS cparasitic c=22.73f
* far-end detector, past the 16th cell: EN_FAR high while either is high;
* the x2 cell drives EN_FAR's return wire to the controller, which the macro
* top adds (spice/swakeep.spice)
xenfar EN_FAR RWL_R WWL_R VDD VSS sg13g2_or2_2
.ends decoder
