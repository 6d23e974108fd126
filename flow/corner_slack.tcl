set path $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $path w]
close $report

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set report [open $path a]
        puts $report "corner $corner $check"
        close $report
        report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 4 >> $path
    }
}
