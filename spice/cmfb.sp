.subckt cmfb vdd vss outp outn vbn vcmfb

* VCM DIVIDER
* Two equal PMOS diodes, each in its own well, split vdd in half.
xdiv_top vcm vcm vdd vdd sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdiv_bot vss vss vcm vcm sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* PAIR A, OUTP AGAINST VCM
* Each side runs 62.5 nA. The triode device between the sources keeps the pair linear
* over +/-0.25 V; longer ones were tried and sensed more even-order error at fast_hot.
xa_out x outp sa_out vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa_ref y vcm sa_ref vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa_deg sa_out vdd sa_ref vss sg13_lv_nmos w=0.15u l=12u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xa_tail_out sa_out vbn vss vss sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xa_tail_ref sa_ref vbn vss vss sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u

* PAIR B, OUTN AGAINST VCM
xb_out x outn sb_out vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb_ref y vcm sb_ref vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xb_deg sb_out vdd sb_ref vss sg13_lv_nmos w=0.15u l=12u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xb_tail_out sb_out vbn vss vss sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xb_tail_ref sb_ref vbn vss vss sg13_lv_nmos w=0.25u l=2u as=0.085p ad=0.085p ps=1.18u pd=1.18u

* LOADS
xload_x x x vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_y y y vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT
* The output-side current is mirrored into a diode, which the main NMOS tail copies 8 times,
* so the tail gate is a low-impedance node and the output common mode stays the one slow pole.
xmirror vcmfb x vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdiode vcmfb vcmfb vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends cmfb
