* bias: weak-inversion beta multiplier plus a VGS/R share, pump-current DAC and tails

.subckt bias icp_code5 icp_code4 icp_code3 icp_code2 icp_code1 icp_code0 icp ivco ipresc ilobuf vdd vss

* beta multiplier core
* Both halves are cascoded so that mn1 and mn2 see the same VDS. Without it the weak-inversion DIBL
* of mn2 moved the core current 3.5 % over 1.14 to 1.26 V.
* moderate inversion, gm/ID 11, L 2u for output resistance (bias bench op)
xmp1 ncas pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* copy of mp1
xmp2 pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* weak inversion, 0.11 uA/um, gm/ID 28 (sizing/sg13_lv_nmos_gmid.csv, bias bench op)
xmn1 nbias nbias vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* W/L of mn1, biases the mn2c gate so mn2 sits at VDS of mn1
xmn1c ncas ncas nbias vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 8 times mn1c
xmn2c pbias ncas ndrain vss sg13_lv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
* 8 times mn1, 2.2 uA at nVt ln 8 across rs
xmn2 ndrain nbias nsource vss sg13_lv_nmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
* 28 kOhm, 62 mV at 2.2 uA
xrs nsource vss vss rppd w=1u l=108u b=0

* start-up
* long trickle device, 0.6 uA while vdd is up
xmsu1 kick vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* half of mn1, sinks the trickle once the core runs
xmsu2 kick nbias vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* kick, off with VGS -0.16 V in operation
xmsu3 pbias kick nbias vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VGS/R share
* copy of mp2, 2.2 uA PTAT into ma
xmpb gate_b pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 0.45 uA/um, VGS 0.24 V falling 0.55 mV/K (bias bench temperature sweep)
xma gate_b vgs vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* follower into rc, gm/ID 19 at 15.6 uA
xmb pref gate_b vgs vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 15.5 kOhm, 62 % of the master current as VGS/R
xrc vgs vss vss rppd w=1u l=60.1u b=0

* beta multiplier share
* half of mnp like mn1c to mn1, so the mirror drain sits at nbias
xmnc pref ncas share vss sg13_lv_nmos w=40.65u l=0.5u ng=4 as=10.77p ad=7.723p ps=63.09u pd=42.17u
* 4.1 times mn1, 38 % of the master current, PTAT; this ratio balances icp*R2 over temperature
xmnp share nbias vss vss sg13_lv_nmos w=81.3u l=1u ng=8 as=18.5p ad=15.45p ps=105.3u pd=84.34u

* master diode with replica switch
* 16 units of 2u/2u at 1.55 uA, gm/ID 10 (bias bench op), L 2u for matching
xmref pref_d pref vdd vdd sg13_lv_pmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
* 16 units of switch, always on
xsref pref vss pref_d vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* code inverters
* logic load only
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
* 2^k units of 2u/2u, one 1.5625 uA step a unit; switches 0.5u a unit, drop under 70 mV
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
* 64 units, 100 uA
xmvco tail_vco pref vdd vdd sg13_lv_pmos w=128u l=2u ng=64 as=24.92p ad=24.32p ps=156.9u pd=152.3u
xsvco ivco vss tail_vco vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
* 32 units, 50 uA
xmpresc tail_presc pref vdd vdd sg13_lv_pmos w=64u l=2u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xspresc ipresc vss tail_presc vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* 32 units, 50 uA
xmlobuf tail_lobuf pref vdd vdd sg13_lv_pmos w=64u l=2u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xslobuf ilobuf vss tail_lobuf vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* estimated wire loads
cwire_pref pref vss 200f
cwire_icp icp vss 100f
.ends bias
