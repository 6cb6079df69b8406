# ==============================================================================
# final_slack.tcl  setup and hold slack of the final design
# ==============================================================================
# The final step has read the extracted parasitics by now, and each corner
# of CORNERS is a scene of its own.
set slack_report $::env(REPORTS_DIR)/6_final_slack.rpt
close [open $slack_report w]

foreach corner $::env(CORNERS) {
    foreach {check path_delay} {setup max hold min} {
        set handle [open $slack_report a]
        puts $handle "==== $corner $check"
        close $handle
        report_checks -path_delay $path_delay -scenes $corner \
            -format full_clock_expanded -fields {slew cap} -digits 4 >> $slack_report
    }
}
