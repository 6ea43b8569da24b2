# Worst setup and hold slack of the routed controller at one corner, with only
# that corner's Liberty loaded, on the flow's extracted parasitics and the
# project's SDC (5 % derate in it). Run by mk/flow.mk:
#   FLOW_RESULTS=DIR FLOW_CORNER=slow|fast FLOW_LIB=LIB SWAKEEP_SDC=SDC \
#     SWAKEEP_RTL=rtl/swakeep_ctrl.sv openroad -exit flow/report.tcl
# Prints "setup_slack_ns = X" and "hold_slack_ns = X" for meas/flow_post.py;
# any failure is a Tcl error, so openroad exits non-zero.
foreach name {FLOW_RESULTS FLOW_CORNER FLOW_LIB SWAKEEP_SDC SWAKEEP_RTL} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "report.tcl: $name is not set"
  }
}
set results $::env(FLOW_RESULTS)
foreach file [list $results/1_synth.odb $results/6_final.odb $results/6_final.spef \
                $::env(FLOW_LIB) $::env(SWAKEEP_SDC) $::env(SWAKEEP_RTL)] {
  if { ![file readable $file] } {
    error "report.tcl: $file is missing"
  }
}

# The RTL's kit cells (instances u_*, all kept) leave the flow as synthesised:
# same names, same masters, none resized or removed.
proc kit_cells { block } {
  set found {}
  foreach inst [$block getInsts] {
    if { [regexp {(^|\.)u_[^.]*$} [$inst getName]] } {
      dict set found [$inst getName] [[$inst getMaster] getName]
    }
  }
  return $found
}
set synth_db [odb::dbDatabase_create]
odb::read_db $synth_db $results/1_synth.odb
set kept [kit_cells [[$synth_db getChip] getBlock]]
if { [dict size $kept] == 0 } {
  error "report.tcl: no kit cell (u_*) in the synthesised netlist"
}
# Every kit cell that the RTL instantiates is among them, with its master.
set f [open $::env(SWAKEEP_RTL)]
set rtl [read $f]
close $f
set named [regexp -all -inline {(sg13g2_\w+)\s+(u_\w+)\s*\(} $rtl]
if { [llength $named] == 0 } {
  error "report.tcl: no kit cell (u_*) in $::env(SWAKEEP_RTL)"
}
foreach {- master name} $named {
  set n 0
  dict for {inst synth_master} $kept {
    if { [regexp "(^|\\.)$name\$" $inst] } {
      if { $synth_master ne $master } {
        error "report.tcl: kit cell $inst is $synth_master after synthesis, $master in the RTL"
      }
      incr n
    }
  }
  if { $n == 0 } {
    error "report.tcl: the RTL's kit cell $name is not in the synthesised netlist"
  }
}

read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
set final [kit_cells [ord::get_db_block]]
dict for {name master} $kept {
  if { ![dict exists $final $name] } {
    error "report.tcl: kept cell $name is gone from the routed design"
  }
  if { [dict get $final $name] ne $master } {
    error "report.tcl: kept cell $name is [dict get $final $name], not $master"
  }
}
puts "kept cells: [dict size $kept] ([expr {[llength $named] / 3}] names in the RTL), unchanged"

set ::clock_tree_built 1
read_sdc $::env(SWAKEEP_SDC)
read_spef $results/6_final.spef
# Every driven net carries its extracted parasitics.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
if { ![regexp {Found 0 unannotated drivers} $annotation]
     || ![regexp {Found 0 partially unannotated drivers} $annotation] } {
  error "report.tcl: nets without extracted parasitics"
}

puts "corner $::env(FLOW_CORNER): [file tail $::env(FLOW_LIB)]"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_checks -path_delay max -group_path_count 100 -format end
report_checks -path_delay min -group_path_count 100 -format end
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators

# Worst slack over every timed end. An input latch that is open when its data
# arrive borrows the time and shows slack 0 at D; the borrowed time is judged
# on the paths from its Q (the clock gates' enables, A_L, D_L, WEN), so such an
# end is left out of the set-up figure. A latch whose data arrive after it
# closes has negative slack and counts.
proc worst_slack { min_max } {
  set worst ""
  set ends [find_timing_paths -path_delay $min_max -group_path_count 100000 \
              -endpoint_path_count 1 -sort_by_slack]
  foreach end $ends {
    set slack [sta::time_sta_ui [$end slack]]
    if { $min_max eq "max" && [$end is_latch_check] && abs($slack) < 1e-6 } {
      continue
    }
    if { $worst eq "" || $slack < $worst } {
      set worst $slack
    }
  }
  if { $worst eq "" || abs($worst) > 1e3 } {
    error "report.tcl: no constrained $min_max path (worst slack '$worst')"
  }
  return $worst
}
puts [format "setup_slack_ns = %.4f" [worst_slack max]]
puts [format "hold_slack_ns = %.4f" [worst_slack min]]
