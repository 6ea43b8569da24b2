# bitcell8t: 8T cell, 4.0 x 2.90 um. VSS rail at the bottom edge, VDD rail and
# the PMOS well at the top edge: rows alternate in flip to share rails.
# Metal1 rails and local wires, Metal2 row lines (WWL, RWL), Metal3 bitlines.
# The column draws the LBL line over the LBL pad (the two LBLs stay apart).
load bitcell8t
source layout/draw.tcl
set W 4.0; set H 2.90; set y1 0.97; set yP 2.19; set yd 1.495
set n {w 0.20 l 0.13 nf 1 topc 0 botc 0}
# write devices share diffusion: WBL | MPG1 | Q | MPD1 | VSS | MPD2 | QB | MPG2 | WBLB
dev MPG1 sg13_lv_nmos 0.585 $y1 0 {*}$n
dev MPD1 sg13_lv_nmos 1.155 $y1 0 {*}$n
dev MPD2 sg13_lv_nmos 1.725 $y1 0 {*}$n
dev MPG2 sg13_lv_nmos 2.295 $y1 0 {*}$n
dev MPU1 sg13_lv_pmos 1.07 $yP 0 w 0.15 l 0.30 nf 1 topc 0 botc 0
dev MPU2 sg13_lv_pmos 1.81 $yP 0 w 0.15 l 0.30 nf 1 topc 0 botc 0
# read stack, drawn upright: VSS | MRD | RN | MRA | LBL
dev MRD sg13_lv_nmos 3.25 $yd 90 w 0.50 l 0.13 nf 1 topc 0 botc 0
dev MRA sg13_lv_nmos 3.25 [expr {$yd + 0.51}] 90 w 0.50 l 0.13 nf 1 topc 0 botc 0

# rails, substrate and well ties
r metal1 0 0 $W 0.25
# taps run to the side edges, so that neighbours' implants merge; the
# contacts keep 0.18 um from the flipped neighbour's, or are shared on the edge
r psd 0 0 $W 0.32
foreach x {0.5 1.5 2.5 3.5} { r psc [expr {$x-0.08}] 0.09 [expr {$x+0.08}] 0.25 }
r metal1 0 2.65 $W [expr {$H+0.13}]
r nwell 0.24 1.73 2.64 [expr {$H+0.39}]
# the tap keeps 0.33 um from the PMOS gates (pSD.i)
r nsd 0.48 2.60 2.40 [expr {$H+0.15}]
foreach x {0.8 1.44 2.1} { r nsc [expr {$x-0.08}] [expr {$H-0.08}] [expr {$x+0.08}] [expr {$H+0.08}] }
r metal1 1.36 0.25 1.52 1.05
r metal1 1.36 $yP 1.52 2.65
r metal1 3.17 0.25 3.33 [expr {$yd-0.2}]

# WWL: both access gates on the Metal2 row line
r metal2 0 0.50 $W 0.70
foreach x {0.585 2.295} {
  r poly [expr {$x-0.15}] [expr {$y1-0.52}] [expr {$x+0.15}] [expr {$y1-0.22}]
  r pc [expr {$x-0.08}] [expr {$y1-0.45}] [expr {$x+0.08}] [expr {$y1-0.29}]
  r metal1 [expr {$x-0.215}] [expr {$y1-0.475}] [expr {$x+0.215}] [expr {$y1-0.265}]
  r via1 [expr {$x-0.1}] 0.50 [expr {$x+0.1}] 0.70
}
# bitlines: contact, Metal1, Via1, Metal2 pad, Via2, Metal3 line
foreach {x pl pr} {0.30 0.02 0.74 2.58 2.22 2.94} {
  r metal1 [expr {$x-0.15}] 0.89 [expr {$x+0.15}] 1.20
  r via1 [expr {$x-0.1}] 0.92 [expr {$x+0.1}] 1.12
  r metal2 $pl 0.92 $pr 1.12
  r via2 [expr {$x-0.1}] 0.92 [expr {$x+0.1}] 1.12
  r metal3 [expr {$x-0.1}] 0 [expr {$x+0.1}] $H
}
# Q and QB drains, gate columns and the cross-coupling contacts
r metal1 0.735 0.89 0.945 [expr {$yP+0.08}]
r metal1 1.94 0.89 2.14 [expr {$yP+0.08}]
r poly 1.09 1.25 1.22 1.94
r poly 1.66 1.25 1.79 1.94
r poly 1.12 1.19 1.42 1.49
r pc 1.19 1.26 1.35 1.42
r metal1 1.14 1.26 2.14 1.42
r poly 1.48 1.67 1.78 1.97
r pc 1.55 1.74 1.71 1.90
r metal1 0.735 1.74 1.76 1.90
# MRD gate: poly from the Q gate column, clear of the access gate's end
r poly 1.79 [expr {$yd-0.065}] 3.0 [expr {$yd+0.065}]
# RWL: MRA gate contact to the Metal2 row line
set yr [expr {$yd + 0.51}]
r poly 3.57 [expr {$yr-0.15}] 3.87 [expr {$yr+0.15}]
r poly 3.4 [expr {$yr-0.065}] 3.6 [expr {$yr+0.065}]
r pc 3.64 [expr {$yr-0.08}] 3.80 [expr {$yr+0.08}]
r metal1 3.61 1.28 3.87 [expr {$yr+0.18}]
r via1 3.62 1.33 3.82 1.53
r metal2 0 1.33 $W 1.53
# LBL pad
set yl [expr {$yd + 0.765}]
r metal1 3.07 [expr {$yl-0.105}] 3.43 [expr {$yl+0.105}]
r via1 3.15 [expr {$yl-0.1}] 3.35 [expr {$yl+0.1}]
r metal2 2.97 [expr {$yl-0.1}] 3.69 [expr {$yl+0.1}]
r via2 3.15 [expr {$yl-0.1}] 3.35 [expr {$yl+0.1}]
r metal3 3.15 [expr {$yl-0.5}] 3.35 [expr {$yl+0.3}]

lab WBL metal3 0.2 1.3 0.4 1.5
lab WBLB metal3 2.48 1.3 2.68 1.5
lab LBL metal3 3.15 [expr {$yl-0.09}] 3.35 [expr {$yl+0.09}]
lab WWL metal2 3.3 0.52 3.5 0.68
lab RWL metal2 0.2 1.35 0.4 1.51
lab VSS metal1 2.0 0.03 2.2 0.2
lab VDD metal1 2.9 2.70 3.1 2.85
finish bitcell8t
