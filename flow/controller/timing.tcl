# Sign-off timing at one Liberty corner
read_liberty $::env(LIBERTY)
read_verilog $::env(WORK)/signoff/controller.v
link_design controller
read_sdc $::env(PROJECT_ROOT)/flow/controller/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $::env(WORK)/signoff/controller.spef

# report every check type, then the worst paths
check_setup -verbose
report_check_types -max_delay -min_delay -recovery -removal -clock_gating_setup -clock_gating_hold -max_slew -max_capacitance -max_fanout
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}

puts "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -min]]"
