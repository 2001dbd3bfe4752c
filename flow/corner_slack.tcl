# ----------------------------------------------------------------------------
# corner_slack.tcl : routed slack of each Liberty corner
# ----------------------------------------------------------------------------

set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $report_file w]

foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    puts $report [format "%s %s %.4f" $corner $check [worst_slack -$side -corner $corner]]
  }
}
close $report

# worst paths
set paths_file $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete -force $paths_file
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_checks -path_delay $side -corner $corner -format full_clock_expanded \
      >> $paths_file
  }
}
