# Worst setup and hold slack of each corner, on the final session's parasitics
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt

with_output_to_variable units { report_units }
set channel [open $corner_report w]
puts -nonewline $channel $units

foreach corner $::env(CORNERS) {
  puts $channel "corner $corner"
  foreach min_max {max min} {
    puts $channel [format "worst slack %s %.2f" $min_max [worst_slack -corner $corner -$min_max]]
  }
}
close $channel
