thd: distortion of the high range at 250 mVrms differential output and 1 kHz, path L held
.include fixture.inc
xdut vdd 0 vmic micp micn outp outn ibias clk rst_n range trim2 trim1 trim0 preamp

* The AC run keeps its operating point (keepopinfo) for the finished-state check.
.options keepopinfo

.control
* LEVEL FROM THE MEASURED GAIN
ac lin 1 1k 1k
let amplitude = 0.25*sqrt(2)/abs(v(outp)-v(outn))
print amplitude
set amplitude_v = "$&amplitude"
setplot previous
let settle_v = v(xdut.settle)
let range_hi_v = v(xdut.range_hi)
print settle_v range_hi_v
if settle_v > v(vdd)/2 | abs(range_hi_v - v(range)) > v(vdd)/2
  echo "Error: the phase generator is not in its finished state"
end
alterparam sig_amp = $amplitude_v
alterparam hold_ac = 0
alterparam hold_tran = 1
alterparam hold_inductance = 1
alterparam hold_bypass = 1
reset

tran 2u 3m 0 2u
let vdiff = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd_wave.txt vdiff
.endc
.end
