diff_loop: loop gain of the differential capacitive feedback, both ranges, path L held
.include fixture.inc
.param probe_v=1 probe_i=0 sig_ac=0

* Middlebrook's double injection between each output and its feedback side, driven
* in antiphase, so the two runs give the differential-mode return ratio.
.subckt preamp_probed vdd vss vmic micp micn outp outn fbp fbn ibias clk rst_n range trim2 trim1 trim0
xphase clk rst_n range park_l park_l_b gate_l gate_l_b drain_l drain_l_b
+ park_r park_r_b gate_r gate_r_b drain_r drain_r_b settle range_hi vdd vss phasegen
xcore vdd vss vmic micp micn outp outn fbp fbn vcmfb vcmfb ibias trim2 trim1 trim0
+ park_l park_l_b gate_l gate_l_b drain_l drain_l_b park_r park_r_b gate_r gate_r_b drain_r drain_r_b settle range_hi
+ preamp_core
.ends preamp_probed
xdut vdd 0 vmic micp micn outp outn feed_p feed_n ibias clk rst_n range trim2 trim1 trim0 preamp_probed
vinject_p probe_p outp dc 0 ac {probe_v/2}
vinject_n probe_n outn dc 0 ac {-probe_v/2}
iinject_p 0 probe_p dc 0 ac {probe_i/2}
iinject_n 0 probe_n dc 0 ac {-probe_i/2}
vsense_p probe_p feed_p 0
vsense_n probe_n feed_n 0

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
  let voltage_ratio = -(v(outp)-v(outn))/(v(probe_p)-v(probe_n))
  set voltage_plot = $curplot
  setplot previous
  let settle_v = v(xdut.settle)
  let range_hi_v = v(xdut.range_hi)
  print settle_v range_hi_v
  if settle_v > v(vdd)/2 | abs(range_hi_v - v(range)) > v(vdd)/2
    echo "Error: the phase generator is not in its finished state"
  end
  alter vinject_p ac=0
  alter vinject_n ac=0
  alter iinject_p ac=0.5
  alter iinject_n ac=-0.5
  ac dec 20 10 1g
  let current_ratio = (i(vinject_p)-i(vinject_n))/(i(vsense_p)-i(vsense_n))
  let voltage_ratio = {$voltage_plot}.voltage_ratio
  let loop_gain = (voltage_ratio*current_ratio-1)/(voltage_ratio+current_ratio+2)
  if $level = 1
    wrdata loop_high.txt loop_gain
  else
    wrdata loop_low.txt loop_gain
  end
  alter vinject_p ac=0.5
  alter vinject_n ac=-0.5
  alter iinject_p ac=0
  alter iinject_n ac=0
end
.endc
.end
