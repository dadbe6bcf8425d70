# Worst setup and hold path at each corner, on the final extraction
# One corner at a time, so that each corner's figure stands alone in the report.
set report $::env(REPORTS_DIR)/6_corners.rpt
set channel [open $report w]
close $channel
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set channel [open $report a]
    puts $channel "corner $corner $delay"
    close $channel
    report_checks -corner $corner -path_delay $delay -digits 4 >> $report
  }
}
