# lbl_periph, drawn as the lower periphery (LBL at the top edge, facing the
# array). Four keeper legs side by side, alike: from VDD at the bottom, the
# limiter, the enable gate, the keeper gate, LBL at the top. Each leg is one
# painted PMOS strip: the generator draws no shared-diffusion series chains.
# The limiters' gates are one poly line, VBP, contacted right of leg D.
load lbl_periph
source layout/draw.tcl
# Via1 and Via2 with a Metal2 landing that has endcaps along x
proc m2pad {x y} { r metal2 [expr {$x-0.15}] [expr {$y-0.1}] [expr {$x+0.15}] [expr {$y+0.1}] }
proc via12 {x y {pad 1}} { r via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]; if {$pad} { m2pad $x $y } }
proc via23 {x y {pad 1}} { r via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]; if {$pad} { m2pad $x $y } }
proc via34 {x y} { r via3 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }
# the band above the legs (precharge, inverter, pull-down), y from its foot t
proc rt {layer x1 y1 x2 y2} { r $layer $x1 [expr {$::t+$y1}] $x2 [expr {$::t+$y2}] }

# limiters MLA..MLD, W and L (um), as in cells/lbl_periph.sch; the legs keep
# room for W up to 0.5 and L up to 2.5 (the size envelope)
set mlw {0.15 0.15 0.25 0.5}
set mll {2.5 2.5 1.4 0.6}
set W 4.0
set legs {0.675 1.555 2.435 3.315}
set yb 0.60
# limiter drain edge; the strip narrows to ME's 0.15 um at ys
set yd 3.47
set ys [expr {$yd + 0.23}]
set e0 3.90
set k0 [expr {$e0 + 0.395}]
set t [expr {$k0 + 2.37}]
set H [expr {$t + 7.69}]
set yl [expr {$t - 0.15}]
# Metal3 row lines: VBP between VDD lines, which also cover the limiters'
# gates; the enable lines (VSS for leg A, KEN_N1..3) and PRE_N over the
# keeper gates, clear of VBP's poly
set yvdd {0.15 1.02 1.43 1.84 2.25 2.66 3.07 3.48}
set yvbp 0.61
set lines {5.48 5.07 4.66 4.25}
set ypre 5.89

# rails and ties: VDD at the foot, n-tie row under the top PMOS, VSS and
# substrate ties at the top; Metal1 up the left edge joins the two VDD rails
r metal1 0 0 $W 0.30
r nwell -0.12 0 $W [expr {$t+3.31}]
r metal1 0.12 0 0.32 [expr {$t+3.05}]
rt nsd 0.12 2.77 3.76 3.07
rt metal1 0 2.79 $W 3.05
foreach x {0.5 1.5 2.5 3.5} { rt nsc [expr {$x-0.08}] 2.84 [expr {$x+0.08}] 3.00 }
r psd 0 [expr {$H-0.32}] $W $H
r metal1 0 [expr {$H-0.25}] $W $H
foreach x {0.5 1.5 2.5 3.5} { r psc [expr {$x-0.08}] [expr {$H-0.25}] [expr {$x+0.08}] [expr {$H-0.09}] }

