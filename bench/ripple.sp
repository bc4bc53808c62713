ripple: differential output ripple at the clock frequency from swapping paths, no input, settle finished, 3.5 clock periods
.include fixture.inc
xdut vdd 0 vmic micp micn outp outn ibias clk rst_n range trim2 trim1 trim0 preamp
.param clock_high=1 hold_ac=0 hold_tran=1 hold_inductance=1 hold_bypass=1 sig_ac=0
* Gear at reltol=1e-3 with 400 ps steps forced around every clock edge passes the kit's cells'
* edges; trapezoidal steps with a loose trtol skipped the delay line.
.options reltol=1e-3
.include ../build/bench/edges.inc

.control
save outp outn
tran 100n 25u 0 100n
let vdiff = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata ripple_wave.txt vdiff
.endc
.end
