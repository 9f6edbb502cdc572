# ----------------------------------------------------------------------------
# corner_report.tcl: worst slack of each corner after extraction
# ----------------------------------------------------------------------------
# report_worst_slack takes no corner here, so each corner's paths are listed
# by group and the bench takes the worst.
set corner_file $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_file w]

foreach corner $::env(CORNERS) {
  foreach kind {max min} {
    set handle [open $corner_file a]
    puts $handle "corner $corner $kind"
    close $handle
    report_checks -path_delay $kind -scenes $corner -format slack_only -digits 4 >> $corner_file
  }
}
