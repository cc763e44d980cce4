# Worst setup and hold slack of each path group at each corner, after the
# final extraction

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $report
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set handle [open $report a]
        puts $handle "corner $corner $check"
        close $handle
        report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $report
    }
}
