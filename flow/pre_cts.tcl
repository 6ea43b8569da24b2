# No clock tree: the RTL builds the controller's clock distribution by hand
# (every enable and the latch gates one kept gate from CLK, x2 cells on the
# latch gates), as the transistor-level benches simulate it. A tree in front
# of the gates moved the data latches' close to 0.74 ns after the CLK pin at
# the slow corner, past the stated 0.5 ns hold (doc/design-notes.md, F2).
set skip {}
foreach net [get_nets *] {
  foreach pin [get_pins -quiet -of_objects $net] {
    if { [sta::is_clock $pin] } {
      lappend skip [get_full_name $net]
      break
    }
  }
}
if { [lsearch -exact $skip CLK] < 0 } {
  error "pre_cts.tcl: CLK is not among the clock nets ($skip)"
}
puts "pre_cts.tcl: no tree on $skip"
set_cts_config -skip_nets $skip
