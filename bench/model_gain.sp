model_gain: 1 kHz gain of both ranges at one trim code, path L held, for the model's agreement
.include fixture.inc
xdut vdd 0 vmic micp micn outp outn ibias clk rst_n range trim2 trim1 trim0 preamp

* Each AC run keeps its operating point (keepopinfo) for the finished-state check.
.options keepopinfo

.control
foreach level 1 0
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
  else
    let low_db = db(v(outp)-v(outn))
    print low_db
  end
end
.endc
.end
