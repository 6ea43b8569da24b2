# gbl_out: GBL precharge, keeper and high-skew inverter, the transmission-gate
# latch and the DOUT driver, 4.0 um wide. Three tiers of P/N pairs on shared
# gate poly, rails VSS (bottom), VDD, VSS, VDD (top, under the periphery's
# VDD rail and well). Gate pads sit in the P/N gap; Metal2 runs vertical,
# Metal3 horizontal (LAT_EN and PRE_N row lines edge to edge). VSS joins on
# Metal4 at the column's VSS strap track, VDD on Metal2 at the right.
load gbl_out
source layout/draw.tcl
# gate pad at (x, y) joined to the gate at gx; via, with its own cut size
proc gp {x y gx} {
  r poly [expr {min($x-0.15, $gx-0.065)}] [expr {$y-0.15}] [expr {max($x+0.15, $gx+0.065)}] [expr {$y+0.15}]
  r pc [expr {$x-0.08}] [expr {$y-0.08}] [expr {$x+0.08}] [expr {$y+0.08}]
  r metal1 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
}
proc v {layer x y} { r $layer [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }
proc m2 {x y1 y2} { r metal2 [expr {$x-0.1}] [expr {$y1-0.15}] [expr {$x+0.1}] [expr {$y2+0.15}] }
set W 4.0; set H 9.76
set x1 0.75; set x2 1.95; set x3 3.15
set R1 3.36; set R2 5.79

# rails and ties: VSS at 0 and R2 (pSD), VDD at R1 and H (nSD in the wells)
r metal1 0 0 $W 0.30
r psd 0 0 $W 0.32
r metal1 0 [expr {$R1-0.15}] $W [expr {$R1+0.15}]
r nsd 0.3 [expr {$R1-0.15}] 3.7 [expr {$R1+0.15}]
r metal1 0 [expr {$R2-0.15}] $W [expr {$R2+0.15}]
r psd 0 [expr {$R2-0.16}] $W [expr {$R2+0.16}]
r metal1 0 [expr {$H-0.30}] $W $H
r nsd 0.3 [expr {$H-0.32}] 3.7 [expr {$H-0.02}]
foreach x {0.5 1.5 2.5 3.5} {
  r psc [expr {$x-0.08}] 0.09 [expr {$x+0.08}] 0.25
  r nsc [expr {$x-0.08}] [expr {$R1-0.08}] [expr {$x+0.08}] [expr {$R1+0.08}]
  r psc [expr {$x-0.08}] [expr {$R2-0.08}] [expr {$x+0.08}] [expr {$R2+0.08}]
  r nsc [expr {$x-0.08}] [expr {$H-0.25}] [expr {$x+0.08}] [expr {$H-0.09}]
}
r nwell 0 1.56 $W 4.48
# the top well runs 0.3 um into the periphery's identical well
r nwell 0 7.02 $W [expr {$H+0.30}]

# tier 1: LAT_EN inverter, latch inverter (X to XB), DOUT driver
set n {l 0.13 nf 1 topc 0 botc 0}
dev MNL sg13_lv_nmos $x1 0.90 0 w 0.15 {*}$n
dev MPL sg13_lv_pmos $x1 2.05 0 w 0.3 {*}$n
dev MNX sg13_lv_nmos $x2 0.90 0 w 0.3 {*}$n
dev MPX sg13_lv_pmos $x2 2.20 0 w 0.6 {*}$n
dev MNO sg13_lv_nmos $x3 1.00 0 w 0.5 {*}$n
dev MPO sg13_lv_pmos $x3 2.37 0 w 1.0 {*}$n
foreach x [list $x1 $x2 $x3] yn {0.90 0.90 1.00} yp {2.05 2.20 2.37} {
  r poly [expr {$x-0.065}] $yn [expr {$x+0.065}] $yp
  r metal1 [expr {$x-0.385}] 0.15 [expr {$x-0.125}] [expr {$yn+0.08}]
  r metal1 [expr {$x-0.385}] [expr {$yp-0.08}] [expr {$x-0.125}] $R1
  r metal1 [expr {$x+0.125}] [expr {$yn-0.08}] [expr {$x+0.385}] [expr {$yp+0.08}]
  gp [expr {$x-0.23}] 1.55 $x
}
r metal1 2.2 1.40 2.9 1.70

# tier 2: the transmission gate and the clocked feedback, gates paired by net:
# MPT/MNF2 on LAT_ENB, MPF2/MNT on LAT_EN, MPF1/MNF1 on XB
dev MPT sg13_lv_pmos $x1 4.0 0 w 0.3 {*}$n
dev MNF2 sg13_lv_nmos $x1 4.95 0 w 0.15 {*}$n
dev MPF2 sg13_lv_pmos $x2 4.0 0 w 0.15 {*}$n
dev MNT sg13_lv_nmos $x2 4.95 0 w 0.3 {*}$n
dev MPF1 sg13_lv_pmos $x3 4.0 0 w 0.15 {*}$n
dev MNF1 sg13_lv_nmos $x3 4.95 0 w 0.15 {*}$n
foreach x [list $x1 $x2 $x3] px {1.0 2.18 2.92} {
  r poly [expr {$x-0.065}] 4.0 [expr {$x+0.065}] 4.95
  gp $px 4.45 $x
}
# X: MPT/MPF2 and MNF2/MNT, joined in the gap
r metal1 0.875 3.92 1.825 4.08
r metal1 0.875 4.87 1.825 5.03
r metal1 1.565 3.92 1.825 5.03
# F1, F2 (over the N row), MPF1 and MNF1 sources
r metal1 2.075 3.92 3.025 4.08
r metal1 0.365 4.87 0.625 5.44
r metal1 2.765 4.87 3.025 5.44
r metal1 0.365 5.28 3.025 5.44
r metal1 3.275 $R1 3.535 4.08
r metal1 3.275 4.87 3.535 $R2
# GBLN pads on MPT and MNT
r metal1 0.345 3.85 0.645 4.15
r metal1 2.055 4.85 2.50 5.07

# tier 3: GBL inverter MNG/MPG, precharge MPRE, keeper MKG (upright)
dev MNG sg13_lv_nmos $x1 6.55 0 w 0.3 {*}$n
dev MPG sg13_lv_pmos $x1 7.85 0 w 1.0 {*}$n
dev MPRE sg13_lv_pmos $x2 7.60 0 w 0.5 {*}$n
dev MKG sg13_lv_pmos 3.25 8.28 90 w 0.15 l 1 nf 1 topc 0 botc 0
r poly [expr {$x1-0.065}] 6.55 [expr {$x1+0.065}] 7.85
gp 0.98 6.96 $x1
r poly [expr {$x2-0.065}] 6.81 [expr {$x2+0.065}] 7.35
gp 2.18 6.96 $x2
r poly 2.65 7.95 3.05 8.25
r pc 2.72 8.02 2.88 8.18
r metal1 2.65 7.95 2.95 8.25
r metal1 0.365 6.47 0.625 8.28
r metal1 0.875 $R2 1.135 6.63
r metal1 0.875 7.42 1.135 [expr {$H-0.15}]
# GBL: MNG/MPG gate to MPRE drain; MPRE and MKG sources to VDD
r metal1 0.83 6.81 1.825 7.11
r metal1 1.565 6.81 1.825 7.78
r metal1 2.075 7.42 2.335 [expr {$H-0.15}]
r metal1 3.17 7.41 3.90 7.71
r metal1 3.10 8.85 3.40 9.15

# Metal2 (vertical) and Metal3 (horizontal) wiring
# LAT_EN row line, down to MNL/MPL and up to MPF2/MNT
r metal3 0 2.9 $W 3.1
foreach x {0.52 2.18} y {1.55 4.45} {
  v via1 $x $y; v via2 $x 3.0; m2 $x [expr {min($y, 3.0)}] [expr {max($y, 3.0)}]
}
# LAT_ENB: MNL/MPL drain to MPT/MNF2; X: MPF2/MNT to MNX/MPX; XB: to MPF1/MNF1
foreach x {1.0 1.72 2.92} { v via1 $x 1.55; v via1 $x 4.45; m2 $x 1.55 4.45 }
# DOUT down to the bottom edge
v via1 3.405 1.55
r metal2 3.305 0 3.505 1.70
# GBLN: MNG/MPG drain to MPT, MNT and the keeper gate
m2 0.495 4.0 8.1
v via1 0.495 4.0; v via1 0.495 8.1; v via2 0.495 8.1; v via2 0.495 4.96
v via1 2.205 4.96; v via2 2.205 4.96
r metal2 2.105 4.81 2.305 5.53
r metal3 0.345 4.86 2.355 5.06
v via1 2.80 8.1; v via2 2.80 8.1
r metal2 2.60 7.90 3.00 8.30
r metal3 0.345 8.0 2.95 8.2
# PRE_N row line to MPRE's gate
r metal3 0 6.86 $W 7.06
v via1 2.18 6.96; v via2 2.18 6.96
r metal2 2.08 6.60 2.28 7.32
# GBL: Metal4 from the top edge, down to MPRE's drain and MKG
r metal4 0.545 8.85 0.745 $H
v via3 0.645 9.0; v via2 0.645 9.0
r metal3 0.445 8.8 0.845 9.2
r metal2 0.495 8.9 3.395 9.1
v via1 1.695 7.6; m2 1.695 7.6 9.0
v via1 3.25 9.0
# VSS on Metal4 (the column's VSS track), VDD on Metal2
foreach y [list 0.15 $R2] {
  v via1 1.545 $y; v via2 1.545 $y; v via3 1.545 $y
  r metal2 1.295 [expr {$y-0.15}] 1.795 [expr {$y+0.15}]
  r metal3 1.295 [expr {$y-0.15}] 1.795 [expr {$y+0.15}]
}
r metal4 1.445 0 1.645 [expr {$R2+0.15}]
m2 3.75 $R1 [expr {$H-0.15}]
foreach y [list $R1 7.56 [expr {$H-0.15}]] { v via1 3.75 $y }

lab GBL metal4 0.545 9.3 0.745 9.5
lab PRE_N metal3 3.6 6.88 3.8 7.04
lab LAT_EN metal3 3.6 2.92 3.8 3.08
lab DOUT metal2 3.305 0.05 3.505 0.25
lab VDD metal1 2.6 9.52 2.8 9.70
lab VSS metal1 2.0 0.05 2.2 0.25
finish gbl_out
