read_liberty $env(FLOW_LIBERTY)
read_verilog $env(FLOW_NETLIST)
link_design phasegen
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $env(FLOW_SPEF)

set_timing_derate -late 1.05
set_timing_derate -early 0.95

puts "setup_ns [format %.4f [worst_slack -max]]"
puts "hold_ns [format %.4f [worst_slack -min]]"
report_checks -path_delay min_max -group_path_count 1
