# Slack of each timing corner after the final extraction

set corner_report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set stream [open $corner_report w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $stream "corner $corner"
  puts $stream "setup_slack [format %.4f [sta::time_sta_ui [sta::worst_slack_scene $scene max]]]"
  puts $stream "hold_slack [format %.4f [sta::time_sta_ui [sta::worst_slack_scene $scene min]]]"
}
close $stream
puts "Wrote $corner_report"
