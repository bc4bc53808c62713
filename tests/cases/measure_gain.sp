* Generates measure_gain.txt for tests/test_measure.py (run ngspice -b measure_gain.sp here)
* First-order high-pass at 10 Hz
.param cc=1u pi=3.141592653589793
vin in 0 dc 0 ac 1
c1 in out {cc}
r1 out 0 {1/(2*pi*10*cc)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 10k
wrdata measure_gain.txt db(v(out))
.endc
.end
