# lbl_periph, drawn as the lower periphery (LBL at the top edge, facing the
# array). Four keeper legs side by side, alike: from VDD at the bottom, the
# limiter segments, the enable gate, the keeper gate, LBL at the top.
# Each leg is one painted PMOS strip: the generator draws no shared-diffusion
# series chains, so the limiter, enable and keeper gates are painted over it.
# Leg D is the short one: its 3 segments sit where the others' last 3 do.
load lbl_periph
source layout/draw.tcl
# Via1 and Via2 with a Metal2 landing that has endcaps along x
proc m2pad {x y} { r metal2 [expr {$x-0.15}] [expr {$y-0.1}] [expr {$x+0.15}] [expr {$y+0.1}] }
proc via12 {x y {pad 1}} { r via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]; if {$pad} { m2pad $x $y } }
proc via23 {x y {pad 1}} { r via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]; if {$pad} { m2pad $x $y } }
proc via34 {x y} { r via3 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }
set W 4.0; set H 76.6
set legs {0.875 1.755 2.635 3.515}
set g0 0.97; set seg 2.83; set Ls 2.65
set e0 [expr {$g0 + 22*$seg + $Ls + 0.265}]
set k0 [expr {$e0 + 0.395}]
set ytop [expr {$k0 + 2.37}]

# rails, n-well and its ties (a strip beside leg A, a row under the top PMOS)
r metal1 0 0 $W 0.30
r nwell -0.12 0 $W 72.22
r nsd 0.12 0.24 0.42 71.98
r metal1 0.12 0 0.42 71.96
for {set y 1.0} {$y < 71.5} {set y [expr {$y + 2.0}]} { r nsc 0.19 $y 0.35 [expr {$y+0.16}] }
r nsd 0.12 71.68 3.76 71.98
r metal1 0 71.70 $W 71.96
foreach x {1.0 2.0 3.0} { r nsc [expr {$x-0.08}] 71.75 [expr {$x+0.08}] 71.91 }
r psd 0 [expr {$H-0.32}] $W $H
r metal1 0 76.35 $W $H
foreach x {0.5 1.5 2.5 3.5} { r psc [expr {$x-0.08}] [expr {$H-0.25}] [expr {$x+0.08}] [expr {$H-0.09}] }

# legs
foreach cx $legs n {A B C D} {
  set yb [expr {$n eq "D" ? $g0 + 20*$seg - 0.37 : 0.60}]
  r pdiff [expr {$cx-0.075}] $yb [expr {$cx+0.075}] $ytop
  foreach y0 [list $yb [expr {$ytop-0.30}]] {
    r pdiff [expr {$cx-0.15}] $y0 [expr {$cx+0.15}] [expr {$y0+0.30}]
    r pdc [expr {$cx-0.08}] [expr {$y0+0.07}] [expr {$cx+0.08}] [expr {$y0+0.23}]
  }
  r metal1 [expr {$cx-0.13}] 0.30 [expr {$cx+0.13}] [expr {$yb+0.25}]
  # enable gate and its contact, to a Metal2 stub
  r poly [expr {$cx-0.255}] $e0 [expr {$cx+0.445}] [expr {$e0+0.13}]
  r poly [expr {$cx+0.145}] [expr {$e0-0.085}] [expr {$cx+0.445}] [expr {$e0+0.215}]
  r pc [expr {$cx+0.215}] [expr {$e0-0.015}] [expr {$cx+0.375}] [expr {$e0+0.145}]
  r metal1 [expr {$cx+0.15}] [expr {$e0-0.20}] [expr {$cx+0.425}] [expr {$e0+0.215}]
  via12 [expr {$cx+0.295}] [expr {$e0+0.065}] 0
}
# limiter gates (VSS): stripes on a poly spine that meets leg A's enable gate
for {set k 0} {$k < 23} {incr k} {
  set y [expr {$g0 + $k*$seg}]
  set xr [expr {[lindex $legs [expr {$k < 20 ? 2 : 3}]] + 0.255}]
  r poly 0.49 $y $xr [expr {$y+$Ls}]
}
r poly 0.49 $g0 0.62 [expr {$e0+0.13}]
# keeper gates (LBLN), one stripe over the four legs, contact right of leg D
r poly 0.62 $k0 3.96 [expr {$k0+2.0}]
r pc 3.73 [expr {$k0+0.92}] 3.89 [expr {$k0+1.08}]
r metal1 3.665 [expr {$k0+0.82}] 3.94 [expr {$k0+1.18}]
via12 3.81 [expr {$k0+1.0}] 0
# LBL bus over the legs' top contacts
set yl [expr {$ytop-0.15}]
r metal1 0.745 [expr {$yl-0.11}] 3.645 [expr {$yl+0.11}]

