# The final report gives the worst path over both corners; this one gives each corner's own.
set report_file $::env(REPORTS_DIR)/6_corner_checks.rpt
set channel [open $report_file w]
close $channel
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set channel [open $report_file a]
    puts $channel "==== corner $corner $check"
    close $channel
    report_checks -scenes $corner -path_delay $path_delay -format full_clock_expanded -digits 3 \
      -fields {slew cap input net fanout} >> $report_file
  }
}
