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
+ park_l park_l_b gate_l gate_l_b drain_l drain_l_b park_r park_r_b gate_r gate_r_b drain_r drain_r_b
+ sn_l sn_r sp_l sp_r rep_bp rep_tn inamp
xcmfb vdd vss outp outn vbn cmfb_out cmfb

* PASSIVES
xcouple micp micn inp inn gnp gnn gpp gpn couple
xres vdd vss vmic settle micp micn inp inn fbp fbn bnp bnn bpp bpn gnp gnn gpp gpn pseudo_res
xfeedback vdd vss inp inn fbp fbn range_hi trim0 trim1 trim2 cfb

* SWITCHED-WELL JUNCTIONS
* The input pairs' wells follow their common sources, and neither the MOS models nor Magic's
* extraction carry a well's junction, so each is written in here, where it stays when the drawn
* stage replaces the schematic. Sizes are those of layout/inamp.tcl: each path's NMOS pair sits in
* two isolated p-wells (nBuLay boxes of 19.62 um by 18.48 um, n-tub on vdd), its PMOS pair in two
* n-wells of 16.36 um by 15.22 um, which the kit gives nBuLay because they are wider than 3 um.
* Each capacitor is the junction charge over the 1 V that the well swings between parked and
* active, divided by 1 V, from the area and sidewall terms of the kit's isolbox (p-well to n-tub,
* 306 fF at zero bias) and ddnwpsub (nBuLay to substrate, 53 fF) diode cards. The diodes
* themselves stopped gmin stepping at fast_hot (doc/notes/well-junctions.md).
cjn_l1 sn_l vdd 259f
cjn_l2 sn_l vdd 259f
cjn_r1 sn_r vdd 259f
cjn_r2 sn_r vdd 259f
cjp_l1 sp_l vss 43f
cjp_l2 sp_l vss 43f
cjp_r1 sp_r vss 43f
cjp_r2 sp_r vss 43f

* STATIC ISOLATED WELLS
* The PMOS-gate followers and the NMOS replica also sit on their sources in isolated p-wells
* (nBuLay boxes of 167.88 um by 7.64 um, and 9.96 um by 15.98 um for the replica). They never
* switch, so each is the isolbox card's capacitance at its working reverse bias (0.75 V and 1 V).
cjf_p bpp vdd 814f
cjf_n bpn vdd 814f
cjf_rep_p1 rep_bp vdd 814f
cjf_rep_p2 rep_bp vdd 814f
cjf_rep_n rep_tn vdd 92f

* WIRE LOAD ESTIMATES
* Wiring between the blocks. The switch lines and every net inside the input stage come with its
* extracted layout. Input nodes run from the C_C bank past both C_G banks to the feedback array.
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
.ends preamp_core
