# WORST SLACK PER CORNER
# Runs as the flow's last hook, on the routed design with its extracted parasitics.
set rpt_file $::env(REPORTS_DIR)/6_corners.rpt
set handle [open $rpt_file w]
foreach corner $::env(CORNERS) {
  puts $handle [format "%s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $handle [format "%s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $handle

# WORST PATHS
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded -digits 3 \
    >> $::env(REPORTS_DIR)/6_corners_paths.rpt
}
