* reference input buffer

.subckt refbuf ref_in ref vdd vss

* input stage
* 3 fF input against the 100 fF route, so the pad driver sees the wire alone
Xn1 mid ref_in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Wp 2x Wn for a centred trip point on slow input edges
Xp1 mid ref_in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output stage
* fanout 4 from the input stage (sizing/gate_delay.csv), 30 ps edges into about 70 fF
Xn2 ref mid vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
* Wp 2x Wn, equal rise and fall for the PFD
Xp2 ref mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* internal wire
cwire_mid mid vss 2f

.ends refbuf
