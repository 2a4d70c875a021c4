# Run by the stock flow's final report step (POST_FINAL_REPORT_TCL), once it has
# extracted the routed logic (OpenRCX, the platform's rules) and read the SPEF.
# Writes REPORTS_DIR/6_corners.rpt, one line for each corner of CORNERS:
#     corner NAME setup_ws_ps X hold_ws_ps Y
# the worst slack of every path end at that corner alone (OpenSTA's scene of the
# corner): max for setup, the recovery of the asynchronous reset and the output
# budgets; min for hold, removal and the input and output minimum budgets.
# Every path group counts (clk_word, clk_core, asynchronous).  The worst path of
# each group at each corner goes to 6_corners_paths.rpt, for the record, and the
# design area and utilisation to the step's log (6_report.log).
set rpt $::env(REPORTS_DIR)/6_corners.rpt
set fh [open $rpt w]
puts $fh "# unmurk_ctrl: worst slack at each corner of the routed logic, in ps"
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  set setup [sta::format_time [sta::worst_slack_scene $scene max] 3]
  set hold  [sta::format_time [sta::worst_slack_scene $scene min] 3]
  puts $fh "corner $corner setup_ws_ps $setup hold_ws_ps $hold"
}
puts $fh "# end"
close $fh

set paths $::env(REPORTS_DIR)/6_corners_paths.rpt
file delete $paths
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -corner $corner -group_path_count 1 \
      -fields {slew cap} -digits 3 >> $paths
  }
}

# The design area and utilisation, for the record (6_report.log; the flow's own metrics
# report, which printed them, is skipped: SKIP_REPORT_METRICS in flow/config.mk).
report_design_area
