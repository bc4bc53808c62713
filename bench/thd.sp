thd: distortion of the high range at 250 mVrms differential output and 1 kHz, path L held, settle released through the circuit's own switches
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

* SETTLE RELEASE, THEN THE TONE
* The transient starts in settle, with every teraohm node held by its own settle switch and no
* holder of the fixture closed. Settle falls at 10 us, the tone starts at 25 us and the
* distortion is taken over the last whole period, from 50 us.
alterparam sig_amp = $amplitude_v
alterparam sig_delay = 25u
alterparam settled = 0
alterparam release_at = 10u
alterparam hold_ac = 0
alterparam hold_tran = 0
alterparam hold_inductance = 1
alterparam hold_bypass = 1
reset
save outp outn vdd xdut.settle xdut.xcore.xres.settle_hv
tran 2u 1.05m 0 2u
let vdiff = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd_wave.txt vdiff

meas tran settle_start find v(xdut.settle) at=5u
meas tran settle_hv_start find v(xdut.xcore.xres.settle_hv) at=5u
meas tran settle_hv_end avg v(xdut.xcore.xres.settle_hv) from=40u to=50u
print settle_start settle_hv_start settle_hv_end
if settle_start < v(vdd)[0]/2 | settle_hv_start < 1.65 | settle_hv_end > 0.3
  echo "Error: settle was not held and then released"
end
.endc
.end
