system: whole circuit with the clock running, trim search, then 0.25 ms of a 1 kHz tone in each range
.include fixture.inc
xdut vdd 0 vmic micp micn outp outn ibias clk rst_n range trim2 trim1 trim0 preamp
.param clock_high=1 sig_amp=10m
* Gear at reltol=1e-3 with 400 ps steps forced around every clock edge passes the kit's cells'
* edges; trapezoidal steps with a loose trtol skipped the delay line.
.options reltol=1e-3
.include ../build/bench/edges.inc

.control
* TRIM SEARCH, HIGH RANGE
* The operating point takes the clock at its low level, so the search runs on path L.
set best_code = 4
set best_error = 100
let code_try = 0
while code_try < 8
  alterparam code = $&code_try
  reset
  ac lin 1 1k 1k
  let error_now = abs(db(v(outp)-v(outn)) - 9.6)
  if error_now < $best_error
    set best_error = "$&error_now"
    set best_code = "$&code_try"
  end
  let code_try = code_try + 1
end
echo trim code $best_code
alterparam code = $best_code
alterparam hold_ac = 0
alterparam hold_tran = 1
alterparam hold_inductance = 1
alterparam hold_bypass = 1

* TONE IN EACH RANGE
* Each clock edge costs 10 to 20 s of CPU, so each range runs 0.25 ms and the post script fits
* the tone by least squares from 50 us on.
set wr_singlescale
set wr_vecnames
foreach level 1 0
  alterparam range = $level
  reset
  save outp outn xdut.settle xdut.range_hi
  tran 100n 0.25m 0 100n
  let vdiff = v(outp)-v(outn)
  if $level = 1
    wrdata system_high.txt vdiff
  else
    wrdata system_low.txt vdiff
  end
  meas tran settle_max max v(xdut.settle) from=0 to=0.25m
  meas tran range_hi_min min v(xdut.range_hi) from=0 to=0.25m
  meas tran range_hi_max max v(xdut.range_hi) from=0 to=0.25m
  if settle_max > 0.5 | range_hi_max - range_hi_min > 0.5
    echo "Error: settle or range_hi moved during the tone"
  end
  rusage time
end
.endc
.end
