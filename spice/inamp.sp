.subckt inamp vdd vss vmic ibias vbn inp inn gnp gnn gpp gpn bnp bnn bpp bpn outp outn vcmfb
+ park_l park_l_b gate_l gate_l_b drain_l drain_l_b park_r park_r_b gate_r gate_r_b drain_r drain_r_b
+ sn_l sn_r sp_l sp_r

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
* The NMOS tail is 5 uA fixed plus about 1 uA set by the CMFB amplifier.
xtail_p tp ibias vdd vdd sg13_lv_pmos w=48u l=2u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
xtail_n tn vbn vss vss sg13_lv_nmos w=20u l=2u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xtail_c tn vcmfb vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* BIAS CHAIN
xbias ibias ibias vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbn_src vbn ibias vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbn vbn vbn vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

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
xfcn vss tn vbcn vbcn sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfcp vdd tp vbcp vss sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfcp_snk vbcp vbn vss vss sg13_lv_nmos w=0.4u l=2u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* VMIC BIAS
* The hv cascode keeps the lv sink below its rating.
xbm_snk bm_x vbn vss vss sg13_lv_nmos w=0.4u l=2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xbm_cas vbm vdd bm_x vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbm vbm vbm vmic vmic sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* LEVEL SHIFTERS
* First stage lifts each input node by an hv PMOS gate-source voltage, fed from vmic,
* because no follower from a mid-supply node fits between the 1.08 V rails.
xs1_src_p ap vbm vmic vmic sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1_p vss inp ap ap sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs1_src_n an vbm vmic vmic sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs1_n vss inn an an sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Second stage steps down to the NMOS gate level (long lv follower) and the PMOS gate level (hv follower).
* Areas are set by mismatch, since a shifter's offset reaches the output at the loop's DC gain.
xs2_n_p vdd ap bnp vss sg13_lv_nmos w=0.3u l=80u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2_n_p_snk bnp vbn vss vss sg13_lv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xs2_n_n vdd an bnn vss sg13_lv_nmos w=0.3u l=80u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2_n_n_snk bnn vbn vss vss sg13_lv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xs2_p_p vdd ap bpp vss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2_p_p_snk bpp vbn vss vss sg13_lv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xs2_p_n vdd an bpn vss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2_p_n_snk bpn vbn vss vss sg13_lv_nmos w=0.4u l=4u as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends inamp
