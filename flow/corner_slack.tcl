# Worst setup and hold slack of each corner, as metrics of the final stage and in a report of their own
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup -max hold -min} {
    set slack [sta::worst_slack -corner $corner $side]
    utl::metric_float "timing__${check}__ws__corner:$corner" $slack
    puts $report "$corner $check worst slack [format %.4f $slack]"
  }
}
close $report

foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_checks -corner $corner -path_delay $side -fields {slew cap fanout} -format full_clock_expanded \
      >> $corner_report
  }
}
