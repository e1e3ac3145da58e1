# WORST SLACK BY CORNER
# Written after the final extraction, from the same session as the stock report.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.4f hold %.4f" $corner \
    [worst_slack -corner $corner -max] [worst_slack -corner $corner -min]]
}
close $report
