# Slack at each corner

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $report

# write the worst setup and hold endpoint of every corner
foreach corner $::env(CORNERS) {
  set handle [open $report a]
  puts $handle "corner $corner"
  close $handle
  report_checks -path_delay max -scenes $corner -format end -digits 4 >> $report
  report_checks -path_delay min -scenes $corner -format end -digits 4 >> $report
}
