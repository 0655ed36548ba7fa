* LO buffer, CML stage into CMOS inverters
.subckt lobuf inp inn lo_p lo_n ibias vdd vss

* tail mirror from 50 uA
* 10 uA/um at L 0.5u, gm/ID 10 (sizing/sg13_lv_nmos_gmid.csv)
XMbias ibias ibias vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 40 diode units, 2 mA
XMtail tail ibias vss vss sg13_lv_nmos w=200u l=0.5u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u

* AC coupling lifts the pair to 0.75 vdd so the tail keeps its headroom
* 150 fF, over four times the pair gate
Xcinput_p inp gate_p cap_cmim w=10u l=10u
Xcinput_n inn gate_n cap_cmim w=10u l=10u
* 10 kOhm, so an offset left by start-up settles in about 2 ns
Xrinput_p gate_p gate_bias vss rppd w=0.5u l=20u b=0
Xrinput_n gate_n gate_bias vss rppd w=0.5u l=20u b=0
* 0.75 vdd, 29 uA
Xrbias_top vdd gate_bias vss rppd w=0.5u l=20u b=0
Xrbias_bottom gate_bias vss vss rppd w=0.5u l=60u b=0
Xcbias gate_bias vss cap_cmim w=10u l=10u

* CML pair and loads
* 62 uA/um at balance, gm/ID 7 (sizing/sg13_lv_nmos_gmid.csv), switches fully on the VCO swing
XMcml_p cml_n gate_p tail vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMcml_n cml_p gate_n tail vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* about 600 Ohm, 0.8 V swing at 5.8 GHz (vco bench)
Xrload_p vdd cml_n vss rppd w=1u l=2.2u b=0
Xrload_n vdd cml_p vss rppd w=1u l=2.2u b=0

* AC coupling into self-biased inverters
* Each first inverter is held at its own threshold through 5 kOhm, so the duty does not
* depend on the CML common mode.
Xccouple_p cml_n couple_p cap_cmim w=10u l=10u
Xccouple_n cml_p couple_n cap_cmim w=10u l=10u
Xrfeedback_p couple_p stage1_p vss rppd w=0.5u l=10u b=0
Xrfeedback_n couple_n stage1_n vss rppd w=0.5u l=10u b=0

* stage 1
* pmos twice the nmos puts the threshold at vdd/2; fan-out under 2 a stage keeps both outputs
* rail to rail at ss_hot (vco bench)
XMinv1n_p stage1_p couple_p vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMinv1p_p stage1_p couple_p vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMinv1n_n stage1_n couple_n vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMinv1p_n stage1_n couple_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* stage 2
XMinv2n_p stage2_p stage1_p vss vss sg13_lv_nmos w=10u l=0.13u ng=3 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XMinv2p_p stage2_p stage1_p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=7 as=4.229p ad=4.229p ps=25.82u pd=25.82u
XMinv2n_n stage2_n stage1_n vss vss sg13_lv_nmos w=10u l=0.13u ng=3 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XMinv2p_n stage2_n stage1_n vdd vdd sg13_lv_pmos w=20u l=0.13u ng=7 as=4.229p ad=4.229p ps=25.82u pd=25.82u

* output stage
* drives the 60 fF mixer load and its wire
XMinv3n_p lo_p stage2_p vss vss sg13_lv_nmos w=16u l=0.13u ng=5 as=3.52p ad=3.52p ps=21.4u pd=21.4u
XMinv3p_p lo_p stage2_p vdd vdd sg13_lv_pmos w=32u l=0.13u ng=11 as=6.516p ad=6.516p ps=39.39u pd=39.39u
XMinv3n_n lo_n stage2_n vss vss sg13_lv_nmos w=16u l=0.13u ng=5 as=3.52p ad=3.52p ps=21.4u pd=21.4u
XMinv3p_n lo_n stage2_n vdd vdd sg13_lv_pmos w=32u l=0.13u ng=11 as=6.516p ad=6.516p ps=39.39u pd=39.39u
.ends lobuf
