# Slack of each timing corner after the final extraction

set corner_report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set stream [open $corner_report w]
foreach corner $::env(CORNERS) {
  puts $stream "corner $corner"
  puts $stream "setup_slack [format %.4f [sta::worst_slack_corner [sta::find_corner $corner] max]]"
  puts $stream "hold_slack [format %.4f [sta::worst_slack_corner [sta::find_corner $corner] min]]"
}
close $stream
puts "Wrote $corner_report"
