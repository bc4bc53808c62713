.include inamp.sp
.include cmfb.sp
.include couple.sp
.include pseudo_res.sp
.include cfb.sp
.include ../build/phasegen/phasegen.sp

.subckt preamp vdd vss vmic micp micn outp outn ibias clk rst_n range trim2 trim1 trim0
xphase clk rst_n range park_l park_l_b gate_l gate_l_b drain_l drain_l_b
+ park_r park_r_b gate_r gate_r_b drain_r drain_r_b settle range_hi vdd vss phasegen
xcore vdd vss vmic micp micn outp outn outp outn vcmfb vcmfb ibias trim2 trim1 trim0
+ park_l park_l_b gate_l gate_l_b drain_l drain_l_b park_r park_r_b gate_r gate_r_b drain_r drain_r_b settle range_hi
+ preamp_core
.ends preamp

* The analog core brings the feedback side of each output (fbp, fbn) and both ends of the
* CMFB line (cmfb_out, cmfb_in) out to pins of their own, so that loop-gain benches can break them.
.subckt preamp_core vdd vss vmic micp micn outp outn fbp fbn cmfb_out cmfb_in ibias trim2 trim1 trim0
+ park_l park_l_b gate_l gate_l_b drain_l drain_l_b park_r park_r_b gate_r gate_r_b drain_r drain_r_b settle range_hi

* AMPLIFIER
xamp vdd vss vmic ibias vbn inp inn gnp gnn gpp gpn bnp bnn bpp bpn outp outn cmfb_in
+ servo_n servo_n servo_p servo_p
+ park_l park_l_b gate_l gate_l_b drain_l drain_l_b park_r park_r_b gate_r gate_r_b drain_r drain_r_b inamp
xcmfb vdd vss outp outn vbn cmfb_out cmfb

* PASSIVES
xcouple micp micn inp inn gnp gnn gpp gpn couple
xres vdd vss vmic settle micp micn inp inn fbp fbn bnp bnn bpp bpn gnp gnn gpp gpn pseudo_res
xfeedback vdd vss inp inn fbp fbn range_hi trim0 trim1 trim2 cfb

* WIRE LOAD ESTIMATES
* Input nodes run from the C_C bank past both C_G banks to the feedback array.
cw_inp inp vss 0.3p
cw_inn inn vss 0.3p
cw_gnp gnp vss 50f
cw_gnn gnn vss 50f
cw_gpp gpp vss 50f
cw_gpn gpn vss 50f
cw_micp micp vss 0.1p
cw_micn micn vss 0.1p
cw_outp outp vss 0.1p
cw_outn outn vss 0.1p
cw_park_l park_l vss 20f
cw_park_l_b park_l_b vss 20f
cw_gate_l gate_l vss 20f
cw_gate_l_b gate_l_b vss 20f
cw_drain_l drain_l vss 20f
cw_drain_l_b drain_l_b vss 20f
cw_park_r park_r vss 20f
cw_park_r_b park_r_b vss 20f
cw_gate_r gate_r vss 20f
cw_gate_r_b gate_r_b vss 20f
cw_drain_r drain_r vss 20f
cw_drain_r_b drain_r_b vss 20f
.ends preamp_core
