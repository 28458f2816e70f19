# Hook of the flow's final report (POST_FINAL_REPORT_TCL): after the final extraction, the worst
# setup and hold slack at each corner of CORNERS, in ns, one line a corner, to
# $REPORTS_DIR/6_corner_slack.rpt. logic/flow/report.py reads it beside the flow's metrics.
set out [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $out "# worst slack at each corner after the final extraction (ns)"
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  set setup [sta::format_time [sta::worst_slack_scene $scene max] 4]
  set hold [sta::format_time [sta::worst_slack_scene $scene min] 4]
  puts $out "corner $corner setup $setup hold $hold"
}
close $out
