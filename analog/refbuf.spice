* reference input buffer

.subckt refbuf ref_in ref vdd vss

* input stage
* about 5 fF against the 100 fF route, so the route sets the input edge
Xn1 mid ref_in vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* Wp 2x Wn, trip point near vdd/2 on slow input edges
Xp1 mid ref_in vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* output stage
* fanout 4 from the input stage (sizing/gate_delay.csv), 40 ps edges into about 80 fF (refbuf bench)
Xn2 ref mid vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* Wp 2x Wn, equal rise and fall for the PFD
Xp2 ref mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* internal wire
cwire_mid mid vss 2f

.ends refbuf
