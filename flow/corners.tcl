# Worst slack of each corner, after the stock final report

# The stock report gives one worst slack over both corners, so we add one table of
# path-group slacks for each corner and check type.
set filename $::env(REPORTS_DIR)/6_corners.rpt
close [open $filename w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set stream [open $filename a]
    puts $stream "\ncorner $corner $check"
    close $stream
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $filename
  }
}
