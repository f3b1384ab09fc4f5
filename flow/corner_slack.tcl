# Worst setup and hold slack of each corner, on the routed and extracted layout

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $report

foreach corner $::env(CORNERS) {
  foreach {delay check} {max setup min hold} {
    set channel [open $report a]
    puts $channel "== $corner $check"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}
