* leg_current: each keeper leg's and each code's current from the macro's bias branch
* kbias on a supply of its own, so that its source's current is the branch's
* (MNR's reference and the gates' leakage). VBP is loaded as in the macro by
* the 31 other lbl_periph on the line (the column's other end and the other 15
* columns' two), each in standby: LBL at VDD, precharge off, every leg on; and
* by the line's 29.2 fF of wire.
* The lbl_periph under test has every leg on (KEN_N1..3 low) and its keepers on
* (LBLN held at 0), LBL held by a bench source at 0.76 VDD: UGDN's operating
* point, about the local inverter's trip (LBL at the UGDN crossing, ff,
* 1.32 V: 1.03 V at 125 C and 1.00 V at 90 C in the keeper sweep).
* A leg's current is its keeper MK's drain current; a code's is the sum of
* its legs (code 0: A; 1: A, B; 2: A to C; 3: A to D). MK is read by its
* schematic name (@n.xp.xmka.nsg13_lv_pmos): an extracted lbl_periph renames
* it, and the run then fails. A mismatch sample
* draws every device of the bias branch and of each lbl_periph. {band} sets no
* leg here (every leg is on); it is printed as leg_band to name the corner's code.
vdd vdd 0 {vdd}
vkb vkb 0 {vdd}
vkon kon 0 0
vband pband 0 {band}
rband pband 0 1k

xkb vbp vkb 0 kbias
xcw_vbp vbp vdd cparasitic c=29.2f

vl lbl 0 {0.76*vdd}
vln lbln 0 0
xp lbl vdd kon kon kon vbp lbln vdd vdd 0 lbl_periph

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
xq29 vdd vdd kon kon kon vbp lq29 vdd vdd 0 lbl_periph
xq30 vdd vdd kon kon kon vbp lq30 vdd vdd 0 lbl_periph
xq31 vdd vdd kon kon kon vbp lq31 vdd vdd 0 lbl_periph

.control
op
let ia = @n.xp.xmka.nsg13_lv_pmos[ids] * 1e9
let ib = @n.xp.xmkb.nsg13_lv_pmos[ids] * 1e9
let ic = @n.xp.xmkc.nsg13_lv_pmos[ids] * 1e9
let id = @n.xp.xmkd.nsg13_lv_pmos[ids] * 1e9
let c0 = ia
let c1 = ia + ib
let c2 = ia + ib + ic
let c3 = ia + ib + ic + id
let il = i(vl) * 1e9
let ikb = -i(vkb) * 1e6
let vb = v(vbp)
let b = v(pband)
echo "leg_band = $&b"
echo "i_leg_a = $&ia"
echo "i_leg_b = $&ib"
echo "i_leg_c = $&ic"
echo "i_leg_d = $&id"
echo "i_code0 = $&c0"
echo "i_code1 = $&c1"
echo "i_code2 = $&c2"
echo "i_code3 = $&c3"
echo "i_lbl_na = $&il"
echo "i_kbias_ua = $&ikb"
echo "vbp_v = $&vb"
rusage time totiter
.endc
.end
