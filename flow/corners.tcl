# CORNER REPORT
set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set handle [open $report w]
close $handle

foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set handle [open $report a]
    puts $handle "\n=========================================================================="
    puts $handle "corner $corner $check"
    puts $handle "--------------------------------------------------------------------------"
    puts $handle [format "worst slack %s %.4f" $side [sta::worst_slack -$side -scene $corner]]
    close $handle
    report_checks -path_delay $side -scenes $corner -format slack_only -digits 4 >> $report
    report_checks -path_delay $side -scenes $corner -format full_clock_expanded \
      -fields {slew cap input net fanout} -digits 4 >> $report
  }
}
