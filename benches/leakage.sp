* leakage: one column's 16 bitcells idle, all storing 1 and all storing 0
* Two columns side by side, each 16 bitcell8t on their write bitlines (50 um of
* wire each) and two 8-cell LBLs (25 um each), as in spice/column.spice: column
* a stores all 1 (Q high: the read stack's MRD conducts), column b all 0. Idle
* as between reads: every WWL and RWL low, the write drivers hold both write
* bitlines low (WEN low), and each LBL is held at VDD as its precharge holds it.
* Each column's cells have their own VDD source (vc_a, vc_b) and each column's
* LBLs their own supply (vl_a, vl_b); the write drivers and the bench's buffers
* draw from vdd, which is not counted. The macro's one kbias, loaded by its 32
* peripheries' limiters and the wire (mk/vbp_load.mk), has its own VDD source
* (vkb); its current is shared by the macro's 256 bits (DR-23).
* The bistable nodes start from .ic and the transient runs past the settling of
* every node (the read stack's middle nodes settle on leakage currents); the
* currents are averaged over the last 10 ns. Prints, as name = number, per bit:
*   i_leak_bit_q1_na   (I(cells' VDD) + I(LBL supply)) / 16, all cells storing 1
*   i_leak_bit_q0_na   the same, all cells storing 0
*   i_leak_bit_na      the worse of the two (row leakage)
*   i_lbl_bit_q1_na    the LBL supply's share of i_leak_bit_q1_na (the read port's own leakage)
*   i_kbias_bit_na     kbias's share, I(vkb) / 256, in both of the first two
*   i_kbias_ua         kbias's supply current
.param t_avg0=10n t_end=20n
.include $ROOT/build/bench/vbp_load.spice

vdd vdd 0 {vdd}
vc_a vc_a 0 {vdd}
vc_b vc_b 0 {vdd}
vl_a vl_a 0 {vdd}
vl_b vl_b 0 {vdd}
vkb vkb 0 {vdd}
xkb vbp vkb 0 kbias
xvbpl vbp vkb vbp_load
xvbpc vbp vkb vbp_col
* static pins through kit buffers: WEN, D and every wordline low
vs_lo s_lo 0 0
xb_lo lo s_lo vdd 0 sg13g2_buf_1

* column a: all 1
xwa lo lo wbl_a wblb_a vdd 0 write_driver
* WBL, WBLB: wire as estimated before the column was drawn (no effect on a DC figure)
xcw_wbl_a  wbl_a  0 cparasitic c=10f
xcw_wblb_a wblb_a 0 cparasitic c=10f
* LBL_U, LBL_L: wire as estimated before the column was drawn, held at VDD
vpa_u lblua vl_a 0
vpa_l lblla vl_a 0
xcw_lblua lblua 0 cparasitic c=5f
xcw_lblla lblla 0 cparasitic c=5f
xa0  wbl_a wblb_a lo lo lblua vc_a 0 bitcell8t
xa1  wbl_a wblb_a lo lo lblua vc_a 0 bitcell8t
xa2  wbl_a wblb_a lo lo lblua vc_a 0 bitcell8t
xa3  wbl_a wblb_a lo lo lblua vc_a 0 bitcell8t
xa4  wbl_a wblb_a lo lo lblua vc_a 0 bitcell8t
xa5  wbl_a wblb_a lo lo lblua vc_a 0 bitcell8t
xa6  wbl_a wblb_a lo lo lblua vc_a 0 bitcell8t
xa7  wbl_a wblb_a lo lo lblua vc_a 0 bitcell8t
xa8  wbl_a wblb_a lo lo lblla vc_a 0 bitcell8t
xa9  wbl_a wblb_a lo lo lblla vc_a 0 bitcell8t
xa10 wbl_a wblb_a lo lo lblla vc_a 0 bitcell8t
xa11 wbl_a wblb_a lo lo lblla vc_a 0 bitcell8t
xa12 wbl_a wblb_a lo lo lblla vc_a 0 bitcell8t
xa13 wbl_a wblb_a lo lo lblla vc_a 0 bitcell8t
xa14 wbl_a wblb_a lo lo lblla vc_a 0 bitcell8t
xa15 wbl_a wblb_a lo lo lblla vc_a 0 bitcell8t

* column b: all 0
xwb lo lo wbl_b wblb_b vdd 0 write_driver
xcw_wbl_b wbl_b 0 cparasitic c=10f
xcw_wblb_b wblb_b 0 cparasitic c=10f
vpb_u lblub vl_b 0
vpb_l lbllb vl_b 0
xcw_lblub lblub 0 cparasitic c=5f
xcw_lbllb lbllb 0 cparasitic c=5f
xb0  wbl_b wblb_b lo lo lblub vc_b 0 bitcell8t
xb1  wbl_b wblb_b lo lo lblub vc_b 0 bitcell8t
xb2  wbl_b wblb_b lo lo lblub vc_b 0 bitcell8t
xb3  wbl_b wblb_b lo lo lblub vc_b 0 bitcell8t
xb4  wbl_b wblb_b lo lo lblub vc_b 0 bitcell8t
xb5  wbl_b wblb_b lo lo lblub vc_b 0 bitcell8t
xb6  wbl_b wblb_b lo lo lblub vc_b 0 bitcell8t
xb7  wbl_b wblb_b lo lo lblub vc_b 0 bitcell8t
xb8  wbl_b wblb_b lo lo lbllb vc_b 0 bitcell8t
xb9  wbl_b wblb_b lo lo lbllb vc_b 0 bitcell8t
xb10 wbl_b wblb_b lo lo lbllb vc_b 0 bitcell8t
xb11 wbl_b wblb_b lo lo lbllb vc_b 0 bitcell8t
xb12 wbl_b wblb_b lo lo lbllb vc_b 0 bitcell8t
xb13 wbl_b wblb_b lo lo lbllb vc_b 0 bitcell8t
xb14 wbl_b wblb_b lo lo lbllb vc_b 0 bitcell8t
xb15 wbl_b wblb_b lo lo lbllb vc_b 0 bitcell8t

* stored values
.ic v(xa0.q)={vdd} v(xa0.qb)=0 v(xa1.q)={vdd} v(xa1.qb)=0 v(xa2.q)={vdd} v(xa2.qb)=0
.ic v(xa3.q)={vdd} v(xa3.qb)=0 v(xa4.q)={vdd} v(xa4.qb)=0 v(xa5.q)={vdd} v(xa5.qb)=0
.ic v(xa6.q)={vdd} v(xa6.qb)=0 v(xa7.q)={vdd} v(xa7.qb)=0 v(xa8.q)={vdd} v(xa8.qb)=0
.ic v(xa9.q)={vdd} v(xa9.qb)=0 v(xa10.q)={vdd} v(xa10.qb)=0 v(xa11.q)={vdd} v(xa11.qb)=0
.ic v(xa12.q)={vdd} v(xa12.qb)=0 v(xa13.q)={vdd} v(xa13.qb)=0 v(xa14.q)={vdd} v(xa14.qb)=0
.ic v(xa15.q)={vdd} v(xa15.qb)=0
.ic v(xb0.q)=0 v(xb0.qb)={vdd} v(xb1.q)=0 v(xb1.qb)={vdd} v(xb2.q)=0 v(xb2.qb)={vdd}
.ic v(xb3.q)=0 v(xb3.qb)={vdd} v(xb4.q)=0 v(xb4.qb)={vdd} v(xb5.q)=0 v(xb5.qb)={vdd}
.ic v(xb6.q)=0 v(xb6.qb)={vdd} v(xb7.q)=0 v(xb7.qb)={vdd} v(xb8.q)=0 v(xb8.qb)={vdd}
.ic v(xb9.q)=0 v(xb9.qb)={vdd} v(xb10.q)=0 v(xb10.qb)={vdd} v(xb11.q)=0 v(xb11.qb)={vdd}
.ic v(xb12.q)=0 v(xb12.qb)={vdd} v(xb13.q)=0 v(xb13.qb)={vdd} v(xb14.q)=0 v(xb14.qb)={vdd}
.ic v(xb15.q)=0 v(xb15.qb)={vdd}

.save i(vc_a) i(vc_b) i(vl_a) i(vl_b) i(vkb) v(xa0.q) v(xa0.qb) v(xb0.q) v(xb0.qb) v(xb0.rn)
* no control block (a run in one would run the deck twice with its .meas):
* acct prints ngspice's rusage lines at the end
.option acct
.tran 50p {t_end}

* figures
.meas tran ic_a avg i(vc_a) from={t_avg0} to={t_end}
.meas tran il_a avg i(vl_a) from={t_avg0} to={t_end}
.meas tran ic_b avg i(vc_b) from={t_avg0} to={t_end}
.meas tran il_b avg i(vl_b) from={t_avg0} to={t_end}
.meas tran ikb avg i(vkb) from={t_avg0} to={t_end}
.meas tran i_kbias_ua param='-1e6*ikb'
.meas tran i_kbias_bit_na param='-1e9*ikb/256'
.meas tran i_leak_bit_q1_na param='-1e9*(ic_a+il_a)/16+i_kbias_bit_na'
.meas tran i_leak_bit_q0_na param='-1e9*(ic_b+il_b)/16+i_kbias_bit_na'
.meas tran i_leak_bit_na param='max(i_leak_bit_q1_na,i_leak_bit_q0_na)'
.meas tran i_lbl_bit_q1_na param='-1e9*il_a/16'
* the stored values at the end: each must still be held (a flipped cell is no idle state)
.meas tran vq_a find v(xa0.q) at={t_end}
.meas tran vq_b find v(xb0.q) at={t_end}
.end
