gain: 1 kHz gain of both ranges on both paths after the trim search
.include fixture.inc
xdut vdd 0 vmic micp micn outp outn ibias clk rst_n range trim2 trim1 trim0 preamp

* Each AC run keeps its operating point (keepopinfo) for the finished-state check.
.options keepopinfo

.control
* TRIM SEARCH, HIGH RANGE, PATH L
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

* BOTH RANGES ON BOTH PATHS
* Each analysis starts a new plot, so the worst error is carried in a variable.
set worst_error = 0
foreach path 0 1
  foreach level 1 0
    alterparam clock_low = $path
    alterparam clock_high = $path
    alterparam range = $level
    reset
    ac lin 1 1k 1k
    set gain_plot = $curplot
    setplot previous
    let settle_v = v(xdut.settle)
    let range_hi_v = v(xdut.range_hi)
    print settle_v range_hi_v
    if settle_v > v(vdd)/2 | abs(range_hi_v - v(range)) > v(vdd)/2
      echo "Error: the phase generator is not in its finished state"
    end
    setplot $gain_plot
    if $level = 1
      let high_db = db(v(outp)-v(outn))
      print high_db
      let error_now = abs(high_db - 9.6)
    else
      let low_db = db(v(outp)-v(outn))
      print low_db
      let error_now = abs(low_db)
    end
    if error_now > $worst_error
      set worst_error = "$&error_now"
    end
  end
end
let error_db = $worst_error
print error_db
.endc
.end
