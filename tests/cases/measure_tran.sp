* Generates measure_tran.txt for tests/test_measure.py (run ngspice -b measure_tran.sp here)
* 0.5 V at 1 kHz with a 5 mV third harmonic, so THD is 1.00 %
v1 a 0 sin(0 0.5 1k)
v3 out a sin(0 5m 3k)
r1 out 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5u 2m
wrdata measure_tran.txt v(out)
.endc
.end
