.subckt inamp vdd vss vmic ibias vbn_cmfb inp inn gnp gnn gpp gpn bnp bnn bpp bpn outp outn vcmfb
+ servo_n_out servo_n_in servo_p_out servo_p_in
+ park_l park_l_b gate_l gate_l_b drain_l drain_l_b park_r park_r_b gate_r gate_r_b drain_r drain_r_b
+ sn_l sn_r sp_l sp_r rep_bp rep_tn

* INPUT DEVICES, PATH L
* Weak inversion at 3 uA for gm/Id near 25, 100 um2 each against flicker noise.
* Each pair sits in its own well tied to its common source, so the well follows the park phase.
xn_l_p dn_l_p gnp sn_l sn_l sg13_hv_nmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xn_l_n dn_l_n gnn sn_l sn_l sg13_hv_nmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xp_l_p dp_l_p gpp sp_l sp_l sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xp_l_n dp_l_n gpn sp_l sp_l sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* INPUT DEVICES, PATH R
xn_r_p dn_r_p gnp sn_r sn_r sg13_hv_nmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xn_r_n dn_r_n gnn sn_r sn_r sg13_hv_nmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xp_r_p dp_r_p gpp sp_r sp_r sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xp_r_n dp_r_n gpn sp_r sp_r sg13_hv_pmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* PATH L SWITCHES
* Source switches carry both sides' 6 uA, sized for a few mV of drop.
xss_n_l sn_l gate_l tn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xss_p_l sp_l gate_l_b tp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsd_n_l_p dn_l_p drain_l kn_n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsd_n_l_n dn_l_n drain_l kn_p vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsd_p_l_p dp_l_p drain_l_b kp_n vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsd_p_l_n dp_l_n drain_l_b kp_p vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpk_n_l_s sn_l park_l_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpk_n_l_p dn_l_p park_l_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpk_n_l_n dn_l_n park_l_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpk_p_l_s sp_l park_l vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpk_p_l_p dp_l_p park_l vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpk_p_l_n dp_l_n park_l vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PATH R SWITCHES
xss_n_r sn_r gate_r tn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xss_p_r sp_r gate_r_b tp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsd_n_r_p dn_r_p drain_r kn_n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsd_n_r_n dn_r_n drain_r kn_p vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsd_p_r_p dp_r_p drain_r_b kp_n vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsd_p_r_n dp_r_n drain_r_b kp_p vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpk_n_r_s sn_r park_r_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpk_n_r_p dn_r_p park_r_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpk_n_r_n dn_r_n park_r_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpk_p_r_s sp_r park_r vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpk_p_r_p dp_r_p park_r vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpk_p_r_n dp_r_n park_r vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CASCODES
xcn_n outn vbcn kn_n vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xcn_p outp vbcn kn_p vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xcp_n outn vbcp kp_n vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xcp_p outp vbcp kp_p vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* TAILS
* The CMFB amplifier drives the whole NMOS tail, so the current that it must supply is the PMOS
* tail's six copies of ibias, and its own tail current is a copy of the same ibias through unit
* devices. With 4 uA fixed on vbn it had to make up the difference of two mirrors through
* unlike weak-inversion ratios, and at fast_cold it ran fully steered.
xtail_p tp ibias vdd vdd sg13_lv_pmos w=48u l=2u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
xtail_n tn vcmfb vss vss sg13_lv_nmos w=24u l=2u ng=6 as=5.28p ad=5.28p ps=32.64u pd=32.64u ; against the CMFB diode of eight such fingers in series, 48 times its current

* BIAS CHAIN
xbias ibias ibias vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbn_src vbn ibias vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbn vbn vbn vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CMFB TAIL BIAS
* The amplifier's tails are single fingers of this diode, so their sum follows ibias at every
* corner. Narrow tails against a wider diode were off by up to a factor of 2 in weak inversion.
xbc_src vbn_cmfb ibias vdd vdd sg13_lv_pmos w=8u l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; about 115 nA, which centres the amplifier (8/16 um left it steered to 0.34 to 0.43)
xbc vbn_cmfb vbn_cmfb vss vss sg13_lv_nmos w=2u l=8u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; two tail units of the amplifier

