highpass: low-frequency corner of both ranges from 1 uHz, path L held
.include fixture.inc
xdut vdd 0 vmic micp micn outp outn ibias clk rst_n range trim2 trim1 trim0 preamp

* Each AC run keeps its operating point (keepopinfo) for the finished-state check.
.options keepopinfo

.control
set wr_singlescale
set wr_vecnames
foreach level 1 0
  alterparam range = $level
  reset
  ac dec 10 1u 10k
  let gain_db = db(v(outp)-v(outn))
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
    wrdata highpass_high.txt gain_db
  else
    wrdata highpass_low.txt gain_db
  end
end
.endc
.end
