# ---------------------------------------------------------------------------
# corner_report.tcl   Worst slack of each path group at each corner
# ---------------------------------------------------------------------------

# report_worst_slack takes no corner in this OpenSTA, so each corner's
# groups are listed through report_checks on its own scene.
set report_file $::env(REPORTS_DIR)/6_corners.rpt
set channel [open $report_file w]
close $channel

foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set channel [open $report_file a]
        puts $channel "corner $corner $delay"
        close $channel
        report_checks -scenes $corner -path_delay $delay -format slack_only \
            -digits 3 >> $report_file
    }
}
