# Column logic final reports

# Load the routed block at one corner
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(PROJECT_ROOT)/flow/column_logic.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# Report the worst paths and slacks
puts "corner $::env(CORNER)"
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Count antenna violations once
if { $::env(CORNER) == "slow" } {
    check_antennas -report_file $::env(REPORTS)/final_antennas.log
}
