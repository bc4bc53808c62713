model_held: noise and offset with path L held, offset and loop gain at 1 kHz with path R held
.include fixture.inc
.param probe_v=0 probe_i=0

* Middlebrook's double injection between each output and its feedback side, as in diff_loop.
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
set wr_singlescale
set wr_vecnames

* PATH L: NOISE AND OFFSET
* PSP gives no credit for the switching, so this is the noise of path L alone.
noise v(outp,outn) vsig dec 20 20 20k
setplot previous
wrdata noise_density.txt inoise_spectrum
setplot previous
let settle_v = v(xdut.settle)
let range_hi_v = v(xdut.range_hi)
print settle_v range_hi_v
if settle_v > v(vdd)/2 | abs(range_hi_v - v(range)) > v(vdd)/2
  echo "Error: the phase generator is not in its finished state"
end
let offset_l = v(outp)-v(outn)
let common_mode = (v(outp)+v(outn))/2
print offset_l common_mode

* PATH R: OFFSET AND LOOP GAIN
alterparam clock_low = 1
alterparam clock_high = 1
alterparam sig_ac = 0
alterparam probe_v = 1
reset
ac lin 1 1k 1k
let voltage_ratio = -(v(outp)-v(outn))/(v(probe_p)-v(probe_n))
set voltage_plot = $curplot
setplot previous
let settle_r = v(xdut.settle)
let range_hi_r = v(xdut.range_hi)
print settle_r range_hi_r
if settle_r > v(vdd)/2 | abs(range_hi_r - v(range)) > v(vdd)/2
  echo "Error: the phase generator is not in its finished state"
end
let offset_r = v(outp)-v(outn)
print offset_r
alter vinject_p ac=0
alter vinject_n ac=0
alter iinject_p ac=0.5
alter iinject_n ac=-0.5
ac lin 1 1k 1k
let current_ratio = (i(vinject_p)-i(vinject_n))/(i(vsense_p)-i(vsense_n))
let voltage_ratio = {$voltage_plot}.voltage_ratio
let loop_gain = (voltage_ratio*current_ratio-1)/(voltage_ratio+current_ratio+2)
let loop_re = real(loop_gain)
let loop_im = imag(loop_gain)
print loop_re loop_im
.endc
.end
