cmfb_loop: loop gain of the common-mode feedback, broken at the tail control line, both ranges, path L held
.include fixture.inc
.param probe_v=1 probe_i=0 sig_ac=0

* Middlebrook's double injection between the CMFB amplifier's output and the tail gate it drives.
.subckt preamp_probed vdd vss vmic micp micn outp outn cmfb_out cmfb_in ibias clk rst_n range trim2 trim1 trim0
xphase clk rst_n range park_l park_l_b gate_l gate_l_b drain_l drain_l_b
+ park_r park_r_b gate_r gate_r_b drain_r drain_r_b settle range_hi vdd vss phasegen
xcore vdd vss vmic micp micn outp outn outp outn cmfb_out cmfb_in ibias trim2 trim1 trim0
+ park_l park_l_b gate_l gate_l_b drain_l drain_l_b park_r park_r_b gate_r gate_r_b drain_r drain_r_b settle range_hi
+ preamp_core
.ends preamp_probed
xdut vdd 0 vmic micp micn outp outn control_out control_in ibias clk rst_n range trim2 trim1 trim0 preamp_probed
vinject probe control_out dc 0 ac {probe_v}
iinject 0 probe dc 0 ac {probe_i}
vsense probe control_in 0

.options keepopinfo

.control
* The operating point of each AC run is kept (keepopinfo), and the probe is switched with alter,
* so each range needs two operating points instead of three.
set wr_singlescale
set wr_vecnames
foreach level 1 0
  alterparam range = $level
  reset
  ac dec 20 10 1g
  let voltage_ratio = -v(control_out)/v(probe)
  set voltage_plot = $curplot
  setplot previous
  let settle_v = v(xdut.settle)
  let range_hi_v = v(xdut.range_hi)
  print settle_v range_hi_v
  if settle_v > v(vdd)/2 | abs(range_hi_v - v(range)) > v(vdd)/2
    echo "Error: the phase generator is not in its finished state"
  end
  alter vinject ac=0
  alter iinject ac=1
  ac dec 20 10 1g
  let current_ratio = i(vinject)/i(vsense)
  let voltage_ratio = {$voltage_plot}.voltage_ratio
  let loop_gain = (voltage_ratio*current_ratio-1)/(voltage_ratio+current_ratio+2)
  if $level = 1
    wrdata loop_high.txt loop_gain
  else
    wrdata loop_low.txt loop_gain
  end
  alter vinject ac=1
  alter iinject ac=0
end
.endc
.end
