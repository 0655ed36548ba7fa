* Complementary LC VCO, 5.3 to 6.2 GHz in eight bands
.subckt vco vtune band2 band1 band0 ibias outp outn vdd vss

* tail mirror, 40:1 from 100 uA
XMbias ibias ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMtail tail ibias vss vss sg13_lv_nmos w=400u l=0.5u ng=80 as=77.5p ad=76p ps=441u pd=430.4u

* cross-coupled pairs
XMn_p outp outn tail vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMn_n outn outp tail vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMp_p outp outn vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
XMp_n outn outp vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* tank coil and fixed capacitance
Xcoil outp outn vss vco_coil
Xcfixed outp outn cap_cmim w=13.5u l=13.5u

* band control inverters
XMband0_n band0_b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMband0_p band0_b band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMband1_n band1_b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMband1_p band1_b band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMband2_n band2_b band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMband2_p band2_b band2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* capacitor bank, bit 0
Xcbank0_p outp bank0_p cap_cmim w=6.8u l=6.8u
Xcbank0_n outn bank0_n cap_cmim w=6.8u l=6.8u
XMbank0 bank0_p band0 bank0_n vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
Xrbank0_p bank0_p band0_b vss rppd w=0.5u l=38u b=0
Xrbank0_n bank0_n band0_b vss rppd w=0.5u l=38u b=0

* capacitor bank, bit 1
Xcbank1_p outp bank1_p cap_cmim w=13.6u l=6.8u
Xcbank1_n outn bank1_n cap_cmim w=13.6u l=6.8u
XMbank1 bank1_p band1 bank1_n vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
Xrbank1_p bank1_p band1_b vss rppd w=0.5u l=38u b=0
Xrbank1_n bank1_n band1_b vss rppd w=0.5u l=38u b=0

* capacitor bank, bit 2
Xcbank2_p outp bank2_p cap_cmim w=13.6u l=13.6u
Xcbank2_n outn bank2_n cap_cmim w=13.6u l=13.6u
XMbank2 bank2_p band2 bank2_n vss sg13_lv_nmos w=48u l=0.13u ng=16 as=10.02p ad=9.12p ps=60.68u pd=54.08u
Xrbank2_p bank2_p band2_b vss rppd w=0.5u l=38u b=0
Xrbank2_n bank2_n band2_b vss rppd w=0.5u l=38u b=0

* varactor gate bias
Xrdivider_top vdd vvar vss rppd w=0.5u l=24u b=0
Xrdivider_bottom vvar vss vss rppd w=0.5u l=56u b=0
Xcvvar vvar vss cap_cmim w=20u l=20u

* varactors, gate bias vdd
Xcvar_high_p outp var_high_p cap_cmim w=18.2u l=18.2u
Xcvar_high_n outn var_high_n cap_cmim w=18.2u l=18.2u
XMvar_high_p vtune var_high_p vtune vss sg13_lv_nmos w=44u l=0.26u ng=22 rfmode=1 as=8.96p ad=8.36p ps=56.96u pd=52.36u
XMvar_high_n vtune var_high_n vtune vss sg13_lv_nmos w=44u l=0.26u ng=22 rfmode=1 as=8.96p ad=8.36p ps=56.96u pd=52.36u
Xrvar_high_p var_high_p vdd vss rppd w=0.5u l=38u b=0
Xrvar_high_n var_high_n vdd vss rppd w=0.5u l=38u b=0

* varactors, gate bias 0.7 vdd
Xcvar_low_p outp var_low_p cap_cmim w=18.2u l=18.2u
Xcvar_low_n outn var_low_n cap_cmim w=18.2u l=18.2u
XMvar_low_p vtune var_low_p vtune vss sg13_lv_nmos w=44u l=0.26u ng=22 rfmode=1 as=8.96p ad=8.36p ps=56.96u pd=52.36u
XMvar_low_n vtune var_low_n vtune vss sg13_lv_nmos w=44u l=0.26u ng=22 rfmode=1 as=8.96p ad=8.36p ps=56.96u pd=52.36u
Xrvar_low_p var_low_p vvar vss rppd w=0.5u l=38u b=0
Xrvar_low_n var_low_n vvar vss rppd w=0.5u l=38u b=0
.ends vco
