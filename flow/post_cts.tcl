# timing repair once the clock tree is built

set ::clock_tree_built 1
source $::env(MAKLINK_SDC)

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after the post-CTS repair failed: $message"
}
check_placement -verbose
