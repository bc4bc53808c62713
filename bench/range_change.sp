range_change: offset after a range change at the peak of a 1 kHz tone, both directions, path L held
.include fixture.inc
xdut vdd 0 vmic micp micn outp outn ibias clk rst_n range trim2 trim1 trim0 preamp

.control
* LEVEL FROM THE MEASURED GAIN
op
let vdd_level = v(vdd)
let settle_v = v(xdut.settle)
let range_hi_v = v(xdut.range_hi)
let output_cm_mv = 500*(v(outp)+v(outn)-vdd_level)
print settle_v range_hi_v output_cm_mv
if settle_v > vdd_level/2 | range_hi_v < vdd_level/2
  echo "Error: the phase generator is not in its finished state in the high range"
end
set vdd_v = "$&vdd_level"
ac lin 1 1k 1k
let amplitude = 0.25*sqrt(2)/abs(v(outp)-v(outn))
print amplitude
set amplitude_v = "$&amplitude"
alterparam sig_amp = $amplitude_v
alterparam hold_ac = 0
alterparam hold_tran = 1
alterparam hold_inductance = 1
alterparam hold_bypass = 1
reset

* RANGE STEPS
* High to low at the tone's first peak, low to high six periods later. With the clock held,
* range_hi cannot follow the pin through the synchroniser, so the keepers of both range
* registers' slave nodes step with the pin. The logic bench covers the synchroniser.
alter @vrange[pwl] = [ 0 $vdd_v 0.25m $vdd_v 0.25005m 0 6.25m 0 6.25005m $vdd_v ]
alter @vkeep_range[pwl] = [ 0 $vdd_v 0.25m $vdd_v 0.25005m 0 6.25m 0 6.25005m $vdd_v ]

* A 10 us step is ample for an offset over whole periods.
save outp outn xdut.range_hi
tran 10u 12.25m 0 10u
meas tran range_hi_low find v(xdut.range_hi) at=5m
meas tran range_hi_high find v(xdut.range_hi) at=12m
let vdiff = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata range_change_wave.txt vdiff
.endc
.end
