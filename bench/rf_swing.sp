rf_swing: shift of each input node's DC level from its output's under a full-scale 1 kHz swing
.param swing=0.28 offset=0.03

vdd_source vdd 0 {vdd}
vmic_source vmic 0 {vmic}
vsettle settle 0 0

* OUTPUTS
* Full scale is the output range at 1.08 V, 0.28 V each way about vdd/2. Each side also carries
* half the differential offset that the output_offset row allows, so that one input node sits
* above the quiet node and the other below it.
voutn outn 0 dc {vdd/2+offset/2} sin({vdd/2+offset/2} {swing} 1k)
voutp outp 0 dc {vdd/2-offset/2} sin({vdd/2-offset/2} {-swing} 1k)

* INPUT NODES
* In the loop each input node is a virtual ground, so its whole capacitance is taken to ground:
* C_s 1.5 pF, C_F 0.5 pF, the unused C_F sub-arrays 1.0 pF, both C_G branches 1.4 pF and the
* 0.3 pF wire load.
cin_p inp 0 4.7p
cin_n inn 0 4.7p

* R_B AND R_G ENDS
* No signal reaches them, so each pseudo-resistor has both ends on its bias.
vbn bn 0 {vdd/2+0.06}
vbp bp 0 {vdd/2-0.13}

xres vdd 0 vmic settle vmic vmic inp inn outp outn bn bn bp bp bn bn bp bp pseudo_res
.nodeset v(xres.settle_hv)=0 v(xres.settle_hv_b)={vmic} v(xres.settle_b)={vdd}

* DC HOLDERS
* Each input node starts at its output's level and is let go 1 ns later.
.model holder sw vt=0.5 vh=0.1 ron=1 roff=1e20
vhold hold 0 pulse(1 0 1n 1n 1n 1k 2k)
shold_p outn inp hold 0 holder
shold_n outp inn hold 0 holder

* The average current through R_F is picoamperes, so abstol sits far below it, and the
* configuration's node shunt (gshunt) is set back to zero.
.options abstol=1e-15 gshunt=0
.save v(inp) v(inn) v(outp) v(outn)

.control
tran 10u 300m 0 10u
meas tran inp_late avg v(inp) from=290m to=300m
meas tran inn_late avg v(inn) from=290m to=300m
meas tran outn_late avg v(outn) from=290m to=300m
meas tran outp_late avg v(outp) from=290m to=300m
meas tran inp_early avg v(inp) from=240m to=250m
meas tran inn_early avg v(inn) from=240m to=250m
let shift_p_mv = 1000*(inp_late - outn_late)
let shift_n_mv = 1000*(inn_late - outp_late)
let rf_shift_mv = max(abs(shift_p_mv), abs(shift_n_mv))
let drift_mv = 1000*max(abs(inp_late - inp_early), abs(inn_late - inn_early))
print shift_p_mv shift_n_mv rf_shift_mv drift_mv
.endc
.end
