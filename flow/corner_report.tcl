# worst slack at each corner, beside the stock report's worst over both
set filename $::env(REPORTS_DIR)/6_finish.rpt
set stream [open $filename a]
foreach corner $::env(CORNERS) {
  puts $stream "\n=========================================================================="
  puts $stream "finish report_worst_slack $corner"
  puts $stream "--------------------------------------------------------------------------"
  foreach side {max min} {
    puts $stream [format "worst slack %s %.4f" $side [sta::worst_slack -corner $corner -$side]]
  }
}
close $stream
