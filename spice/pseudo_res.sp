.subckt pseudo_res vdd vss vmic settle micp micn inp inn outp outn bnp bnn bpp bpn gnp gnn gpp gpn

* SETTLE LEVEL SHIFTER
* settle_hv follows settle at the vmic level, settle_hv_b is its complement.
xls_inv_p settle_b settle vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xls_inv_n settle_b settle vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xls_dn_a settle_hv_b settle vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; must win at 1.08 V gate drive
xls_dn_b settle_hv settle_b vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xls_up_a settle_hv_b settle_hv vmic vmic sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak latch
xls_up_b settle_hv settle_hv_b vmic vmic sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u


* PSEUDO-RESISTORS
* R_B and R_G are one diode-connected hv PMOS each, well on the driven end, with no floating
* node between two devices. No signal swings across them.
* R_B
xrb_p micp micp vmic vmic sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrb_n micn micn vmic vmic sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* R_G, three times longer for 1 TOhm at fast_hot
xrg_np gnp gnp bnp bnp sg13_hv_pmos w=0.3u l=30u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrg_nn gnn gnn bnn bnn sg13_hv_pmos w=0.3u l=30u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrg_pp gpp gpp bpp bpp sg13_hv_pmos w=0.3u l=30u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrg_pn gpn gpn bpn bpn sg13_hv_pmos w=0.3u l=30u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* R_F
* The output swings across R_F, so it must conduct alike both ways or the input node creeps off
* the output's level. The reverse device is the mirror of the forward one, with its well on the
* quiet node in place of inp, because a well on inp would leak into it. The forward device's
* drain-well junction has no mirror, and the short channel keeps its share of the current small.
xrf_p_forward inp inp outn outn sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrf_p_reverse outn outn inp quiet sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrf_n_forward inn inn outp outp sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrf_n_reverse outp outp inn quiet sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* QUIET NODE
* The level of vcm with no signal, as the output common mode and the input nodes sit. It is the
* CMFB's vcm divider again, each device with its well on its own source so the two halves match.
* A weaker hv divider of 0.3/10 um stopped the operating point at fast_hot.
xquiet_top quiet quiet vdd vdd sg13_lv_pmos w=0.15u l=16u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xquiet_bottom vss vss quiet quiet sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* R_B SETTLE SWITCHES
* Off only at VGS = 0 with both ends at vmic, so four long devices are stacked.
xsb_p1 vmic settle_hv_b sb_p_1 vmic sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb_p2 sb_p_1 settle_hv_b sb_p_2 vmic sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb_p3 sb_p_2 settle_hv_b sb_p_3 vmic sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb_p4 sb_p_3 settle_hv_b micp vmic sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb_n1 vmic settle_hv_b sb_n_1 vmic sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb_n2 sb_n_1 settle_hv_b sb_n_2 vmic sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb_n3 sb_n_2 settle_hv_b sb_n_3 vmic sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsb_n4 sb_n_3 settle_hv_b micn vmic sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u



* R_F AND R_G SETTLE SWITCHES
* Minimum width keeps the drain junction, the only biased junction on each
* high-ohmic node, small. The long channel keeps them off at 0.1 V.
* With settle held, the R_F switch and the input node's capacitance put a pole into the
* differential loop, near 1 MHz with the switch alone. A long device held on by vmic, 1.2 to
* 1.6 MOhm, moves that pole and its zero well below the loop's crossover and still settles the
* node with a time constant of some 10 us. It never switches, so it adds no charge at the
* release of settle. The kit's rhigh in its place stopped the operating point at fast_hot.
xsf_p settle_outn settle_hv inp vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsf_n settle_outp settle_hv inn vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsf_p_series outn vmic settle_outn vss sg13_hv_nmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsf_n_series outp vmic settle_outp vss sg13_hv_nmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsg_np bnp settle_hv gnp vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsg_nn bnn settle_hv gnn vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsg_pp bpp settle_hv gpp vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsg_pn bpn settle_hv gpn vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends pseudo_res
