# ==============================================================================
# corner_slack.tcl: worst slack at each library corner
# ==============================================================================

# The stock report gives the worst setup slack over all corners and no hold
# slack, so each corner's two figures are written out here.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%-6s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $report [format "%-6s hold  %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $report

foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay min_max -format full_clock_expanded \
    >> $::env(REPORTS_DIR)/6_corner_paths.rpt
}
