startup: from the supply and microphone bias ramps to a settled output, then a 20 kHz tone after the settle release, clock running, 0.3 ms
.param vdd=1.2 vmic=3.3
* Gear with 400 ps steps forced around every clock edge passes the kit's cells' edges;
* trapezoidal steps with a loose trtol skipped the delay line. At reltol=1e-3 mismatch sample 2
* stopped with "timestep too small" at the clock edge after the settle release, so this deck
* runs at 5e-4.
.options reltol=5e-4
.include ../build/bench/edges.inc

.include ../spice/preamp.sp

* RAMPED SUPPLIES AND BIAS
* The bias current ramps after the supply. An ideal sink ramping with vdd asked more than the
* bias diode can pass below its threshold, and slow_cold stopped at 4.1 us at node ibias.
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

* STEPS AT THE RESET RELEASE
* The release of rst_n at 20 us falls between clock edges, where no other source forces a step.
* At slow_cold the run stopped there with "timestep too small" at node clk, so this source forces
* 400 ps steps from 5 ns before to 15 ns after it.
vreset_marks reset_marks 0 pulse(0 1m 19.995u 100p 100p 100p 400p 50)
rreset_marks reset_marks 0 1k

* LOGIC INPUTS, 1 KOHM SOURCE, 5 NS EDGES
* The clock starts two periods after the supply ramp, on the grid of build/bench/edges.inc. Edges
* during the ramp stopped slow_cold with "timestep too small" while vdd was near 0.4 V.
vclock clock_drive 0 pulse(0 {vdd} 17.857u 5n 5n 3.5664u 7.1429u)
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
* The tone starts at 200 us, 54 us after the settle release, and runs two periods. With the tone
* at 160 us the settled output was judged only 14 us after the release.
vsig sig 0 dc 0 sin(0 10m 20k 200u)
cmic sig micp 2p
cdummy micn 0 2p
xdut vdd 0 vmic micp micn outp outn ibias clk rst_n range trim2 trim1 trim0 preamp
cload_p outp 0 2p
cload_n outn 0 2p

.control
save outp outn vmic xdut.xcore.xres.settle_hv xdut.xcore.xres.settle_hv_b
tran 100n 0.3m 0 100n
let vdiff = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt vdiff vcm
wrdata tone_wave.txt vdiff

* SETTLE RELEASE AT THE VMIC LEVEL
* A level shifter that never flips leaves settle_hv at vmic and the tone at -40 dB or less.
meas tran release_time when v(xdut.xcore.xres.settle_hv)=1.65 fall=last
let release_us = 1e6*release_time
meas tran settle_hv_end avg v(xdut.xcore.xres.settle_hv) from=0.19m to=0.2m
meas tran settle_hv_b_end avg v(xdut.xcore.xres.settle_hv_b) from=0.19m to=0.2m
meas tran vmic_end avg v(vmic) from=0.19m to=0.2m
print release_us settle_hv_end settle_hv_b_end
if settle_hv_end > 0.3 | settle_hv_b_end < vmic_end - 0.3
  echo "Error: the vmic-level settle node did not leave its settle level"
end
rusage time
.endc
.end
