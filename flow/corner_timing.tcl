# Worst slack of the routed controller at one Liberty corner, with the flow's extracted parasitics

foreach name {MAKLINK_ODB MAKLINK_SPEF MAKLINK_SDC MAKLINK_LIB_FILES MAKLINK_CORNER} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "corner timing: $name is not set"
  }
}

source $::env(FLOW_HOME)/platforms/asap7/liberty_suppressions.tcl

foreach lib $::env(MAKLINK_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(MAKLINK_ODB)

set ::clock_tree_built 1
read_spef $::env(MAKLINK_SPEF)
source $::env(MAKLINK_SDC)
set sta_recovery_removal_checks_enabled 1

# an unconstrained endpoint would leave its paths out of the worst slack
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 2
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 2

puts "corner $::env(MAKLINK_CORNER) setup_slack_ps [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "corner $::env(MAKLINK_CORNER) hold_slack_ps [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
