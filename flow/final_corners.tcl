# After the stock final report (extracted parasitics loaded): the worst slack of every path group at each of
# the flow's corners, and the constraints as this timing session holds them. Read by benches/flowbench.py.
set rpt_file $::env(REPORTS_DIR)/6_mdll_corners.rpt
set rpt [open $rpt_file w]
puts $rpt "# mdll_ctrl: worst slack by path group at each corner (flow/final_corners.tcl, after the final extraction)"
close $rpt
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set rpt [open $rpt_file a]
    puts $rpt "\n=== corner $corner path_delay $delay"
    close $rpt
    report_checks -path_delay $delay -corner $corner -format slack_only -digits 4 >> $rpt_file
  }
}
set rpt [open $rpt_file a]
puts $rpt "\n=== end"
close $rpt
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 4 \
    > $::env(REPORTS_DIR)/6_mdll_paths_$corner.rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 4 \
    >> $::env(REPORTS_DIR)/6_mdll_paths_$corner.rpt
}
write_sdc $::env(REPORTS_DIR)/6_mdll_as_timed.sdc
