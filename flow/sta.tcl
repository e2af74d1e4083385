read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design lskrect_ctrl
read_spef $env(SPEF)
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CHECKS
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "worst_setup_ns = [format %.3f [worst_slack -max]]"
puts "worst_hold_ns = [format %.3f [worst_slack -min]]"
