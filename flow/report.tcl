# one corner a session, so that no clock latency mixes two corners
set corner $::env(IKABIN_CORNER)
set results $::env(IKABIN_RESULTS)
set libraries {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/[dict get $libraries $corner]
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(IKABIN_SDC)
set_propagated_clock [all_clocks]

# paths
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay max -from [get_ports {compp compn}] -format full_clock_expanded -digits 3
report_checks -path_delay max -to [get_ports {sample swp_b[*] swn_b[*]}] -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_arrival [get_ports compclk]
report_clock_latency

# figures
puts "setup_slack_${corner}_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.3f [sta::worst_slack -min]]"
puts "slew_violations_${corner} = [sta::max_slew_violation_count]"
puts "capacitance_violations_${corner} = [sta::max_capacitance_violation_count]"
puts "fanout_violations_${corner} = [sta::max_fanout_violation_count]"
puts "antenna_violations = [check_antennas]"
