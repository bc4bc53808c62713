noise: input-referred noise of the high range with path L held, A-weighted by the post script
.include fixture.inc
xdut vdd 0 vmic micp micn outp outn ibias clk rst_n range trim2 trim1 trim0 preamp

.control
op
let settle_v = v(xdut.settle)
let range_hi_v = v(xdut.range_hi)
print settle_v range_hi_v
if settle_v > v(vdd)/2 | abs(range_hi_v - v(range)) > v(vdd)/2
  echo "Error: the phase generator is not in its finished state"
end

* PSP gives no credit for the switching, so this is the noise of path L alone.
noise v(outp,outn) vsig dec 50 20 20k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt inoise_spectrum
.endc
.end
