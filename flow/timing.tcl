# Sign-off timing of the routed design at one Liberty corner

set results $::env(RESULTS)
read_liberty $::env(LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_cmd_units -time ns

# derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# list what is not timed
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# figures for the report
puts "corner $::env(CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
