model_thd: transfer of the high range over the rising quarter of a 1 kHz sine, path L held
.include fixture.inc
xdut vdd 0 vmic micp micn outp outn ibias clk rst_n range trim2 trim1 trim0 preamp

* sig_amp drives the output to about twice the peak of 250 mVrms. The holders are released
* 1 ns after the start, as in the thd deck.
.param hold_ac=0 hold_tran=1 hold_inductance=1 hold_bypass=1 sig_ac=0 sig_amp=0.17
.save sig outp outn vdd range xdut.settle xdut.range_hi

.control
tran 2u 750u 0 2u
let settle_v = v(xdut.settle)[0]
let range_hi_v = v(xdut.range_hi)[0]
print settle_v range_hi_v
if settle_v > v(vdd)[0]/2 | abs(range_hi_v - v(range)[0]) > v(vdd)[0]/2
  echo "Error: the phase generator is not in its finished state"
end
let vdiff = v(outp)-v(outn)
let vin = v(sig)
set wr_singlescale
set wr_vecnames
wrdata transfer.txt vin vdiff
.endc
.end
