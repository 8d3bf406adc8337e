# ORFS keeps only the slack merged over CORNERS, so each corner's goes in the metrics too.
set corners_rpt [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  set setup [worst_slack -corner $corner -max]
  set hold [worst_slack -corner $corner -min]
  utl::metric_float "timing__setup__ws__corner:$corner" $setup
  utl::metric_float "timing__hold__ws__corner:$corner" $hold
  puts $corners_rpt [format "%s setup_ws %.4f hold_ws %.4f" $corner $setup $hold]
  puts [format "corner %s: worst setup slack %.4f ns, worst hold slack %.4f ns" $corner $setup $hold]
}
close $corners_rpt
