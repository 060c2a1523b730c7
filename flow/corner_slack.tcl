# Worst slack at each corner

set report $::env(REPORTS_DIR)/6_finish_corners.rpt

# Write the unit of time first, so that a reader can check it
set out [open $report w]
puts $out "time unit [sta::unit_scale_abbrev_suffix time]"
close $out

# Write the slack of each path group, setup and hold, one corner at a time
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set out [open $report a]
    puts $out "corner $corner $check"
    close $out
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}
puts "Wrote $report"
