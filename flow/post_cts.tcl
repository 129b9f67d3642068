# After the clock tree (POST_CTS_TCL): read the SDC again with the tree built, so that the port
# delays count from the mean clock arrival at the registers, then repair setup and hold at both corners.
set ::clock_tree_built 1
log_cmd source $::env(DEVTICK_SDC)
log_cmd estimate_parasitics -placement
repair_timing_helper
set result [catch { detailed_placement } msg]
if { $result != 0 } {
  error "Detailed placement after the post-CTS repair failed: $msg"
}
check_placement -verbose