* BIAS LINE DECOUPLING
* Each path swap kicks the tail and cascode nodes, and through the tails' overlap capacitance
* the bias lines; its size is a first guess, not yet set from a kick measurement.
xdec_p vdd ibias cap_cmim w=36.5u l=36.5u
xdec_n vbn vss cap_cmim w=36.5u l=36.5u
xdec_cn vbcn vss cap_cmim w=18.3u l=18.3u
xdec_cp vdd vbcp cap_cmim w=18.3u l=18.3u

* CASCODE BIAS FROM THE TAIL NODES
* The cascode gates follow the tail nodes, so the input devices keep their drain-source
* voltage wherever the level shifters put the gates.
xfcn_src vbcn ibias vdd vdd sg13_lv_pmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xfcn vss tn vbcn vbcn sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sets the NMOS input devices 25 to 33 mV above saturation
xfcp vdd tp vbcp vss sg13_lv_nmos w=0.15u l=26u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 0.15/26 um on 100 nA sets the PMOS input devices 20 to 50 mV above saturation
xfcp_snk vbcp small vss vss sg13_lv_nmos w=2u l=16u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* VMIC BIAS
* The hv cascode keeps the lv sink below its rating.
xbm_snk bm_x small vss vss sg13_lv_nmos w=2u l=16u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xbm_cas vbm vdd bm_x vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbm vbm vbm vmic vmic sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* LEVEL SHIFTERS, FIRST STAGE
* Each input node is lifted by an hv PMOS gate-source voltage, fed from vmic,
* because no follower from a mid-supply node fits between the 1.08 V rails.
xs1_src_p ap vbm vmic vmic sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1_p vss inp ap ap sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs1_src_n an vbm vmic vmic sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1_n vss inn an an sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* LEVEL SHIFTERS, SECOND STAGE
* Followers down to the gate levels. Their sinks are set by the gate-level servos below,
* so each follower's gate-source voltage is whatever puts its tail at its target.
xs2_n_p vdd ap bnp vss sg13_lv_nmos w=0.5u l=55u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, near weak inversion at 30 to 60 nA
xs2_n_p_snk bnp servo_n_in vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, so its gate sits above 0.17 V at fast_hot
xs2_n_n vdd an bnn vss sg13_lv_nmos w=0.5u l=55u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2_n_n_snk bnn servo_n_in vss vss sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The PMOS gates sit 1.16 V below ap at slow_cold and 0.5 V below at fast_hot, a span that
* only an lv follower moving from weak into strong inversion covers.
xs2_p_p vdd ap bpp bpp sg13_lv_nmos w=0.5u l=160u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; on its own source, which cuts the current spread over the corners from 14 to 9 times
xs2_p_p_snk bpp level_p vss vss sg13_lv_nmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; wide enough to stay saturated at 0.15 V with 0.6 uA at slow_cold
xs2_p_n vdd an bpn bpn sg13_lv_nmos w=0.5u l=160u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2_p_n_snk bpn level_p vss vss sg13_lv_nmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* SMALL BIAS CURRENTS
* Copies of ibias below 1 uA keep the 8 um PMOS finger and lengthen it, and NMOS copies come from
* a diode of their own unit. Narrower copies, or copies of vbn, which sits in weak inversion,
* were off by up to a factor of 2.5 over the corners.
xsmall_src small ibias vdd vdd sg13_lv_pmos w=8u l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 0.1 uA
xsmall small small vss vss sg13_lv_nmos w=2u l=16u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; two 50 nA units

* GATE-LEVEL REPLICAS
* Followers from both first stages copy the common level of the shifter outputs onto
* three fingers of each input device, which run on one tail finger at the density of the pair.
xrn_p vdd ap rep_bn vss sg13_lv_nmos w=0.5u l=55u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn_n vdd an rep_bn vss sg13_lv_nmos w=0.5u l=55u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn_snk rep_bn servo_n_in vss vss sg13_lv_nmos w=2u l=20u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xrn_in vdd rep_bn rep_tn rep_tn sg13_hv_nmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u ; three fingers of an input device
xrn_tail rep_tn vbn vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one finger of xtail_n
xrp_p vdd ap rep_bp rep_bp sg13_lv_nmos w=0.5u l=160u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp_n vdd an rep_bp rep_bp sg13_lv_nmos w=0.5u l=160u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp_snk rep_bp level_p vss vss sg13_lv_nmos w=16u l=16u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrp_in vss rep_bp rep_tp rep_tp sg13_hv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u ; three fingers of an input device
xrp_tail rep_tp ibias vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; one finger of xtail_p

