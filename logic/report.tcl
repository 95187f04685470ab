# Routed timing of the dsm decimator at one corner

read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# worst slacks, with the SDC's 5 % derates
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# worst hold path
set worst [lindex [find_timing_paths -path_delay min -group_path_count 1 -sort_by_slack] 0]
if {$worst ne ""} {
    puts "worst hold start [get_full_name [get_property $worst startpoint]]"
    puts "worst hold end [get_full_name [get_property $worst endpoint]]"
    puts "worst hold slack [get_property $worst slack]"
}

# electrical checks
# sta::max_fanout_violation_count crashes (signal 11) in a session whose fanouts have not been
# checked yet, so report_check_types runs first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "violations max_slew [sta::max_slew_violation_count]"
puts "violations max_capacitance [sta::max_capacitance_violation_count]"
puts "violations max_fanout [sta::max_fanout_violation_count]"
