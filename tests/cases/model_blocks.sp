* Generates model_cap.txt, model_cap_swapped.txt and model_conductance.txt for tests/test_model.py
* (run ngspice -b model_blocks.sp here): 0.5 pF, and 33 TOhm with 4 fF, each driven by 1 V AC
* into a held node, as in the model's block decks
vdrive in 0 dc 0.6 ac 1
c1 in held 0.5p
vheld held 0 0.6
vdrive2 in2 0 dc 3.3 ac 1
r2 in2 held2 33t
c2 in2 held2 4f
vheld2 held2 0 3.3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 3 1k 2k
let cf_p = i(vheld)
let cf_swapped = -i(vheld)
wrdata model_cap.txt cf_p
wrdata model_cap_swapped.txt cf_swapped
ac dec 1 1m 10m
let rb_p = i(vheld2)
wrdata model_conductance.txt rb_p
.endc
.end
