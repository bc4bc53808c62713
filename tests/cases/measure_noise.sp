* Generates measure_noise.txt for tests/test_measure.py (run ngspice -b measure_noise.sp here)
* Input noise density squared is 4kT (rs + (rs^2 + 1/(2 pi f c1)^2) / r1), at 27 C
vin in 0 dc 0 ac 1
rs in a 10k
c1 a out 10n
r1 out 0 100k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vin dec 10 20 20k
setplot noise1
wrdata measure_noise.txt inoise_spectrum
.endc
.end
