# Crusa logic timing at one corner

proc figure { handle name value } {
    if { ![string is double -strict $value] } {
        error "$name is not a number: '$value'"
    }
    puts $handle "$name = $value"
}

# Load the routed design with one corner's Liberty
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set sta_recovery_removal_checks_enabled 1

# Report the worst paths and limits for the log
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# Fail when either check times no path
foreach delay {max min} {
    if { [llength [find_timing_paths -path_delay $delay]] == 0 } {
        error "no $delay path is timed"
    }
}

# Write the corner's figures
set handle [open $::env(FLOW_FIGURES) w]
figure $handle setup_slack_ns [worst_slack -max]
figure $handle hold_slack_ns [worst_slack -min]
figure $handle slew_violations [sta::max_slew_violation_count]
figure $handle capacitance_violations [sta::max_capacitance_violation_count]
figure $handle fanout_violations [sta::max_fanout_violation_count]
figure $handle antenna_violations [check_antennas]
close $handle
