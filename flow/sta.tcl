# ----------------------------------------------------------------------------------------------------------------
# sta.tcl  Routed trim register, one corner, worst slacks
# ----------------------------------------------------------------------------------------------------------------

# inputs from run_flow.sh

set results $::env(QUARAIL_RESULTS)
set corner  $::env(QUARAIL_CORNER)

# one corner loaded, as at sign-off
read_db    $results/6_final.odb
read_liberty $::env(QUARAIL_LIB)
set ::clock_tree_built 1
read_sdc   $::env(QUARAIL_SDC)
read_spef  $results/6_final.spef
set_propagated_clock [all_clocks]

# paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures
puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
