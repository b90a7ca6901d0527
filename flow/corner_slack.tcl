# ============================================================================
# corner_slack.tcl  Worst slack of each path group at each corner
# ============================================================================

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "\nCorner: $corner $check"
    close $channel
    report_checks -path_delay $delay -corner $corner -format slack_only -digits 4 >> $report
  }
}
