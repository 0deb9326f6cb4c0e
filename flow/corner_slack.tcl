# After the final report (POST_FINAL_REPORT_TCL), with the routed design's extracted parasitics
# read: the worst slack of each path group, setup and hold, at each Liberty corner, one section
# a corner and check, for flow/flow.py to read (reports/.../6_corner_slack.rpt).
set rpt $::env(REPORTS_DIR)/6_corner_slack.rpt
set out [open $rpt w]
puts $out "# stage_cal after routing, extracted parasitics: worst slack by path group, ns"
close $out
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set out [open $rpt a]
        puts $out "corner $corner $check"
        close $out
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $rpt
    }
}
