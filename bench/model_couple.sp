model_couple: C_C and C_G of the coupling block alone, AC from 1 to 2 kHz
.param vdd=1.2 vmic=3.3
.include ../spice/couple.sp

* Microphone nodes driven, every other node held at its working level.
vmic_p micp 0 dc {vmic} ac 1
vmic_n micn 0 dc {vmic} ac 1
vin_p inp 0 {vdd/2}
vin_n inn 0 {vdd/2}
vgate_np gnp 0 {vdd/2+0.06}
vgate_nn gnn 0 {vdd/2+0.06}
vgate_pp gpp 0 {vdd/2-0.13}
vgate_pn gpn 0 {vdd/2-0.13}
xcouple micp micn inp inn gnp gnn gpp gpn couple

.control
set wr_singlescale
set wr_vecnames
ac lin 3 1k 2k
let cc_p = i(vin_p)
let cc_n = i(vin_n)
wrdata couple_p.txt cc_p
wrdata couple_n.txt cc_n

* gate branches, driven from the input node
alter vmic_p ac=0
alter vmic_n ac=0
alter vin_p ac=1
ac lin 3 1k 2k
let cg_n = i(vgate_np)
let cg_p = i(vgate_pp)
wrdata couple_gn.txt cg_n
wrdata couple_gp.txt cg_p
.endc
.end