* TAIL TARGETS
* The difference of two gate-source voltages at a large density ratio follows the tails'
* saturation voltage, about 4.6 kT/q. The PMOS margin still grows from the cold corners to the
* hot ones, so slow_cold with mismatch sets the PMOS target, and the fast corners set the NMOS one.
* The NMOS diode is short, so its halo implant adds a threshold step that hardly moves with
* temperature, and a smaller density ratio gives the same cold target with less rise at 85 C,
* where the stack has no room to spare at 1.08 V.
xtn_src tn_ref ibias vdd vdd sg13_lv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 8 um rather than 11 um, since 11 um left one sample 47 mV of NMOS tail margin at slow_cold
xtn_diode tn_ref tn_ref vss vss sg13_lv_nmos w=3u l=0.2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xtn_follow vdd tn_ref target_n vss sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xtn_snk target_n small vss vss sg13_lv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtp_snk tp_ref small vss vss sg13_lv_nmos w=7u l=16u ng=7 as=1.48p ad=1.48p ps=10.96u pd=10.96u ; seven units, since six left 48 mV of PMOS tail margin at slow_cold once vcm sat above vdd/2
xtp_diode tp_ref tp_ref vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; about 0.35 uA
xtp_follow vss tp_ref target_p vdd sg13_lv_pmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xtp_src target_p ibias vdd vdd sg13_lv_pmos w=8u l=40u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* NMOS GATE-LEVEL SERVO
xsn_tail servo_n_tail ibias vdd vdd sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 25 nA
xsn_sense servo_n_mirror rep_tn servo_n_tail vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsn_ref servo_n_out target_n servo_n_tail vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsn_diode servo_n_mirror servo_n_mirror vss vss sg13_lv_nmos w=1u l=32u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn_mirror servo_n_out servo_n_mirror vss vss sg13_lv_nmos w=1u l=32u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn_comp servo_n_out vss cap_cmim w=36.5u l=36.5u ; 2 pF

* PMOS GATE-LEVEL SERVO
* A PMOS pair takes the levels near vdd because its tail runs from vmic, and the output
* steers the current of a diode that the PMOS-gate sinks copy, since no amplifier output
* reaches their gate level, 40 mV at fast_hot. The mirror is cascoded because its diode sits
* 0.9 V below the output at fast_hot, which cost 11 mV of offset without the cascode.
xsp_tail servo_p_tail vbm vmic vmic sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 50 nA from vmic, which slews the 6 pF output in 110 us
xsp_ref servo_p_mirror target_p servo_p_tail servo_p_tail sg13_lv_pmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp_sense servo_p_out rep_tp servo_p_tail servo_p_tail sg13_lv_pmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp_diode_cas servo_p_mirror servo_p_mirror servo_p_low vss sg13_lv_nmos w=1u l=32u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp_diode servo_p_low servo_p_low vss vss sg13_lv_nmos w=1u l=32u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp_mirror_cas servo_p_out servo_p_mirror servo_p_out_low vss sg13_lv_nmos w=1u l=32u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp_mirror servo_p_out_low servo_p_low vss vss sg13_lv_nmos w=1u l=32u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Referred to vss so that the supply ramp leaves the servo output low and the PMOS gates
* below their level, where the stage runs. Referred to vdd, it held the PMOS input devices off
* at slow_cold until 130 us while the output slewed down.
xsp_comp servo_p_out vss cap_cmim w=63.2u l=63.2u ; 6 pF
xlp_src level_p servo_p_in vdd vdd sg13_lv_pmos w=12u l=32u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u ; long, to divide the PMOS-gate loop gain
xlp_diode level_p level_p vss vss sg13_lv_nmos w=32u l=16u ng=4 as=7.04p ad=7.04p ps=43.52u pd=43.52u ; four times a sink, so the pole at level_p sits well above crossover
.ends inamp
