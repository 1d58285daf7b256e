# WORST SLACK AT EACH CORNER
# report_worst_slack gives only the worst over every corner.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $report "Corner: $corner"
    foreach side {max min} {
        puts $report [format "worst slack %s %.4f" $side [worst_slack -corner $corner -$side]]
    }
}
close $report
