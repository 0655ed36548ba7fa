* Third-order passive loop filter with preset switches

.subckt lf_inv a y vdd vss
* Wp 2x Wn
Xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lf_inv

.subckt lf_driver a y vdd vss
* 4x lf_inv, drives the wide switch gates
Xn y a vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ends lf_driver

.subckt lf_nand2 a b y vdd vss
* static decode gate
Xna y a mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lf_nand2

.subckt lf_nor2 a b y vdd vss
* static decode gate
Xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpb y b mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends lf_nor2

.subckt lf_switch a b on on_n vdd vss
* transmission gate for the in and vtune nodes, which carry no test current
Xn a on b vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xp a on_n b vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends lf_switch

.subckt lf_switch_wide a b on on_n vdd vss
* transmission gate for the C2 node and the taps, 42 ohm at tt and 62 ohm at ss_hot near vdd/3
Xn a on b vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
Xp a on_n b vdd sg13_lv_pmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
.ends lf_switch_wide

.subckt lf in vtune preset vpreset_sel1 vpreset_sel0 vdd vss

* C1, R2-C2, R3 to the tuning line
* No C3 plate is drawn: the varactors (0.34 to 0.73 pF small-signal) and the tuning line's wire
* (0.15 pF) set the third pole, and every 0.1 pF more at either node costs about 1 degree of phase
* margin (sizing/loop_filter.py).
* C1 0.5 pF, twice the pump's own output, so the margin holds if the pump changes
Xc1 in vss cap_cmim w=18.2u l=18.2u
* R2 7 kOhm, 508 ohm/um at w 0.5u plus 140 ohm of heads; code 23 at the typical K_VCO after trim
Xr2 in c2top vss rppd w=0.5u l=13.5u b=0
* C2 26.4 pF as four 6.6 pF plates, zero at 0.86 MHz
Xc2a c2top vss cap_cmim w=66.3u l=66.3u
Xc2b c2top vss cap_cmim w=66.3u l=66.3u
Xc2c c2top vss cap_cmim w=66.3u l=66.3u
Xc2d c2top vss cap_cmim w=66.3u l=66.3u
* R3 2 kOhm, third pole 90 to 160 MHz on the varactors and wire
Xr3 in vtune vss rppd w=0.5u l=3.66u b=0

* preset decode
* vpreset_sel 00: every node to vdd/2. 01: every node to vdd/3 (vdd/2 - 0.2 V at 1.2 V).
* 10: every node to 2 vdd/3. 11: the C2 node alone to vdd/3, with in and vtune released, for
* the loop-gain trim in which the UP test current flows through R2 into the held C2 node.
xpreset_n preset preset_n vdd vss lf_inv
xpreset_on preset_n preset_on vdd vss lf_driver
xpreset_off preset_on preset_off vdd vss lf_driver
xmid_sel vpreset_sel1 vpreset_sel0 sel_mid vdd vss lf_nor2
xmid_n preset sel_mid tap_mid_off vdd vss lf_nand2
xmid_on tap_mid_off tap_mid_on vdd vss lf_driver
xlow_n preset vpreset_sel0 tap_low_off vdd vss lf_nand2
xlow_on tap_low_off tap_low_on vdd vss lf_driver
xsel1_n vpreset_sel1 sel1_n vdd vss lf_inv
xhigh_sel sel1_n vpreset_sel0 sel_high vdd vss lf_nor2
xhigh_n preset sel_high tap_high_off vdd vss lf_nand2
xhigh_on tap_high_off tap_high_on vdd vss lf_driver
xc2only vpreset_sel1 vpreset_sel0 c2_only_n vdd vss lf_nand2
xnode_n preset c2_only_n node_off vdd vss lf_nand2
xnode_on node_off node_on vdd vss lf_driver

* divider, six segments of 35 ohm, powered only during preset
* Low impedance on purpose: the bus must hold within 10 mV while the test current flows
* into it, which costs 5.7 mA for the few microseconds of preset. The end segments are
* 13 and 9 ohm short to make up for the header and footer switches.
XMheader top preset_off vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
Xrseg1 top tap5 vss rppd w=20u l=1.45u b=0
Xrseg2 tap5 tap_high vss rppd w=20u l=2.42u b=0
Xrseg3 tap_high tap_mid vss rppd w=20u l=2.42u b=0
Xrseg4 tap_mid tap_low vss rppd w=20u l=2.42u b=0
Xrseg5 tap_low tap1 vss rppd w=20u l=2.42u b=0
Xrseg6 tap1 bottom vss rppd w=20u l=1.75u b=0
XMfooter bottom preset_on vss vss sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* tap select onto the preset bus
xsw_mid tap_mid bus tap_mid_on tap_mid_off vdd vss lf_switch_wide
xsw_low tap_low bus tap_low_on tap_low_off vdd vss lf_switch_wide
xsw_high tap_high bus tap_high_on tap_high_off vdd vss lf_switch_wide

* node switches
xsw_c2 bus c2top preset_on preset_off vdd vss lf_switch_wide
xsw_in bus in node_on node_off vdd vss lf_switch
xsw_vtune bus vtune node_on node_off vdd vss lf_switch

* estimated wire loads
cwire_bus bus vss 100f
cwire_in in vss 40f
cwire_vtune vtune vss 40f
.ends lf
