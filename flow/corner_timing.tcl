# ============================================================================
# corner_timing.tcl  Routed timing of savor_ctrl at one corner
# ============================================================================

foreach name {SAVOR_ODB SAVOR_LIB SAVOR_RCX SAVOR_SDC SAVOR_CORNER SAVOR_SPEF} {
  if {![info exists ::env($name)]} { error "corner_timing.tcl: $name is not set" }
}

# ----------------------------------------------------------------------------
# Design, Liberty and parasitics
# ----------------------------------------------------------------------------

read_db      $::env(SAVOR_ODB)
read_liberty $::env(SAVOR_LIB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SAVOR_RCX)
write_spef $::env(SAVOR_SPEF)
read_spef  $::env(SAVOR_SPEF)

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------

# The SDC is read on the built tree, and the SPEF again after it because a
# set_load issued after read_spef is timed wrongly until then.
set sta_recovery_removal_checks_enabled 1
set ::clock_tree_built 1
source $::env(SAVOR_SDC)
read_spef $::env(SAVOR_SPEF)

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

set corner $::env(SAVOR_CORNER)
puts "savor: ${corner}_setup_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "savor: ${corner}_hold_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "savor: ${corner}_slew_violations [sta::max_slew_violation_count]"
puts "savor: ${corner}_capacitance_violations [sta::max_capacitance_violation_count]"
puts "savor: ${corner}_fanout_violations [sta::max_fanout_violation_count]"
