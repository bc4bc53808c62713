set clk_period 7142.857

create_clock -name clk -period $clk_period [get_ports clk]

# rst_n is asserted asynchronously and released through the reset synchroniser, and range is
# sampled by its own two-stage synchroniser, so neither has a timed path from outside.
set_false_path -from [get_ports {rst_n range}]

set_timing_derate -late 1.05
set_timing_derate -early 0.95
