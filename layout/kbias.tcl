# kbias: the macro's one bias branch for VBP. MNR (0.15/40 um) lies straight
# along the VSS rail at the foot; MPC (the 40/40 um decoupling) and the diode
# MPD beside it share one n-well between VDD tie rails. VBP runs on the gate
# strips, up from MNR's drain on Metal2.
load kbias
source layout/draw.tcl
proc v1 {x y} {
  r metal1 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
  r via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
  r metal2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
}
set W 85.0; set H 24.7
set xn 23.0; set yn 1.0
set xc 41.2; set yc 13.5
set xd 83.2; set yd 22.3

# VSS rail with substrate ties under MNR; VDD tie rails at the well's foot and top
r metal1 0 0 $W 0.30
r psd 2.0 0 44.0 0.32
r nwell 0 2.0 $W $H
r metal1 0 2.35 $W 2.75
r nsd 0.3 2.40 [expr {$W-0.3}] 2.70
r metal1 0 24.05 $W 24.45
r nsd 0.3 24.10 [expr {$W-0.3}] 24.40
# VDD rails joined in metal at both edges, not only through the well
r metal1 0 2.35 0.3 24.45
r metal1 [expr {$W-0.3}] 2.35 $W 24.45
for {set x 2.5} {$x < 44} {set x [expr {$x+1.0}]} { r psc [expr {$x-0.08}] 0.08 [expr {$x+0.08}] 0.24 }
for {set x 0.8} {$x < $W-0.5} {set x [expr {$x+1.0}]} {
  r nsc [expr {$x-0.08}] 2.47 [expr {$x+0.08}] 2.63
  r nsc [expr {$x-0.08}] 24.17 [expr {$x+0.08}] 24.33
}

# MNR: source to VSS, gate strip to VDD; drain (VBP) up on Metal2
dev MNR sg13_lv_nmos $xn $yn 0 w 0.15 l 40 nf 1 topc 1 botc 0
r metal1 [expr {$xn-20.35}] 0.2 [expr {$xn-20.09}] [expr {$yn-0.02}]
r metal1 [expr {$xn-0.15}] [expr {$yn+0.125}] [expr {$xn+0.15}] 2.5
set xv [expr {$xn+20.75}]
r metal1 [expr {$xn+20.2}] [expr {$yn-0.18}] $xv [expr {$yn-0.02}]
v1 $xv [expr {$yn-0.1}]
r metal2 [expr {$xv-0.1}] [expr {$yn-0.1}] [expr {$xv+0.1}] [expr {$yc+10.125}]
v1 $xv [expr {$yc+10.125}]

# MPC: two fingers of 20/40 um, as the kit's generator hangs when W and L both
# pass 29 um; sources and drain down to the VDD rail, gates joined as VBP
dev MPC sg13_lv_pmos $xc $yc 0 w 20 l 40 nf 2 topc 1 botc 0
foreach dx {-40.38 0 40.38} {
  r metal1 [expr {$xc+$dx-0.13}] 2.5 [expr {$xc+$dx+0.13}] [expr {$yc-9.9}]
}
r metal1 [expr {$xc-40.17}] [expr {$yc+10.045}] [expr {$xc+40.17}] [expr {$yc+10.205}]

# MPD: diode, gate strip level with MPC's; source joined to MPC's right source
dev MPD sg13_lv_pmos $xd $yd 0 w 2.4 l 1.5 nf 1 topc 1 botc 0
r metal1 [expr {$xc+40.0}] [expr {$yc+10.045}] [expr {$xd+0.73}] [expr {$yc+10.205}]
r metal1 [expr {$xd+0.5}] [expr {$yd+0.9}] [expr {$xd+1.07}] [expr {$yd+1.405}]
r metal1 [expr {$xc+40.25}] [expr {$yd-1.2}] [expr {$xd-0.81}] [expr {$yd+1.035}]

lab VBP metal2 [expr {$xv-0.1}] 12.0 [expr {$xv+0.1}] 12.2
lab VDD metal1 1.0 24.15 1.2 24.35
lab VSS metal1 1.0 0.05 1.2 0.25
finish kbias
