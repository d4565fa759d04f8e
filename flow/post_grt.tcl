# Worst slack of each clock's endpoints at each corner, on the global route's parasitics
proc clock_endpoints {clock} {
  set pins [concat [all_registers -clock $clock -data_pins] [all_registers -clock $clock -async_pins]]
  if {$clock eq "clk_word"} {
    set pins [concat $pins [all_outputs]]
  }
  return $pins
}

proc worst_slack {pins side corner} {
  set paths [find_timing_paths -to $pins -path_delay $side -corner $corner -group_path_count 1 -sort_by_slack]
  if {![llength $paths]} {
    return ""
  }
  return [format %.3f [get_property [lindex $paths 0] slack]]
}

set figures [open $::env(REPORTS_DIR)/wandqs_slack.txt w]
foreach clock {clk_word clk_div_late gate_open} {
  set pins [clock_endpoints $clock]
  if {![llength $pins]} continue
  foreach corner $::env(CORNERS) {
    foreach {side name} {max setup min hold} {
      set slack [worst_slack $pins $side $corner]
      if {$slack ne ""} {
        puts $figures "${name}_slack_${corner}_${clock}_ns = $slack"
      }
    }
  }
}
close $figures

# FAILING PATHS
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -corner $corner -group_path_count 5 -format end \
    > $::env(REPORTS_DIR)/wandqs_setup_$corner.rpt
  report_checks -path_delay max -corner $corner -group_path_count 1 -fields {slew cap fanout} \
    > $::env(REPORTS_DIR)/wandqs_worst_$corner.rpt
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(REPORTS_DIR)/wandqs_electrical.rpt
