# WORST SLACK BY CORNER
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "setup %s %.4f" $corner [worst_slack -max -corner $corner]]
  puts $report [format "hold %s %.4f" $corner [worst_slack -min -corner $corner]]
}
close $report
