* TSPC divide-by-2 of the reference, clock for the logic

.subckt refdiv2 ref clk100 rst_n vdd vss

* reset polarity
* minimum size, static input
Xnri rst rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xpri rst rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* first stage, transparent while ref is low
* Reset holds node a low, so b stays precharged and qb cannot rise until a full ref cycle after release.
* three pmos in series at 2x the nmos, 200 MHz needs no more (sizing/gate_delay.csv)
Xp1r s1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xp1 s2 qb s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xp2 a ref s2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn1 a qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* reset pull-down, overrides nothing since the pmos stack is off
Xn1r a rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage, precharged while ref is low
* precharge only, half the evaluate width
Xp3 b ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* two nmos in series, 1 um each
Xn2 b a s3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn3 s3 ref vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* third stage, qb toggles on the rising ref edge
* pmos pair 3 um so that qb rises about as fast as it falls, for the duty cycle (refbuf bench)
Xp4 s4 b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
Xp4r qb rst s4 vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* two nmos in series, 1 um each
Xn4 qb ref s5 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn5 s5 b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* holds qb low in reset while ref is low and qb would float
Xn4r qb rst vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output buffer, 50 fF clock tree input
* fanout 4 per stage (sizing/gate_delay.csv)
Xn6 qbb qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp6 qbb qb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn7 clk100 qbb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp7 clk100 qbb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

.ends refdiv2
