# Routed timing at one corner

foreach name {FLOW_ODB FLOW_SDC FLOW_LIBERTY FLOW_RC_RULES FLOW_REPORTS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "timing.tcl: $name is not set"
        exit 1
    }
}
set reports $::env(FLOW_REPORTS)

# Load the routed design
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

# Extract the wiring at the corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
write_spef $reports/routed.spef
read_spef $reports/routed.spef

# Constrain with the committed SDC, which sets the 5 % derates
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Check that every endpoint is constrained
if {![check_setup -verbose]} {
    puts stderr "timing.tcl: check_setup found unconstrained or unclocked paths"
    exit 1
}

# Write the worst paths
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 > $reports/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical.rpt

# Print the figures
puts "endpoints [sta::endpoint_count]"
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
