# Routed timing at one corner

# Load only this corner's Liberty, because a session with both corners mixes their clock latencies.
read_liberty $::env(CORNER_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Read the SPEF again after the SDC, which sets the port loads.
set ::clock_tree_built 1
source $::env(AMP_CAL_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Stop on unconstrained logic, whose slack would read as met
if {![check_setup -verbose]} {
  error "check_setup is not clean at the $::env(CORNER) corner"
}

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
if {$setup > 1e-3 || $hold > 1e-3} {
  error "no timed path at the $::env(CORNER) corner"
}
puts [format "corner %s setup_slack %.3f hold_slack %.3f" $::env(CORNER) \
  [sta::time_sta_ui $setup] [sta::time_sta_ui $hold]]
