* bias: weak-inversion beta multiplier with a VGS/R share, pump-current DAC and tails

.subckt bias icp_code5 icp_code4 icp_code3 icp_code2 icp_code1 icp_code0 icp ivco ipresc ilobuf vdd vss

* beta multiplier core
xmp1 ncas pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp2 pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn1 nbias nbias vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmn1c ncas ncas nbias vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmn2c pbias ncas ndrain vss sg13_lv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xmn2 ndrain nbias nsource vss sg13_lv_nmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
xrs nsource vss vss rppd w=1u l=108u b=0

* start-up
xmsu1 kick vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsu2 kick nbias vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmsu3 pbias kick nbias vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VGS/R share
xmpb gate_b pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xma gate_b vgs vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmb pref gate_b vgs vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrc vgs vss vss rppd w=1u l=60.1u b=0

* beta multiplier share
xmnc pref gate_b share vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmnp share nbias vss vss sg13_lv_nmos w=77.4u l=1u ng=8 as=17.61p ad=14.71p ps=100.4u pd=80.44u

* master diode with replica switch
xmref pref_d pref vdd vdd sg13_lv_pmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xsref pref vss pref_d vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* code inverters
xin5 code5_b icp_code5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip5 code5_b icp_code5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin4 code4_b icp_code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip4 code4_b icp_code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin3 code3_b icp_code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip3 code3_b icp_code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin2 code2_b icp_code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip2 code2_b icp_code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin1 code1_b icp_code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip1 code1_b icp_code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin0 code0_b icp_code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip0 code0_b icp_code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pump-current DAC legs
xml5 leg5 pref vdd vdd sg13_lv_pmos w=64u l=2u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xsl5 icp code5_b leg5 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xml4 leg4 pref vdd vdd sg13_lv_pmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xsl4 icp code4_b leg4 vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xml3 leg3 pref vdd vdd sg13_lv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xsl3 icp code3_b leg3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xml2 leg2 pref vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xsl2 icp code2_b leg2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml1 leg1 pref vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xsl1 icp code1_b leg1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml0 leg0 pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsl0 icp code0_b leg0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tails
xmvco tail_vco pref vdd vdd sg13_lv_pmos w=128u l=2u ng=64 as=24.92p ad=24.32p ps=156.9u pd=152.3u
xsvco ivco vss tail_vco vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmpresc tail_presc pref vdd vdd sg13_lv_pmos w=64u l=2u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xspresc ipresc vss tail_presc vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmlobuf tail_lobuf pref vdd vdd sg13_lv_pmos w=64u l=2u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xslobuf ilobuf vss tail_lobuf vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* estimated wire loads
cwire_pref pref vss 200f
cwire_icp icp vss 100f
.ends bias
