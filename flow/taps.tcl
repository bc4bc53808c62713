read_liberty $env(FLOW_LIBERTY)
read_verilog $env(FLOW_NETLIST)
link_design phasegen
read_spef $env(FLOW_SPEF)

# The clock enters as data here, so that every arrival down the line is a path from the pin.
create_clock -name virtual -period 1000
set_input_delay 0 -clock virtual [get_ports clk]
set_output_delay 0 -clock virtual [all_outputs]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# TAPS
# The line is walked from tap_0 by its connections, so that any cell that the flow put into it
# ends the walk. A tap is a node that also feeds the decode.
proc delay_load { net } {
  foreach load [get_pins -of_objects $net -filter "direction == input"] {
    set cell [get_cells -of_objects $load]
    if { [get_property $cell ref_name] == "sg13g2_dlygate4sd3_1" } {
      return $cell
    }
  }
  return ""
}

proc feeds_decode { net } {
  set loads [get_pins -of_objects $net -filter "direction == input"]
  return [expr { [llength $loads] > 1 || [delay_load $net] == "" }]
}

set pin [get_pins tap_0/X]
set taps [list $pin]
set cells 0
while { [set cell [delay_load [get_nets -of_objects $pin]]] != "" } {
  incr cells
  set pin [get_pins -of_objects $cell -filter "direction == output"]
  if { [feeds_decode [get_nets -of_objects $pin]] } {
    lappend taps $pin
  }
}
puts "delay cells $cells"
foreach tap $taps {
  puts "tap [get_full_name $tap]"
}

# ARRIVALS
set last [lindex $taps end]
foreach edge {rise fall} {
  foreach delay {min max} {
    report_checks -${edge}_from [get_ports clk] -through $last -path_delay $delay \
      -format json > $env(FLOW_OUT)/taps_${edge}_${delay}.json
  }
}
