# Worst slack at each corner

# Report every path group's setup and hold slack on the final parasitics
set filename $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $filename
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set report [open $filename a]
        puts $report "corner $corner $check"
        close $report
        report_checks -scenes $corner -path_delay $delay -format slack_only \
            -digits 4 >> $filename
    }
}
