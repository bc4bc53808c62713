model_res: small-signal R_F and R_B of the pseudo-resistor block at its operating point, settle low
.param vdd=1.2 vmic=3.3

.include ../spice/pseudo_res.sp

vdd_source vdd 0 {vdd}
vmic_source vmic 0 {vmic}
vsettle settle 0 0

* One end of each pseudo-resistor is driven, the other end is held at the same level, and the
* current of the holding source is the device's alone. The node shunt of the options lands on
* the driven end, whose source supplies it, so it stays out of the figure.
vmic_p micp 0 dc {vmic} ac 1
vmic_n micn 0 {vmic}
vin_p inp 0 dc {vdd/2} ac 1
vin_n inn 0 {vdd/2}
vout_p outp 0 {vdd/2}
vout_n outn 0 {vdd/2}
vbias_n bn 0 {vdd/2+0.06}
vbias_p bp 0 {vdd/2-0.13}
xres vdd 0 vmic settle micp micn inp inn outp outn bn bn bp bp bn bn bp bp pseudo_res
.nodeset v(xres.settle_hv)=0 v(xres.settle_hv_b)={vmic} v(xres.settle_b)={vdd}

.control
set wr_singlescale
set wr_vecnames
ac dec 1 1m 10m
let rf_p = i(vout_n)
let rb_p = i(vmic_source)
wrdata res_f.txt rf_p
wrdata res_b.txt rb_p

* Capacitance that the block hangs on the microphone node. At fast_hot R_B passes a tenth of
* the node's current at 1 kHz, so the capacitance is taken where the conductance is negligible.
ac lin 3 100k 200k
let mic_p = -i(vmic_p)
wrdata res_mic.txt mic_p
.endc
.end
