# worst slacks of the routed controller at one corner

read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(CONSTRAINTS)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

# every path must be constrained
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

puts [format "corner %s setup %.4f" $::env(CORNER_NAME) [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "corner %s hold %.4f" $::env(CORNER_NAME) [sta::time_sta_ui [sta::worst_slack_cmd min]]]
