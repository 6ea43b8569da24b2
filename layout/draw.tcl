# Drawing procs that every cell's script sources (Magic, batch): a painted
# box, a port label, and a device placed from the kit's generator without its
# own contacts (the scripts wire gates and diffusions themselves), and the
# end of every script.
proc r {layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }
proc lab {name layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; label $name c $layer; port make }
proc dev {name type x y orient args} {
  box 0 0 0 0
  magic::gencell sg13g2::$type $name {*}$args viasrc 0 viadrn 0 viagate 0
  select cell $name; set def [instance list celldef $name]; delete
  getcell $def $orient child 0 0 parent ${x}um ${y}um
  identify $name
}
# Magic's own DRC count and reasons into the log, then the GDS
proc finish {cell} {
  select top cell
  drc check; drc catchup
  puts "DRC [drc listall count total]"
  foreach {why boxes} [drc listall why] { puts "DRC: $why :: [lrange $boxes 0 2]" }
  gds write build/gds/$cell.gds
  quit -noprompt
}
