system: whole circuit with the clock running, trim search, then 0.3 ms of a 1 kHz tone in each range
.include fixture.inc
xdut vdd 0 vmic micp micn outp outn ibias clk rst_n range trim2 trim1 trim0 preamp
.param clock_high=1 sig_amp=30m
* Gear at reltol=1e-3 with 400 ps steps forced around every clock edge passes the kit's cells'
* edges; trapezoidal steps with a loose trtol skipped the delay line.
.options reltol=1e-3
.include ../build/bench/edges.inc

.control
* TRIM SEARCH, HIGH RANGE
* The operating point takes the clock at its low level, so the search runs on path L.
* The gain falls as the code rises, so the search walks from code 4 towards 9.6 dB and stops
* where the error grows again. The loop vector is made before the first analysis, so that it
* lives in the constant plot and survives the plots of later analyses.
let code_try = 4
alterparam code = 4
reset
ac lin 1 1k 1k
let error_now = abs(db(v(outp)-v(outn)) - 9.6)
set best_error = "$&error_now"
set best_code = 4
set step = -1
if db(v(outp)-v(outn)) > 9.6
  set step = 1
end
let code_try = code_try + $step
while code_try >= 0 & code_try <= 7
  alterparam code = $&code_try
  reset
  ac lin 1 1k 1k
  let error_now = abs(db(v(outp)-v(outn)) - 9.6)
  if error_now < $best_error
    set best_error = "$&error_now"
    set best_code = "$&code_try"
    let code_try = code_try + $step
  else
    let code_try = -1
  end
end
echo trim code $best_code
alterparam code = $best_code
alterparam hold_ac = 0
alterparam hold_tran = 1
alterparam hold_inductance = 1
alterparam hold_bypass = 1

* TONE IN EACH RANGE
* Clock edges set the cost, so each range runs 0.3 ms, a quarter of the tone's period. The post
* script averages over each clock period and fits the tone with an offset and a linear drift from
* 50 us on, and prints the drift.
set wr_singlescale
set wr_vecnames
foreach level 1 0
  alterparam range = $level
  reset
  save outp outn xdut.settle xdut.range_hi
  tran 100n 0.3m 0 100n
  let vdiff = v(outp)-v(outn)
  if $level = 1
    wrdata system_high.txt vdiff
  else
    wrdata system_low.txt vdiff
  end
  meas tran settle_max max v(xdut.settle) from=0 to=0.3m
  meas tran range_hi_min min v(xdut.range_hi) from=0 to=0.3m
  meas tran range_hi_max max v(xdut.range_hi) from=0 to=0.3m
  if settle_max > 0.5 | range_hi_max - range_hi_min > 0.5
    echo "Error: settle or range_hi moved during the tone"
  end
  rusage time
end
.endc
.end
