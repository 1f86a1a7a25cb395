read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -violators
check_setup -verbose

puts "setup slack = [format %.4f [worst_slack -max]]"
puts "hold slack = [format %.4f [worst_slack -min]]"
