# The clock also enters the delay line through tap_0, and the tree builder follows it down the
# line, buffers every tap and then crashes on the output drivers. Every net but the registers'
# clocks is skipped, so the line keeps its own cells and wiring.
set line_nets {}
foreach net [get_nets *] {
  set name [get_full_name $net]
  if { $name ni {clk count_clk} } {
    lappend line_nets $name
  }
}
set_cts_config -skip_nets $line_nets
