# After the final report (POST_FINAL_REPORT_TCL): the worst setup and hold slack at each corner, with
# the SDC's derates and the extracted parasitics, in ns, for devtick/flow_report.py. Setup counts
# recovery and hold counts removal, as OpenSTA's worst slack does.
set rpt $::env(REPORTS_DIR)/6_corner_slack.rpt
set out [open $rpt w]
puts $out "# worst slack in ns at each corner: CORNER setup|hold SLACK"
foreach corner $::env(CORNERS) {
  puts $out [format "%s setup %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $out [format "%s hold %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
close $out
puts "Wrote $rpt"
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    >> $::env(REPORTS_DIR)/6_corner_paths.rpt
}
