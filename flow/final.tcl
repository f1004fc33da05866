# ONE CORNER
# Only one Liberty is loaded, so every path is timed with that corner's delays alone.
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min -digits 4 -fields {slew cap}

# ANTENNAS
check_antennas
