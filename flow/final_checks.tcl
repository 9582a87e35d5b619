# SLACK AT EACH CORNER
# Worst slack of every path group, setup (max) and hold (min), one corner at a time.
set path $::env(REPORTS_DIR)/6_corners.rpt
close [open $path w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set out [open $path a]
    puts $out "corner $corner $delay"
    close $out
    report_checks -path_delay $delay -scenes $corner -format slack_only >> $path
  }
}
