# each corner on its own, with the final parasitics
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    -fields {slew cap input net fanout} -digits 4 >> $report
}
