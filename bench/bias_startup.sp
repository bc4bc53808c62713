bias_startup: gate bias of the input stage from the supply and microphone bias ramps, clock held low, settle asserted
.param vdd=1.2 vmic=3.3
* Gear at reltol=1e-3, as in the start-up bench.
.options reltol=1e-3

.include ../spice/preamp.sp

* RAMPED SUPPLIES AND BIAS
* Same ramps as the start-up bench: vdd in 10 us, vmic in 100 us, ibias from 10 to 20 us.
vdd_source vdd 0 pwl(0 0 10u {vdd})
vmic_source vmic 0 pwl(0 0 100u {vmic})
ibias_sink ibias 0 pwl(0 0 10u 0 20u 1u)
rbias_out ibias 0 1g
cbias_out ibias 0 1p

* STEPS DURING THE SUPPLY RAMP
* The corners of this source force 25 ns steps until 12 us. With only the 100 ns maximum step,
* slow_cold stopped with "timestep too small" near 4 us, where the phase generator's latches
* resolve at 0.44 V of supply.
vramp_marks ramp_marks 0 pulse(0 1m 0 25n 25n 25n 100n 120)
rramp_marks ramp_marks 0 1k

* LOGIC INPUTS, CLOCK HELD LOW
* Without clock edges the settle count never ends, so every settle switch stays on.
vclock clock_drive 0 0
rclock clock_drive clk 1k
vreset reset_drive 0 pwl(0 0 20u 0 20.005u {vdd})
rreset reset_drive rst_n 1k
vrange range_drive 0 {vdd}
rrange range_drive range 1k
vtrim2 trim2_drive 0 {vdd}
rtrim2 trim2_drive trim2 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* MICROPHONE, DUMMY AND LOAD
cmic micp 0 2p
cdummy micn 0 2p
xdut vdd 0 vmic micp micn outp outn ibias clk rst_n range trim2 trim1 trim0 preamp
cload_p outp 0 2p
cload_n outn 0 2p

.control
save outp outn xdut.xcore.xamp.tn xdut.xcore.xamp.tp xdut.xcore.servo_n xdut.xcore.servo_p xdut.settle
+ xdut.xcore.xamp.target_n xdut.xcore.xamp.target_p
tran 100n 300u 0 100n
let settle_v = v(xdut.settle)
meas tran settle_end find settle_v at=300u
print settle_end

* SETTLING OF BOTH TAIL NODES
* Each tail must settle within 5 mV of its own final level and end within 10 mV of the target
* that its servo holds, so that a servo stuck at a rail fails. The figure is the later of the
* last exit from either band, and a tail still outside the target band at the end of the
* record gives the record's length.
meas tran tail_n_end find v(xdut.xcore.xamp.tn) at=300u
meas tran tail_p_end find v(xdut.xcore.xamp.tp) at=300u
meas tran target_n_end find v(xdut.xcore.xamp.target_n) at=300u
meas tran target_p_end find v(xdut.xcore.xamp.target_p) at=300u
let tail_n_error_mv = 1000*(tail_n_end-target_n_end)
let tail_p_error_mv = 1000*(tail_p_end-target_p_end)
let own_error = max(abs(v(xdut.xcore.xamp.tn)-tail_n_end), abs(v(xdut.xcore.xamp.tp)-tail_p_end))
let target_error = max(abs(v(xdut.xcore.xamp.tn)-v(xdut.xcore.xamp.target_n)), abs(v(xdut.xcore.xamp.tp)-v(xdut.xcore.xamp.target_p)))
meas tran own_settled when own_error=5m cross=last
let bias_settle_us = 300
if max(abs(tail_n_error_mv), abs(tail_p_error_mv)) < 10
  meas tran target_settled when target_error=10m cross=last
  let bias_settle_us = 1e6*max(own_settled, target_settled)
else
  echo "A tail node ends outside 10 mV of its target"
end
let output_cm_end = (v(outp)+v(outn))/2
meas tran output_cm_v find output_cm_end at=300u
print tail_n_end tail_p_end target_n_end target_p_end tail_n_error_mv tail_p_error_mv bias_settle_us output_cm_v
set wr_singlescale
set wr_vecnames
wrdata bias_startup_wave.txt v(xdut.xcore.xamp.tn) v(xdut.xcore.xamp.tp) output_cm_end v(xdut.xcore.servo_n) v(xdut.xcore.servo_p)
.endc
.end
