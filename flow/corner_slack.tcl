# Worst slack of each corner on the routed and extracted design

set report $::env(REPORTS_DIR)/6_finish_corners.rpt
set handle [open $report w]
foreach corner $::env(CORNERS) {
  puts $handle "Corner: $corner"
  puts $handle [format "worst slack max %.4f" [sta::worst_slack -corner $corner -max]]
  puts $handle [format "worst slack min %.4f" [sta::worst_slack -corner $corner -min]]
}
close $handle
