* Source-switched ratioed charge pump

.subckt cp_inv a y vdd vss
* Wp 2x Wn for balanced edges
Xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cp_inv

.subckt cp_nor2 a b y vdd vss
* static control gate
Xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpb y b mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends cp_nor2

.subckt cp_nand2 a b y vdd vss
* first gate of each switch path
Xna y a mid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnb mid b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpa y a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpb y b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends cp_nand2

.subckt cp_nand2_drive a b y vdd vss
* drives the DN switch gate (59 um) or the t_inv inverter (48 um of gate)
Xna y a mid vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xnb mid b vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xpa y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xpb y b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends cp_nand2_drive

.subckt cp_tinv a y vdd vss
* the UP-path inverter whose delay is t_inv, fanout 1 into the 48 um UP switch
Xn y a vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Xp y a vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
.ends cp_tinv

.subckt cp up dn en up_test ibias out vdd vss

* reference diode: ibias into a wide-swing diode, a replica of one eighth of N3
* L 0.5u for the 0.3 V window, 5 um fingers throughout so the ratios are finger ratios of equal devices
XN5c ibias vcn n5d vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XN5 n5d ibias n5s vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XN5sw n5s vdd vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* cascode bias: P diode for vcp, N diode for vcn, both tuned on the pump DC sweep
* (ratio flatness over 0.3 V to vdd - 0.3 V at codes 8, 24, 63)
XNb1 vcp ibias vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XPcb vcp vcp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XPcb2 vcn vcp vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNcb vcn vcn vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* up mirror branch: N3 is 8x N5 (Iup = 8 ibias), P3 the diode that P1 copies
XN3sw n3s vdd vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XN3 n3d ibias n3s vss sg13_lv_nmos w=160u l=0.5u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
XN3c vgp vcn n3d vss sg13_lv_nmos w=160u l=0.5u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
XP3c vgp vcp p3d vdd sg13_lv_pmos w=240u l=0.13u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u
XP3 p3d vgp p3s vdd sg13_lv_pmos w=160u l=0.26u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
XP3sw p3s vss vdd vdd sg13_lv_pmos w=48u l=0.13u ng=10 as=10.56p ad=9.12p ps=62u pd=51.8u

* UP source: P1 and P1c are copies of P3 and P3c
* P3sw is the always-on replica of the 48 um switch, so its drop cancels in the mirror
XP1sw p1s sw_p vdd vdd sg13_lv_pmos w=48u l=0.13u ng=10 as=10.56p ad=9.12p ps=62u pd=51.8u
XP1 p1d vgp p1s vdd sg13_lv_pmos w=160u l=0.26u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
XP1c out vcp p1d vdd sg13_lv_pmos w=240u l=0.13u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u

* DN source: N1/N3 = 1.484 sets Idn/Iup = 2 t_inv/t_PFD + 1 = 1.478 at tt, code 24, vdd/2 (pump bench)
* N1sw, N1 and N1c are all 1.484x their N3 branch twins
XN1sw n1s sw_n vss vss sg13_lv_nmos w=59.36u l=0.13u ng=12 as=12.76p ad=11.28p ps=74.41u pd=63.92u
XN1 n1d ibias n1s vss sg13_lv_nmos w=237.44u l=0.5u ng=47 as=45.87p ad=45.87p ps=260.7u pd=260.7u
XN1c out vcn n1d vss sg13_lv_nmos w=237.44u l=0.5u ng=47 as=45.87p ad=45.87p ps=260.7u pd=260.7u

* static controls
* en low holds both sources off; up_test high turns the UP source on alone and the DN source off
xen en en_n vdd vss cp_inv
xtest up_test up_test_n vdd vss cp_inv
xdnen en_n up_test dn_enable vdd vss cp_nor2

* switch paths
* Both paths are two NAND2 of the same size into about the same load, so the UP path is the DN
* path plus the t_inv inverter alone (t_inv 39 ps, DN path 141 ps, UP path 175 ps at tt).
xup1 up en up_gate_n vdd vss cp_nand2
xup2 up_gate_n up_test_n up_on vdd vss cp_nand2_drive
xtinv up_on sw_p vdd vss cp_tinv
xdn1 dn dn_enable dn_gate_n vdd vss cp_nand2
xdn2 dn_gate_n vdd sw_n vdd vss cp_nand2_drive

* estimated wire loads
cwire_sw_p sw_p vss 20f
cwire_sw_n sw_n vss 20f
cwire_up_on up_on vss 10f
cwire_vgp vgp vss 20f
cwire_out out vss 20f
.ends cp

