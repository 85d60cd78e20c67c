# POST_FINAL_REPORT_TCL: the final report's session, parasitics read
set out [open $::env(REPORTS_DIR)/tournel_ctrl_checks.txt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    # every output, at every corner, must end a path: a port with no path has no slack (design-review F15)
    foreach port [all_outputs] {
      set ends [find_timing_paths -to $port -path_delay $delay -corner $corner]
      if { [llength $ends] == 0 } {
        puts $out "$check $corner [get_full_name $port] none"
      } else {
        puts $out "$check $corner [get_full_name $port] [get_property [lindex $ends 0] slack]"
      }
    }
    report_checks -path_delay $delay -corner $corner -format full_clock_expanded \
      -fields {slew cap input net fanout} > $::env(REPORTS_DIR)/tournel_ctrl_${check}_${corner}.rpt
  }
}

puts $out "antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/tournel_ctrl_antennas.log]"

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  if { [$net getWire] == "NULL" } {
    incr unrouted
  }
}
puts $out "unrouted_nets $unrouted"
close $out
