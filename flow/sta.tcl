# ovf_ctrl slack at one corner
read_liberty $::env(OVF_LIB)
read_db $::env(OVF_ODB)
read_sdc $::env(OVF_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(OVF_SPEF)

# checks that must print nothing
puts "ovf: check_setup begin"
check_setup -verbose
puts "ovf: check_setup end"
report_parasitic_annotation

# paths
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures
puts "ovf: setup_slack_ns [format %.4f [worst_slack -max]]"
puts "ovf: hold_slack_ns [format %.4f [worst_slack -min]]"
