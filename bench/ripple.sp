ripple: differential output ripple at the clock frequency from swapping paths, no input, settle finished, 4 clock periods
.include fixture.inc
xdut vdd 0 vmic micp micn outp outn ibias clk rst_n range trim2 trim1 trim0 preamp
.param clock_high=1 hold_ac=0 hold_tran=1 hold_inductance=1 hold_bypass=1 sig_ac=0
* With gear and the default tolerances the kit's cells stop ngspice at a falling clock edge.
* Trapezoidal steps with trtol=1 and a charge tolerance of 1 pC pass every edge in about 200 steps.
.options method=trap trtol=1 chgtol=1e-12

.control
save outp outn
tran 100n 30u 0 100n
let vdiff = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata ripple_wave.txt vdiff
.endc
.end
