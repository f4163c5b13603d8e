# Worst slack at each corner

# Write each check at each corner on its own, since the flow's report gives only the worst of both.
set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set handle [open $slack_report w]
close $handle
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set handle [open $slack_report a]
    puts $handle "==== $check $corner"
    close $handle
    report_checks -scenes $corner -path_delay $delay -format slack_only >> $slack_report
  }
}
