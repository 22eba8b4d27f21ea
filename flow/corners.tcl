# Worst setup and hold paths at each corner of the final layout, after extraction.
# report_metrics gives only the worst of both corners.
set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
close [open $report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "==== $corner $check"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew cap fanout} -digits 3 >> $report
  }
}