# legs
foreach cx $legs w $mlw l $mll {
  set hw [expr {max($w, 0.15)/2}]
  r pdiff [expr {$cx-$hw}] $yb [expr {$cx+$hw}] $ys
  r pdiff [expr {$cx-0.075}] $ys [expr {$cx+0.075}] $t
  foreach y0 [list $yb [expr {$t-0.30}]] {
    r pdiff [expr {$cx-0.15}] $y0 [expr {$cx+0.15}] [expr {$y0+0.30}]
    r pdc [expr {$cx-0.08}] [expr {$y0+0.07}] [expr {$cx+0.08}] [expr {$y0+0.23}]
  }
  r metal1 [expr {$cx-0.13}] 0.30 [expr {$cx+0.13}] [expr {$yb+0.25}]
  # limiter gate
  r poly [expr {$cx-$hw-0.18}] [expr {$yd-$l}] [expr {$cx+$hw+0.18}] $yd
  # enable gate and its contact, to a Metal2 stub
  r poly [expr {$cx-0.255}] $e0 [expr {$cx+0.445}] [expr {$e0+0.13}]
  r poly [expr {$cx+0.145}] [expr {$e0-0.085}] [expr {$cx+0.445}] [expr {$e0+0.215}]
  r pc [expr {$cx+0.215}] [expr {$e0-0.015}] [expr {$cx+0.375}] [expr {$e0+0.145}]
  r metal1 [expr {$cx+0.15}] [expr {$e0-0.20}] [expr {$cx+0.425}] [expr {$e0+0.215}]
  via12 [expr {$cx+0.295}] [expr {$e0+0.065}] 0
}
# VBP poly line: limiter gates joined over the length they share, then right
# of leg D down to the contact under the VBP row line
for {set i 0} {$i < 3} {incr i} {
  set xa [expr {[lindex $legs $i] + max([lindex $mlw $i], 0.15)/2 + 0.18}]
  set xb [expr {[lindex $legs $i+1] - max([lindex $mlw $i+1], 0.15)/2 - 0.18}]
  set lm [expr {min([lindex $mll $i], [lindex $mll $i+1])}]
  if {$xb > $xa} { r poly $xa [expr {$yd-$lm}] $xb $yd }
}
set xd [expr {[lindex $legs 3] + max([lindex $mlw 3], 0.15)/2 + 0.18}]
r poly [expr {min($xd, 3.635)}] [expr {$yd-[lindex $mll 3]}] 3.935 $yd
r poly 3.635 0.71 3.935 $yd
r pc 3.705 0.78 3.865 0.94
r metal1 3.655 0.68 3.935 1.04
via12 3.785 0.86
r metal2 3.635 0.51 3.935 1.01
via23 3.785 $yvbp 0
# keeper gates (LBLN), one stripe over the four legs, contact right of leg D
r poly [expr {[lindex $legs 0]-0.255}] $k0 3.96 [expr {$k0+2.0}]
r pc 3.73 [expr {$k0+0.92}] 3.89 [expr {$k0+1.08}]
r metal1 3.665 [expr {$k0+0.82}] 3.94 [expr {$k0+1.18}]
via12 3.81 [expr {$k0+1.0}] 0
# LBL bus over the legs' top contacts
r metal1 [expr {[lindex $legs 0]-0.13}] [expr {$yl-0.11}] [expr {[lindex $legs 3]+0.13}] [expr {$yl+0.11}]

# row lines on Metal3; enable stubs: VSS (leg A), KEN_N1..3 (legs B..D)
foreach y [concat $yvdd $yvbp $lines $ypre] { r metal3 0 [expr {$y-0.1}] $W [expr {$y+0.1}] }
foreach cx $legs y $lines {
  r metal2 [expr {$cx+0.195}] [expr {$e0-0.25}] [expr {$cx+0.395}] [expr {$y+0.15}]
  via23 [expr {$cx+0.295}] $y 0
}
# VDD lines: a stack on the foot rail, Metal2 up through the others, and a
# Metal4 plate over VBP where the column runs GBL across it on Metal5
via12 2.27 0.15
r metal2 2.17 0.05 2.37 3.63
foreach y $yvdd { via23 2.27 $y 0 }
via34 0.6 [lindex $yvdd 1]
r metal4 0.25 0.30 1.195 1.25
# VSS line up to the top rail
via23 0.22 [lindex $lines 0] 0
r metal2 0.12 [expr {[lindex $lines 0]-0.15}] 0.32 $H
via12 0.22 [expr {$H-0.145}] 0

