* keeper_sweep_share: each keeper code's current against one read stack's
* DC operating point (GBL held at VDD: the pull-downs are off). Four lbl_periph, one per code (KEN_N1..3 low for the
* legs that the code enables), each with LBL held at VDD/2 and LBLN held at 0:
* the keeper fully on, as it is while a read pulls LBL down through VDD/2 and
* before the local inverter flips. The current that the LBL source takes is
* the keeper's (the precharge PMOS is off). Their limiters mirror the macro's
* bias branch kbias on VBP (DR-24), loaded as in the macro: the four and 28
* more lbl_periph in standby (LBL at VDD, precharge off) make the macro's 32,
* and the line's 29.2 fF of wire. One bitcell8t holding 1 (nodeset; a DC point
* has no write), RWL high, LBL at VDD/2: the read stack's current.
* The held nodes are the instrument of this DC measurement, not a circuit's
* drive. Prints keep_i0_ua .. keep_i3_ua, read_i_ua, keep_share0_pct ..
* keep_share3_pct (keeper current over read current) and kbias_vbp_v. {band}
* sets no leg here (every code is present); it is printed as share_band so
* that the run names the corner's code.
vdd vdd 0 {vdd}
vkon  kon  0 0

xkb vbp vdd 0 kbias
xcw_vbp vbp vdd cparasitic c=29.2f

* code 0: legs B, C, D off
vl0 l0 0 {vdd/2}
xp0 l0 vdd vdd vdd vdd vbp kon vdd vdd 0 lbl_periph
* code 1: leg B on
vl1 l1 0 {vdd/2}
xp1 l1 vdd kon vdd vdd vbp kon vdd vdd 0 lbl_periph
* code 2: legs B and C on
vl2 l2 0 {vdd/2}
xp2 l2 vdd kon kon vdd vbp kon vdd vdd 0 lbl_periph
* code 3: every leg on
vl3 l3 0 {vdd/2}
xp3 l3 vdd kon kon kon vbp kon vdd vdd 0 lbl_periph

* the rest of the macro's peripheries on VBP, in standby
xq1 vdd vdd kon kon kon vbp lq1 vdd vdd 0 lbl_periph
xq2 vdd vdd kon kon kon vbp lq2 vdd vdd 0 lbl_periph
xq3 vdd vdd kon kon kon vbp lq3 vdd vdd 0 lbl_periph
xq4 vdd vdd kon kon kon vbp lq4 vdd vdd 0 lbl_periph
xq5 vdd vdd kon kon kon vbp lq5 vdd vdd 0 lbl_periph
xq6 vdd vdd kon kon kon vbp lq6 vdd vdd 0 lbl_periph
xq7 vdd vdd kon kon kon vbp lq7 vdd vdd 0 lbl_periph
xq8 vdd vdd kon kon kon vbp lq8 vdd vdd 0 lbl_periph
xq9 vdd vdd kon kon kon vbp lq9 vdd vdd 0 lbl_periph
xq10 vdd vdd kon kon kon vbp lq10 vdd vdd 0 lbl_periph
xq11 vdd vdd kon kon kon vbp lq11 vdd vdd 0 lbl_periph
xq12 vdd vdd kon kon kon vbp lq12 vdd vdd 0 lbl_periph
xq13 vdd vdd kon kon kon vbp lq13 vdd vdd 0 lbl_periph
xq14 vdd vdd kon kon kon vbp lq14 vdd vdd 0 lbl_periph
xq15 vdd vdd kon kon kon vbp lq15 vdd vdd 0 lbl_periph
xq16 vdd vdd kon kon kon vbp lq16 vdd vdd 0 lbl_periph
xq17 vdd vdd kon kon kon vbp lq17 vdd vdd 0 lbl_periph
xq18 vdd vdd kon kon kon vbp lq18 vdd vdd 0 lbl_periph
xq19 vdd vdd kon kon kon vbp lq19 vdd vdd 0 lbl_periph
xq20 vdd vdd kon kon kon vbp lq20 vdd vdd 0 lbl_periph
xq21 vdd vdd kon kon kon vbp lq21 vdd vdd 0 lbl_periph
xq22 vdd vdd kon kon kon vbp lq22 vdd vdd 0 lbl_periph
xq23 vdd vdd kon kon kon vbp lq23 vdd vdd 0 lbl_periph
xq24 vdd vdd kon kon kon vbp lq24 vdd vdd 0 lbl_periph
xq25 vdd vdd kon kon kon vbp lq25 vdd vdd 0 lbl_periph
xq26 vdd vdd kon kon kon vbp lq26 vdd vdd 0 lbl_periph
xq27 vdd vdd kon kon kon vbp lq27 vdd vdd 0 lbl_periph
xq28 vdd vdd kon kon kon vbp lq28 vdd vdd 0 lbl_periph

* one read stack: the cell holds 1, WWL low, RWL high, its LBL at VDD/2
vlr lr 0 {vdd/2}
xb 0 0 0 vdd lr vdd 0 bitcell8t
.nodeset v(xb.q)={vdd} v(xb.qb)=0

vband pband 0 {band}
rband pband 0 1k

.control
op
let k0 = i(vl0) * 1e6
let k1 = i(vl1) * 1e6
let k2 = i(vl2) * 1e6
let k3 = i(vl3) * 1e6
let r = -i(vlr) * 1e6
let s0 = 100 * k0 / r
let s1 = 100 * k1 / r
let s2 = 100 * k2 / r
let s3 = 100 * k3 / r
let q = v(xb.q)
let b = v(pband)
let vb = v(vbp)
echo "share_band = $&b"
echo "share_cell_q_v = $&q"
echo "kbias_vbp_v = $&vb"
echo "keep_i0_ua = $&k0"
echo "keep_i1_ua = $&k1"
echo "keep_i2_ua = $&k2"
echo "keep_i3_ua = $&k3"
echo "read_i_ua = $&r"
echo "keep_share0_pct = $&s0"
echo "keep_share1_pct = $&s1"
echo "keep_share2_pct = $&s2"
echo "keep_share3_pct = $&s3"
rusage time totiter traniter tranpoints
.endc
.end
