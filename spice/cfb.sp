.subckt cfb vdd vss inp inn outp outn range_hi trim0 trim1 trim2

* RANGE AND TRIM DECODE
xinv_low_n low range_hi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_low_p low range_hi vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_low_b_n low_b low vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_low_b_p low_b low vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_trim0_b_n trim0_b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_trim0_b_p trim0_b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_trim0_buf_n trim0_buf trim0_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_trim0_buf_p trim0_buf trim0_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_trim1_b_n trim1_b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_trim1_b_p trim1_b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_trim1_buf_n trim1_buf trim1_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_trim1_buf_p trim1_buf trim1_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_trim2_b_n trim2_b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_trim2_b_p trim2_b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_trim2_buf_n trim2_buf trim2_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_trim2_buf_p trim2_buf trim2_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trim bits for sub-arrays 2 and 3, low range only
xnand_low_trim0_na low_trim0_b trim0_buf low_trim0_stack vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_low_trim0_nb low_trim0_stack low vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_low_trim0_pa low_trim0_b trim0_buf vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_low_trim0_pb low_trim0_b low vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_low_trim0_n low_trim0 low_trim0_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_low_trim0_p low_trim0 low_trim0_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_low_trim1_na low_trim1_b trim1_buf low_trim1_stack vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_low_trim1_nb low_trim1_stack low vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_low_trim1_pa low_trim1_b trim1_buf vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_low_trim1_pb low_trim1_b low vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_low_trim1_n low_trim1 low_trim1_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_low_trim1_p low_trim1 low_trim1_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_low_trim2_na low_trim2_b trim2_buf low_trim2_stack vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_low_trim2_nb low_trim2_stack low vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_low_trim2_pa low_trim2_b trim2_buf vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_low_trim2_pb low_trim2_b low vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv_low_trim2_n low_trim2 low_trim2_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_low_trim2_p low_trim2 low_trim2_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* HOLD LEVEL
* Unused output plates sit at the level of vcm, where the input nodes and the outputs rest, so a
* plate that is switched in or out carries no charge of its own and the output only rescales to
* the new gain. Both halves share the node, which keeps its noise, ripple and error common mode.
* It is the CMFB's vcm divider again, each device's well on its own source.
xhold_top hold hold vdd vdd sg13_lv_pmos w=0.15u l=16u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhold_bottom vss vss hold hold sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* C_F, INP TO OUTN
* Top plates on the input side, switches on the output side only. Every output plate is
* driven in both ranges, to its output when in use and to the hold level otherwise, because a
* plate left floating behind off switches integrated their leakage and noise into the input node.
* sub-array 1
xcf_p1_fix inp outn cap_cmim w=16.88u l=16.88u ; 0.43 pF fixed part
xcf_p1_t0a inp plate_p1_t0 cap_cmim w=3.36u l=3.36u ; 17.5 fF unit, trim steps 1:2:4
xtg_p1_t0_n plate_p1_t0 trim0_buf outn vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 11 kOhm worst on, at slow_cold mid-rail
xtg_p1_t0_p plate_p1_t0 trim0_b outn vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhold_p1_t0_n plate_p1_t0 trim0_b hold vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 8 kOhm on at slow_cold mid-rail, 120 kOhm at l=0.13u. Half this width added 0.008 uVrms of noise at tt, and 1.5 times it lost the operating point at slow_hot
xhold_p1_t0_p plate_p1_t0 trim0_buf hold vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf_p1_t1a inp plate_p1_t1 cap_cmim w=3.36u l=3.36u
xcf_p1_t1b inp plate_p1_t1 cap_cmim w=3.36u l=3.36u
xtg_p1_t1_n plate_p1_t1 trim1_buf outn vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg_p1_t1_p plate_p1_t1 trim1_b outn vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhold_p1_t1_n plate_p1_t1 trim1_b hold vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold_p1_t1_p plate_p1_t1 trim1_buf hold vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf_p1_t2a inp plate_p1_t2 cap_cmim w=3.36u l=3.36u
xcf_p1_t2b inp plate_p1_t2 cap_cmim w=3.36u l=3.36u
xcf_p1_t2c inp plate_p1_t2 cap_cmim w=3.36u l=3.36u
xcf_p1_t2d inp plate_p1_t2 cap_cmim w=3.36u l=3.36u
xtg_p1_t2_n plate_p1_t2 trim2_buf outn vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg_p1_t2_p plate_p1_t2 trim2_b outn vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhold_p1_t2_n plate_p1_t2 trim2_b hold vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold_p1_t2_p plate_p1_t2 trim2_buf hold vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* sub-arrays 2 and 3, one switch set for each pair of like capacitors
xcf_p2_fix inp plate_p23_fix cap_cmim w=16.88u l=16.88u
xcf_p3_fix inp plate_p23_fix cap_cmim w=16.88u l=16.88u
xtg_p23_fix_n plate_p23_fix low outn vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtg_p23_fix_p plate_p23_fix low_b outn vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xhold_p23_fix_n plate_p23_fix low_b hold vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the unit's width for the 0.86 pF pair
xhold_p23_fix_p plate_p23_fix low hold vdd sg13_lv_pmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcf_p2_t0a inp plate_p23_t0 cap_cmim w=3.36u l=3.36u
xcf_p3_t0a inp plate_p23_t0 cap_cmim w=3.36u l=3.36u
xtg_p23_t0_n plate_p23_t0 low_trim0 outn vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg_p23_t0_p plate_p23_t0 low_trim0_b outn vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhold_p23_t0_n plate_p23_t0 low_trim0_b hold vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold_p23_t0_p plate_p23_t0 low_trim0 hold vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf_p2_t1a inp plate_p23_t1 cap_cmim w=3.36u l=3.36u
xcf_p2_t1b inp plate_p23_t1 cap_cmim w=3.36u l=3.36u
xcf_p3_t1a inp plate_p23_t1 cap_cmim w=3.36u l=3.36u
xcf_p3_t1b inp plate_p23_t1 cap_cmim w=3.36u l=3.36u
xtg_p23_t1_n plate_p23_t1 low_trim1 outn vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg_p23_t1_p plate_p23_t1 low_trim1_b outn vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhold_p23_t1_n plate_p23_t1 low_trim1_b hold vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold_p23_t1_p plate_p23_t1 low_trim1 hold vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf_p2_t2a inp plate_p23_t2 cap_cmim w=3.36u l=3.36u
xcf_p2_t2b inp plate_p23_t2 cap_cmim w=3.36u l=3.36u
xcf_p2_t2c inp plate_p23_t2 cap_cmim w=3.36u l=3.36u
xcf_p2_t2d inp plate_p23_t2 cap_cmim w=3.36u l=3.36u
xcf_p3_t2a inp plate_p23_t2 cap_cmim w=3.36u l=3.36u
xcf_p3_t2b inp plate_p23_t2 cap_cmim w=3.36u l=3.36u
xcf_p3_t2c inp plate_p23_t2 cap_cmim w=3.36u l=3.36u
xcf_p3_t2d inp plate_p23_t2 cap_cmim w=3.36u l=3.36u
xtg_p23_t2_n plate_p23_t2 low_trim2 outn vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg_p23_t2_p plate_p23_t2 low_trim2_b outn vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhold_p23_t2_n plate_p23_t2 low_trim2_b hold vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold_p23_t2_p plate_p23_t2 low_trim2 hold vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* C_F, INN TO OUTP
* sub-array 1
xcf_n1_fix inn outp cap_cmim w=16.88u l=16.88u
xcf_n1_t0a inn plate_n1_t0 cap_cmim w=3.36u l=3.36u
xtg_n1_t0_n plate_n1_t0 trim0_buf outp vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg_n1_t0_p plate_n1_t0 trim0_b outp vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhold_n1_t0_n plate_n1_t0 trim0_b hold vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold_n1_t0_p plate_n1_t0 trim0_buf hold vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf_n1_t1a inn plate_n1_t1 cap_cmim w=3.36u l=3.36u
xcf_n1_t1b inn plate_n1_t1 cap_cmim w=3.36u l=3.36u
xtg_n1_t1_n plate_n1_t1 trim1_buf outp vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg_n1_t1_p plate_n1_t1 trim1_b outp vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhold_n1_t1_n plate_n1_t1 trim1_b hold vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold_n1_t1_p plate_n1_t1 trim1_buf hold vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf_n1_t2a inn plate_n1_t2 cap_cmim w=3.36u l=3.36u
xcf_n1_t2b inn plate_n1_t2 cap_cmim w=3.36u l=3.36u
xcf_n1_t2c inn plate_n1_t2 cap_cmim w=3.36u l=3.36u
xcf_n1_t2d inn plate_n1_t2 cap_cmim w=3.36u l=3.36u
xtg_n1_t2_n plate_n1_t2 trim2_buf outp vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg_n1_t2_p plate_n1_t2 trim2_b outp vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhold_n1_t2_n plate_n1_t2 trim2_b hold vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold_n1_t2_p plate_n1_t2 trim2_buf hold vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* sub-arrays 2 and 3, one switch set for each pair of like capacitors
xcf_n2_fix inn plate_n23_fix cap_cmim w=16.88u l=16.88u
xcf_n3_fix inn plate_n23_fix cap_cmim w=16.88u l=16.88u
xtg_n23_fix_n plate_n23_fix low outp vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtg_n23_fix_p plate_n23_fix low_b outp vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xhold_n23_fix_n plate_n23_fix low_b hold vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhold_n23_fix_p plate_n23_fix low hold vdd sg13_lv_pmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcf_n2_t0a inn plate_n23_t0 cap_cmim w=3.36u l=3.36u
xcf_n3_t0a inn plate_n23_t0 cap_cmim w=3.36u l=3.36u
xtg_n23_t0_n plate_n23_t0 low_trim0 outp vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg_n23_t0_p plate_n23_t0 low_trim0_b outp vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhold_n23_t0_n plate_n23_t0 low_trim0_b hold vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold_n23_t0_p plate_n23_t0 low_trim0 hold vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf_n2_t1a inn plate_n23_t1 cap_cmim w=3.36u l=3.36u
xcf_n2_t1b inn plate_n23_t1 cap_cmim w=3.36u l=3.36u
xcf_n3_t1a inn plate_n23_t1 cap_cmim w=3.36u l=3.36u
xcf_n3_t1b inn plate_n23_t1 cap_cmim w=3.36u l=3.36u
xtg_n23_t1_n plate_n23_t1 low_trim1 outp vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg_n23_t1_p plate_n23_t1 low_trim1_b outp vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhold_n23_t1_n plate_n23_t1 low_trim1_b hold vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold_n23_t1_p plate_n23_t1 low_trim1 hold vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcf_n2_t2a inn plate_n23_t2 cap_cmim w=3.36u l=3.36u
xcf_n2_t2b inn plate_n23_t2 cap_cmim w=3.36u l=3.36u
xcf_n2_t2c inn plate_n23_t2 cap_cmim w=3.36u l=3.36u
xcf_n2_t2d inn plate_n23_t2 cap_cmim w=3.36u l=3.36u
xcf_n3_t2a inn plate_n23_t2 cap_cmim w=3.36u l=3.36u
xcf_n3_t2b inn plate_n23_t2 cap_cmim w=3.36u l=3.36u
xcf_n3_t2c inn plate_n23_t2 cap_cmim w=3.36u l=3.36u
xcf_n3_t2d inn plate_n23_t2 cap_cmim w=3.36u l=3.36u
xtg_n23_t2_n plate_n23_t2 low_trim2 outp vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg_n23_t2_p plate_n23_t2 low_trim2_b outp vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhold_n23_t2_n plate_n23_t2 low_trim2_b hold vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold_n23_t2_p plate_n23_t2 low_trim2 hold vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends cfb