# enable lines: VSS (leg A), KEN_N1..3 (legs B..D), PRE_N below them, on Metal3
set lines {65.40 64.99 64.58 64.17}
foreach cx $legs y $lines {
  r metal2 [expr {$cx+0.195}] [expr {$y-0.15}] [expr {$cx+0.395}] [expr {$e0+0.215}]
  via23 [expr {$cx+0.295}] $y 0
}
foreach y [concat $lines 63.76] { r metal3 0 [expr {$y-0.1}] $W [expr {$y+0.1}] }
# VSS line up to the top rail
via23 0.22 65.40 0
r metal2 0.12 65.25 0.32 $H
via12 0.22 76.455 0

# top: MPRE, MPI in the well; MNI; MNPD and MNF on the footed pull-down
dev MPRE sg13_lv_pmos 1.2 69.6 0 w 0.3 l 0.13 nf 1 topc 0 botc 0
dev MPI sg13_lv_pmos 2.6 70.35 0 w 2 l 0.13 nf 1 topc 0 botc 0
dev MNI sg13_lv_nmos 2.6 72.9 0 w 0.15 l 1.0 nf 1 topc 0 botc 0
dev MNPD sg13_lv_nmos 0.9 74.6 0 w 2 l 0.13 nf 1 topc 0 botc 0
dev MNF sg13_lv_nmos 1.41 74.6 0 w 2 l 0.13 nf 1 topc 0 botc 0
# MPRE: VDD left, LBL right, PRE_N pad above
r metal1 0.12 69.52 1.075 69.68
r metal1 1.325 [expr {$yl-0.11}] 1.585 69.68
r poly 1.05 69.82 1.35 70.12
r pc 1.12 69.89 1.28 70.05
r metal1 1.055 69.865 1.345 70.19
via12 1.2 69.97
# MPI: VDD left, LBLN right, LBL pad below
r metal1 2.215 69.42 2.475 71.96
r metal1 2.725 69.42 2.985 71.28
r poly 2.45 68.98 2.75 69.28
r pc 2.52 69.05 2.68 69.21
r metal1 2.47 [expr {$yl}] 2.73 69.24
# MNI: VSS left (to MNF's source), LBLN right, LBL pad above
r metal1 1.75 72.82 2.01 74.0
r poly 2.45 73.05 2.75 73.35
r pc 2.52 73.12 2.68 73.28
r metal1 2.455 73.08 2.745 73.505
via12 2.6 73.4
r metal2 2.45 73.3 3.40 73.5
via23 3.25 73.4
r metal1 3.175 72.68 3.465 73.005
via12 3.32 72.9
# MNF: VSS right to the rail, PRE_N pad below; MNPD: GBL left, LBLN pad above
r metal1 1.535 73.67 1.795 $H
r poly 1.26 73.2 1.56 73.5
r pc 1.33 73.27 1.49 73.43
r metal1 1.265 73.14 1.555 73.46
via12 1.41 73.35
r poly 0.75 75.72 1.05 76.02
r pc 0.82 75.79 0.98 75.95
r metal1 0.755 75.76 1.2 75.98
via12 0.9 75.87
# LBLN on Metal2: keeper contact, MPI drain, MNI drain, MNPD gate
r metal2 3.71 [expr {$k0+0.85}] 3.91 75.97
r metal2 2.755 70.25 3.91 70.45
via12 2.855 70.35
r metal2 3.22 72.8 3.91 73.0
r metal2 0.75 75.77 3.91 75.97
# PRE_N on Metal2: the row line, MPRE gate, MNF gate
via23 1.61 63.76
r metal2 1.51 63.66 1.71 70.07
r metal2 1.10 69.87 1.71 70.07
r metal2 1.10 69.87 1.30 73.45
r metal2 1.10 73.25 1.56 73.45
# LBL to its Metal3 track; GBL to a Metal4 stub at the array edge (the column
# runs GBL on to gbl_out past the lower periphery only)
via12 3.25 $yl
r metal2 3.15 [expr {$yl-0.1}] 3.35 [expr {$yl+0.62}]
via23 3.25 [expr {$yl+0.4}] 0
r metal3 3.15 [expr {$yl+0.1}] 3.35 $H
via12 0.645 74.6 0
r metal2 0.545 74.24 0.745 74.96
via23 0.645 74.6 0
r metal3 0.545 74.24 0.745 74.96
via34 0.645 74.6
r metal4 0.545 74.24 0.745 $H

lab LBL metal3 3.15 76.0 3.35 76.5
lab PRE_N metal3 3.6 63.68 3.8 63.84
lab KEN_N1 metal3 3.6 64.91 3.8 65.07
lab KEN_N2 metal3 3.6 64.50 3.8 64.66
lab KEN_N3 metal3 3.6 64.09 3.8 64.25
lab LBLN metal2 3.71 71.0 3.91 71.2
lab GBL metal4 0.545 75.0 0.745 75.2
lab VDD metal1 2.0 0.05 2.2 0.25
lab VSS metal1 2.6 76.4 2.8 76.55
finish lbl_periph
