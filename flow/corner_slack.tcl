# ------------------------------------------------------------------------------
# corner_slack.tcl  worst setup and hold slack at each corner
# ------------------------------------------------------------------------------
# Sourced by the flow after its final report (POST_FINAL_REPORT_TCL), with the
# extracted parasitics and the SDC's derate loaded. The flow's own report
# gives the worst over both corners only.
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
close [open $report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set stream [open $report a]
    puts $stream "corner $corner $check"
    close $stream
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $report
  }
}
