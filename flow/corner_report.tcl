# ----------------------------------------------------------------------------
# corner_report.tcl: worst slack of each corner after extraction
# ----------------------------------------------------------------------------
set corner_file $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_file w]

foreach corner $::env(CORNERS) {
  set handle [open $corner_file a]
  puts $handle "corner $corner"
  close $handle
  report_worst_slack -max -corner $corner -digits 4 >> $corner_file
  report_worst_slack -min -corner $corner -digits 4 >> $corner_file
}
