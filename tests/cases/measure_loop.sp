* Generates measure_loop.txt for tests/test_measure.py (run ngspice -b measure_loop.sp here)
* Two-pole loop gain, 1000 with poles at 1 kHz and 1 MHz
.param rp=1k pi=3.141592653589793
vin in 0 dc 0 ac 1
e1 a 0 in 0 1000
r1 a b {rp}
c1 b 0 {1/(2*pi*1k*rp)}
e2 c 0 b 0 1
r2 c d {rp}
c2 d 0 {1/(2*pi*1meg*rp)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10 100meg
let loop_gain = v(d)
wrdata measure_loop.txt loop_gain
.endc
.end
