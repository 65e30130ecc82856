# ============================================================================
# final_checks.tcl  Routing DRC and antenna count of savor_ctrl
# ============================================================================

foreach name {SAVOR_ODB SAVOR_DRC_REPORT} {
  if {![info exists ::env($name)]} { error "final_checks.tcl: $name is not set" }
}

read_db $::env(SAVOR_ODB)
set block [ord::get_db_block]

# ----------------------------------------------------------------------------
# Routing DRC
# ----------------------------------------------------------------------------

# The router's checker runs again on the final layout, fill included, and
# keeps its markers under a category of its own.
drt::check_drc -output_file $::env(SAVOR_DRC_REPORT) -marker_name savor_final
set category [$block findMarkerCategory savor_final]
if {$category eq "NULL"} { error "final_checks.tcl: the DRC checker left no markers" }
puts "savor: drc_violations [$category getMarkerCount]"

# ----------------------------------------------------------------------------
# Antennas
# ----------------------------------------------------------------------------

puts "savor: antenna_nets [check_antennas -report_file $::env(SAVOR_DRC_REPORT).antenna]"
puts "savor: unrouted_nets [expr {[design_is_routed] ? 0 : 1}]"
