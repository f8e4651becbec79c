# Worst slack at each corner

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set path [lindex [find_timing_paths -corner $corner -path_delay $delay] 0]
        if {$path eq ""} {
            puts $report "$corner $check none"
        } else {
            puts $report [format "%s %s %.4f" $corner $check [get_property $path slack]]
        }
    }
}
close $report