# top: MPRE, MPI in the well; MNI; MNPD and MNF on the footed pull-down
dev MPRE sg13_lv_pmos 1.2 [expr {$t+0.69}] 0 w 0.3 l 0.13 nf 1 topc 0 botc 0
dev MPI sg13_lv_pmos 2.6 [expr {$t+1.44}] 0 w 2 l 0.13 nf 1 topc 0 botc 0
dev MNI sg13_lv_nmos 2.6 [expr {$t+3.99}] 0 w 0.15 l 1.0 nf 1 topc 0 botc 0
dev MNPD sg13_lv_nmos 0.9 [expr {$t+5.69}] 0 w 2 l 0.13 nf 1 topc 0 botc 0
dev MNF sg13_lv_nmos 1.41 [expr {$t+5.69}] 0 w 2 l 0.13 nf 1 topc 0 botc 0
# MPRE: VDD left, LBL right, PRE_N pad above
rt metal1 0.12 0.61 1.075 0.77
r metal1 1.325 [expr {$yl-0.11}] 1.585 [expr {$t+0.77}]
rt poly 1.05 0.91 1.35 1.21
rt pc 1.12 0.98 1.28 1.14
rt metal1 1.055 0.955 1.345 1.28
via12 1.2 [expr {$t+1.06}]
# MPI: VDD left, LBLN right, LBL pad below
rt metal1 2.215 0.51 2.475 3.05
rt metal1 2.725 0.51 2.985 2.37
rt poly 2.45 0.07 2.75 0.37
rt pc 2.52 0.14 2.68 0.30
r metal1 2.47 $yl 2.73 [expr {$t+0.33}]
# MNI: VSS left (to MNF's source), LBLN right, LBL pad above
rt metal1 1.75 3.91 2.01 5.09
rt poly 2.45 4.14 2.75 4.44
rt pc 2.52 4.21 2.68 4.37
rt metal1 2.455 4.17 2.745 4.595
via12 2.6 [expr {$t+4.49}]
rt metal2 2.45 4.39 3.40 4.59
via23 3.25 [expr {$t+4.49}]
rt metal1 3.175 3.77 3.465 4.095
via12 3.32 [expr {$t+3.99}]
# MNF: VSS right to the rail, PRE_N pad below; MNPD: GBL left, LBLN pad above
r metal1 1.535 [expr {$t+4.76}] 1.795 $H
rt poly 1.26 4.29 1.56 4.59
rt pc 1.33 4.36 1.49 4.52
rt metal1 1.265 4.23 1.555 4.55
via12 1.41 [expr {$t+4.44}]
rt poly 0.75 6.81 1.05 7.11
rt pc 0.82 6.88 0.98 7.04
rt metal1 0.755 6.85 1.2 7.07
via12 0.9 [expr {$t+6.96}]
# LBLN on Metal2: keeper contact, MPI drain, MNI drain, MNPD gate
r metal2 3.71 [expr {$k0+0.85}] 3.91 [expr {$t+7.06}]
rt metal2 2.755 1.34 3.91 1.54
via12 2.855 [expr {$t+1.44}]
rt metal2 3.22 3.89 3.91 4.09
rt metal2 0.75 6.86 3.91 7.06
# PRE_N on Metal2: the row line, MPRE gate, MNF gate
via23 1.42 $ypre 0
r metal2 1.32 [expr {$ypre-0.15}] 1.52 [expr {$t+1.16}]
rt metal2 1.10 0.96 1.52 1.16
rt metal2 1.10 0.96 1.30 4.54
rt metal2 1.10 4.34 1.56 4.54
# LBL to its Metal3 track; GBL to a Metal4 stub at the array edge (the column
# runs GBL on to gbl_out past the lower periphery only)
via12 3.25 $yl
r metal2 3.15 [expr {$yl-0.1}] 3.35 [expr {$yl+0.62}]
via23 3.25 [expr {$yl+0.4}] 0
r metal3 3.15 [expr {$yl+0.1}] 3.35 $H
via12 0.645 [expr {$t+5.69}] 0
rt metal2 0.545 5.33 0.745 6.05
via23 0.645 [expr {$t+5.69}] 0
rt metal3 0.545 5.33 0.745 6.05
via34 0.645 [expr {$t+5.69}]
r metal4 0.545 [expr {$t+5.33}] 0.745 $H

lab LBL metal3 3.15 [expr {$H-0.6}] 3.35 [expr {$H-0.1}]
lab PRE_N metal3 3.6 [expr {$ypre-0.08}] 3.8 [expr {$ypre+0.08}]
foreach n {KEN_N1 KEN_N2 KEN_N3} y [lrange $lines 1 3] {
  lab $n metal3 3.6 [expr {$y-0.08}] 3.8 [expr {$y+0.08}]
}
lab VBP metal3 3.6 [expr {$yvbp-0.08}] 3.8 [expr {$yvbp+0.08}]
lab LBLN metal2 3.71 [expr {$t+2.09}] 3.91 [expr {$t+2.29}]
lab GBL metal4 0.545 [expr {$t+6.09}] 0.745 [expr {$t+6.29}]
lab VDD metal1 2.0 0.05 2.2 0.25
lab VSS metal1 2.6 [expr {$H-0.2}] 2.8 [expr {$H-0.05}]
puts "SIZE $W x $H"
finish lbl_periph
