# Timing of the routed trim logic at one Liberty corner

# Check the settings
foreach name {FLOW_CORNER FLOW_LIB FLOW_ODB FLOW_SDC FLOW_RCX} {
    if { ![info exists ::env($name)] || $::env($name) eq "" } {
        puts stderr "report_corner: $name is not set"
        exit 1
    }
}

# Load one corner, the final database and the constraints
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)

# Time the built tree with the 5 % derate
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report slack and route markers
puts "corner $::env(FLOW_CORNER)"
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
set drc_markers 0
foreach category [[ord::get_db_block] getMarkerCategories] {
    incr drc_markers [$category getMarkerCount]
}
puts "route markers $drc_markers"

# Report each limit's worst pin, every pin over a limit and the unconstrained endpoints. A check that
# finds nothing prints nothing, so each report gets a section line of its own.
puts "section limits"
report_check_types -max_slew -max_capacitance -max_fanout -digits 3
puts "section violators"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3
puts "section unconstrained"
check_setup -verbose -unconstrained_endpoints
puts "section end"

# Report the worst paths
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
