# column: spice/column.spice drawn. From the foot up: gbl_out, the lower
# periphery (xpl), rows 15..8 on LBL_L, rows 7..0 on LBL_U, the upper
# periphery (xpu, xpl mirrored in y). Rows alternate in flip; every edge
# between rows, and between a row and a periphery, is a shared rail.
# Vertical Metal4 tracks: GBL, VDD, VSS.
foreach c {bitcell8t lbl_periph gbl_out} { gds read build/gds/$c.gds }
load column
source layout/draw.tcl
proc place {cell name y flip h} {
  box 0 0 0 0
  if {$flip} { getcell $cell v child 0 ${h}um parent 0 ${y}um } else { getcell $cell child 0 0 parent 0 ${y}um }
  identify $name
}
# Via1 to Via3 from a rail up to a Metal4 track
proc stack {x y} {
  foreach l {via1 via2 via3} { r $l [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }
  foreach l {metal2 metal3} { r $l [expr {$x-0.25}] [expr {$y-0.15}] [expr {$x+0.25}] [expr {$y+0.15}] }
}
set W 4.0; set Hc 2.90; set Hp 14.355; set Hg 9.76
set xl 3.25; set xg 0.645
set xdd 1.095; set xss 1.545
# the periphery's row lines (PRE_N, KEN_N1..3, VBP) and its top band's foot
set ypre 5.89; set yken {5.07 4.66 4.25}; set yvbp 0.61; set tp 6.665

place gbl_out xgo 0 0 0
place lbl_periph xpl $Hg 0 0
set ya [expr {$Hg + $Hp}]
for {set i 0} {$i < 16} {incr i} {
  set row [expr {15 - $i}]
  set yb($row) [expr {$ya + $i*$Hc}]
  place bitcell8t xb$row $yb($row) [expr {$i % 2}] $Hc
}
set yt [expr {$ya + 16*$Hc}]
place lbl_periph xpu $yt 1 $Hp
set ytop [expr {$yt + $Hp}]

# LBL_U over rows 0-7 and LBL_L over rows 8-15, from stub to stub; the straps
# run from the end rows' stubs into the peripheries' LBL lines
r metal3 [expr {$xl-0.1}] [expr {$yb(7)+1.76}] [expr {$xl+0.1}] [expr {$yb(0)+1.14}]
r metal3 [expr {$xl-0.1}] [expr {$yb(15)+1.76}] [expr {$xl+0.1}] [expr {$yb(8)+1.14}]
r metal3 [expr {$xl-0.1}] [expr {$yb(0)+1.14}] [expr {$xl+0.1}] [expr {$yt+2.0}]
r metal3 [expr {$xl-0.1}] [expr {$ya-2.0}] [expr {$xl+0.1}] [expr {$yb(15)+1.76}]

# GBL on Metal5, where no other line runs, from gbl_out's Metal4 past the
# lower periphery's stub and the array to the upper one's
foreach y [list [expr {$Hg-0.45}] [expr {$Hg+$Hp-1.1}] [expr {$yt+1.5}]] {
  r via4 [expr {$xg-0.1}] [expr {$y-0.1}] [expr {$xg+0.1}] [expr {$y+0.1}]
}
r metal5 [expr {$xg-0.15}] [expr {$Hg-0.65}] [expr {$xg+0.15}] [expr {$yt+1.7}]
# VDD: gbl_out/xpl rail, every VDD edge of the rows, xpu's rail at the top
r metal4 [expr {$xdd-0.1}] [expr {$Hg-0.15}] [expr {$xdd+0.1}] $ytop
stack $xdd $Hg
for {set k 1} {$k < 16} {incr k 2} { stack $xdd [expr {$ya + $k*$Hc}] }
stack $xdd [expr {$ytop-0.15}]
# VSS: gbl_out's Metal4 to every VSS edge (the peripheries' rails meet the rows')
r metal4 [expr {$xss-0.1}] 5.0 [expr {$xss+0.1}] [expr {$yt+0.15}]
for {set k 0} {$k <= 16} {incr k 2} { stack $xss [expr {$ya + $k*$Hc}] }
# ports, on metal in this cell
for {set k 0} {$k < 16} {incr k} {
  set f [expr {(15 - $k) % 2}]
  foreach {n y0 y1} {WWL 0.50 0.70 RWL 1.33 1.53} {
    if {$f} { set a [expr {$yb($k) + $Hc - $y1}] } else { set a [expr {$yb($k) + $y0}] }
    r metal2 0 $a $W [expr {$a+0.2}]
    lab $n$k metal2 0.1 $a 0.3 [expr {$a+0.2}]
  }
}
r metal3 0.2 $ya 0.4 $yt
r metal3 2.48 $ya 2.68 $yt
lab WBL metal3 0.2 [expr {$ya+1.3}] 0.4 [expr {$ya+1.5}]
lab WBLB metal3 2.48 [expr {$ya+1.3}] 2.68 [expr {$ya+1.5}]
# PRE_N, KEN_N1..3 and VBP in both periphery rows, PRE_N in gbl_out's row
# too: the macro joins the pieces once, at its side (joined ports), so that
# no column carries a strap of each
foreach n {PRE_N KEN_N1 KEN_N2 KEN_N3 VBP} y [concat $ypre $yken $yvbp] {
  foreach a [list [expr {$Hg + $y}] [expr {$ytop - $y}]] {
    r metal3 0 [expr {$a-0.1}] $W [expr {$a+0.1}]
    lab $n metal3 3.6 [expr {$a-0.08}] 3.8 [expr {$a+0.08}]
  }
}
lab PRE_N metal3 3.6 6.88 3.8 7.04
r metal3 0 2.9 $W 3.1
lab LAT_EN metal3 3.6 2.92 3.8 3.08
r metal2 3.305 0 3.505 0.5
lab DOUT metal2 3.305 0.05 3.505 0.25
set a [expr {$Hg+$tp+2.09}]
r metal2 3.71 $a 3.91 [expr {$a+0.2}]
lab LBLN_L metal2 3.71 $a 3.91 [expr {$a+0.2}]
set a [expr {$ytop-$tp-2.29}]
r metal2 3.71 $a 3.91 [expr {$a+0.2}]
lab LBLN_U metal2 3.71 $a 3.91 [expr {$a+0.2}]
lab VDD metal4 [expr {$xdd-0.1}] 40.0 [expr {$xdd+0.1}] 40.2
lab VSS metal4 [expr {$xss-0.1}] 40.0 [expr {$xss+0.1}] 40.2
puts "SIZE $W x $ytop"
finish column
