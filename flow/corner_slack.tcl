# WORST SLACK BY CORNER
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "slack $corner setup [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $report "slack $corner hold [format %.4f [sta::worst_slack -corner $corner -min]]"
}
close $report

# CONSTRAINTS AS TIMED
write_sdc $::env(REPORTS_DIR)/6_corner_slack.sdc

foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay min_max -format full_clock_expanded \
    -fields {slew cap} > $::env(REPORTS_DIR)/6_paths_$corner.rpt
}
