* Complementary LC VCO, eight bands from 5.3 to 6.6 GHz
.subckt vco vtune band2 band1 band0 ibias outp outn vdd vss

* tail mirror from 100 uA
* 10 uA/um at L 0.5u, gm/ID 10 (sizing/sg13_lv_nmos_gmid.csv), L 4x minimum for flicker
XMbias ibias ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* gate-line low-pass
* The beta multiplier's noise, passed on 30 times by the mirror, set the close-in phase noise, so the
* tail gate is fed through a 17 kHz low-pass (975 kOhm, 9.4 pF with the tail's own gate). The
* resistor's thermal noise falls as 1/(C sqrt(R)) above the corner, hence the large R.
Xrfilter ibias tail_gate vss rppd w=0.5u l=1920u b=0
Xcfilter_a tail_gate vss cap_cmim w=50u l=50u
Xcfilter_b tail_gate vss cap_cmim w=50u l=50u

* fast settling at power-up
* The filter's 9 us time constant would hold back start-up, so a switch shorts the resistor until
* the timer node has discharged, 0.8 to 1.2 us after supply-on. By then the gate is within 0.2 mV
* of the diode, and opening the switch moves it by under 0.5 mV. The switch passes 0.45 V and turns
* off once its own gate falls below about 1 V, so two inverters drive it rather than the timer.
* 0.6 mS on at ss -40 C, 16 ns with the filter
XMsettle ibias settle tail_gate vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1 pF from vdd, so the timer node rises with the supply
Xctimer vdd timer cap_cmim w=26u l=26u
* 1/200 of the diode's W/L, about 0.9 uA
XMtimer timer ibias vss vss sg13_lv_nmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* long first stage, since its input ramps slowly
XMtimer_inv_n timer_b timer vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMtimer_inv_p timer_b timer vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* logic load only
XMsettle_inv_n settle timer_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsettle_inv_p settle timer_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 20 diode units, 2 mA. At 3 mA the wider pair's larger swing flattened the varactors' range, and the
* band overlap at ss_hot fell to 0.24 (vco bench). At ss and -40 C the tail sits in triode, so its
* width still counts there: band 7 at 0 V started in 5.2 ns with 22 units and 6.1 ns with 18 (hand runs).
XMtail tail tail_gate vss vss sg13_lv_nmos w=200u l=0.5u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u

* cross-coupled pairs
* At ss, 1.14 V and -40 C the tail sits in triode and the pair's own Vgs_n + Vsg_p sets the current,
* so width buys the start-up current there. 2.5 times the first width takes the supply current at that
* crossing's operating point from 0.38 to 0.71 mA at gm/ID about 20 (14 at tt), and band 7 at 0 V,
* the slowest case, starts there in 6.3 ns (hand runs; sizing/sg13_lv_nmos_gmid.csv)
XMn_p outp outn tail vss sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u
XMn_n outn outp tail vss sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u
* twice the nmos width for equal gm (sizing/sg13_lv_pmos_gmid.csv)
XMp_p outp outn vdd vdd sg13_lv_pmos w=200u l=0.13u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
XMp_n outn outp vdd vdd sg13_lv_pmos w=200u l=0.13u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u

* tank coil and fixed capacitance
Xcoil outp outn vss vco_coil
* With the wider pair in place, 7.4 um puts 5.8 GHz on band 2 at 0.59 V at tt, near vdd/2 (vco bench,
* 6.7 to 8.0 um tried); it lowers every band from the 6.7 um trial's, which was chosen for the lowest
* band at the ss_bcs crossing, where the vco bench has not been run on this capacitor
Xcfixed outp outn cap_cmim w=7.4u l=7.4u

* band control inverters
* logic load only
XMband0_n band0_b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMband0_p band0_b band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMband1_n band1_b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMband1_p band1_b band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMband2_n band2_b band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMband2_p band2_b band2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* capacitor bank, bit 0; band high connects it
* 79 fF a side, 147 MHz a step at 5.8 GHz against 235 MHz of varactor range (vco bench)
Xcbank0_p outp bank0_p cap_cmim w=7.2u l=7.2u
Xcbank0_n outn bank0_n cap_cmim w=7.2u l=7.2u
* 39 fF on, 4 fF off across the tank, Q 15 on at 5.8 GHz (ac check of the bit)
XMbank0 bank0_p band0 bank0_n vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
* 19 kOhm to the inverted bit, so the off switch sits reverse biased at vdd
Xrbank0_p bank0_p band0_b vss rppd w=0.5u l=38u b=0
Xrbank0_n bank0_n band0_b vss rppd w=0.5u l=38u b=0

* capacitor bank, bit 1
* bits 1 and 2 are 2 and 4 copies of bit 0
Xcbank1_p outp bank1_p cap_cmim w=14.4u l=7.2u
Xcbank1_n outn bank1_n cap_cmim w=14.4u l=7.2u
XMbank1 bank1_p band1 bank1_n vss sg13_lv_nmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u
Xrbank1_p bank1_p band1_b vss rppd w=0.5u l=38u b=0
Xrbank1_n bank1_n band1_b vss rppd w=0.5u l=38u b=0

* capacitor bank, bit 2
Xcbank2_p outp bank2_p cap_cmim w=14.4u l=14.4u
Xcbank2_n outn bank2_n cap_cmim w=14.4u l=14.4u
XMbank2 bank2_p band2 bank2_n vss sg13_lv_nmos w=56u l=0.13u ng=16 as=11.69p ad=10.64p ps=69.68u pd=62.08u
Xrbank2_p bank2_p band2_b vss rppd w=0.5u l=38u b=0
Xrbank2_n bank2_n band2_b vss rppd w=0.5u l=38u b=0

* varactor gate bias, 0.7 vdd
Xrdivider_top vdd vvar vss rppd w=0.5u l=24u b=0
Xrdivider_bottom vvar vss vss rppd w=0.5u l=56u b=0
* bypass
Xcvvar vvar vss cap_cmim w=20u l=20u

* varactors, gate bias vdd
* The source and drain sit on vtune and the gate faces the tank, so capacitance falls as vtune rises
* and K_VCO is positive. vtune sees only the channel and the reverse-biased junctions.
* coupling about 3x the varactor at full inversion
Xcvar_high_p outp var_high_p cap_cmim w=20.3u l=20.3u
Xcvar_high_n outn var_high_n cap_cmim w=20.3u l=20.3u
* L 0.26u keeps Q near 12 at 5.8 GHz, 2 um fingers; sets 1.6 band steps of range (vco bench)
XMvar_high_p vtune var_high_p vtune vss sg13_lv_nmos w=54u l=0.26u ng=27 rfmode=1 as=10.56p ad=10.56p ps=66.56u pd=66.56u
XMvar_high_n vtune var_high_n vtune vss sg13_lv_nmos w=54u l=0.26u ng=27 rfmode=1 as=10.56p ad=10.56p ps=66.56u pd=66.56u
* 19 kOhm bias feed, 1 % of the tank loss
Xrvar_high_p var_high_p vdd vss rppd w=0.5u l=38u b=0
Xrvar_high_n var_high_n vdd vss rppd w=0.5u l=38u b=0

* varactors, gate bias 0.7 vdd, centre 0.36 V lower to flatten K_VCO over the window
Xcvar_low_p outp var_low_p cap_cmim w=20.3u l=20.3u
Xcvar_low_n outn var_low_n cap_cmim w=20.3u l=20.3u
XMvar_low_p vtune var_low_p vtune vss sg13_lv_nmos w=54u l=0.26u ng=27 rfmode=1 as=10.56p ad=10.56p ps=66.56u pd=66.56u
XMvar_low_n vtune var_low_n vtune vss sg13_lv_nmos w=54u l=0.26u ng=27 rfmode=1 as=10.56p ad=10.56p ps=66.56u pd=66.56u
Xrvar_low_p var_low_p vvar vss rppd w=0.5u l=38u b=0
Xrvar_low_n var_low_n vvar vss rppd w=0.5u l=38u b=0
.ends vco
