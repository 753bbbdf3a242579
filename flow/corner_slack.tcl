# SLACK BY CORNER
# The flow's final report gives only the worst slack over both corners, so
# the same session (final SPEF, derated SDC) writes setup and hold at each
# corner here. A corner with no path of a kind is written as none.
set slack_file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set path [lindex [find_timing_paths -path_delay $side -scenes $corner -sort_by_slack] 0]
        if {$path eq ""} {
            puts $slack_file "$corner $check none"
        } else {
            puts $slack_file [format "%s %s %.4f" $corner $check [get_property $path slack]]
        }
    }
}
close $slack_file

# WORST PATHS AND CONSTRAINTS
foreach corner $::env(CORNERS) {
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
        >> $::env(REPORTS_DIR)/6_corner_paths.rpt
}
check_setup -verbose > $::env(REPORTS_DIR)/6_check_setup.rpt
