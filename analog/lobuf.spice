* LO buffer, CML stage into CMOS inverters
.subckt lobuf inp inn lo_p lo_n ibias vdd vss

* tail mirror, 20:1 from 50 uA
XMbias ibias ibias vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMtail tail ibias vss vss sg13_lv_nmos w=100u l=0.5u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u

* AC coupling lifts the pair to 0.75 vdd so the tail keeps its headroom
Xcinput_p inp gate_p cap_cmim w=10u l=10u
Xcinput_n inn gate_n cap_cmim w=10u l=10u
Xrinput_p gate_p gate_bias vss rppd w=0.5u l=38u b=0
Xrinput_n gate_n gate_bias vss rppd w=0.5u l=38u b=0
Xrbias_top vdd gate_bias vss rppd w=0.5u l=20u b=0
Xrbias_bottom gate_bias vss vss rppd w=0.5u l=60u b=0
Xcbias gate_bias vss cap_cmim w=10u l=10u

* CML pair and loads
XMcml_p cml_n gate_p tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMcml_n cml_p gate_n tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xrload_p vdd cml_n vss rppd w=1u l=2u b=0
Xrload_n vdd cml_p vss rppd w=1u l=2u b=0

* AC coupling into self-biased inverters
Xccouple_p cml_n couple_p cap_cmim w=8u l=8u
Xccouple_n cml_p couple_n cap_cmim w=8u l=8u
Xrfeedback_p couple_p stage1_p vss rppd w=0.5u l=10u b=0
Xrfeedback_n couple_n stage1_n vss rppd w=0.5u l=10u b=0

* stage 1
XMinv1n_p stage1_p couple_p vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMinv1p_p stage1_p couple_p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMinv1n_n stage1_n couple_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMinv1p_n stage1_n couple_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* stage 2
XMinv2n_p stage2_p stage1_p vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMinv2p_p stage2_p stage1_p vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMinv2n_n stage2_n stage1_n vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMinv2p_n stage2_n stage1_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* output stage
XMinv3n_p lo_p stage2_p vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMinv3p_p lo_p stage2_p vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
XMinv3n_n lo_n stage2_n vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMinv3p_n lo_n stage2_n vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
.ends lobuf
