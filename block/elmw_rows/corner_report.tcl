# ----------------------------------------------------------------------------
# corner_report.tcl    worst setup and hold slack at each corner
# ----------------------------------------------------------------------------

set report $::env(REPORTS_DIR)/6_corners.rpt
if { [env_var_exists_and_non_empty RCX_RULES] } {
  set parasitics "OpenRCX, $::env(RCX_RULES)"
} else {
  set parasitics "global route estimates"
}

# setup_fall covers the paths that the falling clock edge launches, which the high phase times
set checks [list \
  setup      {-path_delay max} \
  hold       {-path_delay min} \
  setup_fall [list -path_delay max -fall_from [all_clocks]]]

set out [open $report w]
puts $out "parasitics $parasitics"
foreach corner $::env(CORNERS) {
  foreach {check options} $checks {
    set worst [find_timing_paths -scenes $corner -sort_by_slack -group_path_count 1 {*}$options]
    if { [llength $worst] == 0 } {
      error "no $check path at corner $corner"
    }
    puts $out [format "%-6s %-10s worst slack %.3f ns" $corner $check [get_property [lindex $worst 0] slack]]
  }
}
close $out

foreach corner $::env(CORNERS) {
  foreach {check options} $checks {
    report_checks -scenes $corner {*}$options -fields {slew cap input_pin} -format full_clock_expanded -digits 3 >> $report
  }
}
