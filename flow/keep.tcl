# tap_0 and the clock gate are sinks of the clock tree, whose buffers must reach their clock pins,
# so only the line and the output drivers are fixed here.
set drivers [get_cells *_driver]
set line [get_cells -filter "ref_name == sg13g2_dlygate4sd3_1"]
if { $line == {} || $drivers == {} } {
  error "no delay cells or no output drivers in the synthesised netlist"
}
set_dont_touch $drivers
set_dont_touch $line
set_dont_touch [get_nets -of_objects [get_pins -of_objects $line]]
