.subckt cmfb vdd vss outp outn vbn vcmfb

* VCM DIVIDER
* Two PMOS diodes, each in its own well. The top one is shorter, so vcm sits 7 to 25 mV above
* vdd/2, where the output swing is centred between the two stacks.
xdiv_top vcm vcm vdd vdd sg13_lv_pmos w=0.15u l=16u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdiv_bot vss vss vcm vcm sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* PAIR A, OUTP AGAINST VCM
* Each side runs about 60 nA as one finger of the 1/8 um bias diode in the input stage. The
* triode device between the sources keeps the pair linear over +/-0.25 V; longer ones were tried
* and sensed more even-order error at fast_hot.
xa_out x outp sa_out vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa_ref y vcm sa_ref vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa_deg sa_out vdd sa_ref vss sg13_lv_nmos w=0.15u l=12u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xa_tail_out sa_out vbn vss vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa_tail_ref sa_ref vbn vss vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PAIR B, OUTN AGAINST VCM
xb_out x outn sb_out vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb_ref y vcm sb_ref vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb_deg sb_out vdd sb_ref vss sg13_lv_nmos w=0.15u l=12u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xb_tail_out sb_out vbn vss vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb_tail_ref sb_ref vbn vss vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LOADS
* Four times the area of 1/2 um at the same W/L, since the load and mirror set the amplifier's
* balance point through their match.
xload_x x x vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_y y y vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT
* The output-side current is mirrored into a diode that the NMOS tail copies 48 times, so the
* tail gate is a low-impedance node and the output common mode stays the one slow pole. The
* diode is eight 4/2 um fingers in series, each a finger of the tail. A narrow diode for the
* ratio instead moved with the narrow-channel threshold shift in weak inversion.
xmirror vcmfb x vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdiode_1 vcmfb vcmfb diode_1 vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdiode_2 diode_1 vcmfb diode_2 vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdiode_3 diode_2 vcmfb diode_3 vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdiode_4 diode_3 vcmfb diode_4 vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdiode_5 diode_4 vcmfb diode_5 vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdiode_6 diode_5 vcmfb diode_6 vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdiode_7 diode_6 vcmfb diode_7 vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdiode_8 diode_7 vcmfb vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* FEEDFORWARD
* The tail gate carries the whole NMOS tail and the series diode, and its pole fell below the
* loop's crossover (25 to 41 deg of phase margin). Each output feeds the tail gate through
* 0.2 pF, which sets a zero near that pole.
xff_p outp vcmfb cap_cmim w=11.5u l=11.5u
xff_n outn vcmfb cap_cmim w=11.5u l=11.5u
.ends cmfb
