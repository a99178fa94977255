# WORST SLACK AT EACH CORNER
# The stock report gives the worst over both corners only, so each corner's setup and hold are written here,
# in the final report's session with its SPEF and derates.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "\n[string repeat = 74]\n$corner $check\n[string repeat - 74]"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}
