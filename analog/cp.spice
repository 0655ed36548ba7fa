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

.subckt cp_aoi21 a b c y vdd vss
* not (a and b or c), hold gate of the UP cascode
Xna y a mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnc y c vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpa top a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpb top b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpc y c top vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends cp_aoi21

.subckt cp_nand2 a b y vdd vss
* first gate of each switch path, fanout 3 into the 16 um gate after it
Xna y a mid vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xnb mid b vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xpa y a vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xpb y b vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends cp_nand2

.subckt cp_nand2_drive a b y vdd vss
* drives the DN switch with its kick capacitor, or the t_inv inverter, sized so that a 150 ps
* reset pulse still reaches the switch gates at full swing
Xna y a mid vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Xnb mid b vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Xpa y a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Xpb y b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
.ends cp_nand2_drive

.subckt cp_tinv a y vdd vss
* the UP-path inverter whose delay is t_inv, into the 48 um UP switch and its kick capacitor
Xn y a vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Xp y a vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
.ends cp_tinv

.subckt cp_kick_driver a y vdd vss
* minimum inverter: its load is the p1d kick alone
Xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cp_kick_driver

.subckt cp up dn en up_test ibias out vdd vss

* reference diode: ibias into a wide-swing diode, one eighth of the N3 branch
* every N device here is a slice of its N3 branch twin, so the ratios are finger ratios
XN5c ibias vcn n5d vss sg13_lv_nmos w=12u l=0.26u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XN5 n5d ibias n5s vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XN5sw n5s vdd vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* cascode bias: P diode for vcp, N diode for vcn, set on the pump DC sweep
* (ratio over 0.3 V to vdd - 0.3 V at codes 8, 24 and 63)
* Pcb at L 1u keeps the UP cascode saturated at vdd - 0.3 V up to code 63
XNb1 vcp ibias nb1s vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XNb1sw nb1s vdd vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XPcb vcp vcp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XPcb2 vcn vcp vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* L 2u lifts vcn so that the N mirror keeps about 0.2 V across it
XNcb vcn vcn vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* up mirror branch: N3 is 8x N5 (Iup = 8 ibias), P3 the diode that P1 copies
* mirrors at L 0.5u for output resistance, cascodes short so their gates can be kicked
XN3sw n3s vdd vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XN3 n3d ibias n3s vss sg13_lv_nmos w=160u l=0.5u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
XN3c vgp vcn n3d vss sg13_lv_nmos w=96u l=0.26u ng=32 as=19.14p ad=18.24p ps=114.8u pd=108.2u
XP3c vgp vcp p3d vdd sg13_lv_pmos w=144u l=0.13u ng=64 as=28.04p ad=27.36p ps=173.4u pd=168.3u
XP3 p3d vgp p3s vdd sg13_lv_pmos w=320u l=0.5u ng=64 as=62.3p ad=60.8p ps=354.9u pd=344.3u
XP3sw p3s vss vdd vdd sg13_lv_pmos w=48u l=0.13u ng=10 as=10.56p ad=9.12p ps=62u pd=51.8u

* UP source: P1, P1c and P1sw are copies of P3, P3c and P3sw
* P1c and P3c in 2.25 um fingers, one beside each P1 and P3 finger on its drain diffusion
* P3sw is the always-on replica of the UP switch, so its drop cancels in the mirror
XP1sw p1s sw_p vdd vdd sg13_lv_pmos w=48u l=0.13u ng=10 as=10.56p ad=9.12p ps=62u pd=51.8u
XP1 p1d vgp p1s vdd sg13_lv_pmos w=320u l=0.5u ng=64 as=62.3p ad=60.8p ps=354.9u pd=344.3u
XP1c out g1p p1d vdd sg13_lv_pmos w=144u l=0.13u ng=64 as=28.04p ad=27.36p ps=173.4u pd=168.3u

* DN source: N1/N3 = 1.440 centres Idn/Iup on 2 t_inv/t_PFD + 1 over the corners
* (pump bench on the extracted pair); N1sw and N1c are 1.428x their N3 branch twins, N1 1.440x, drawn
* in 4.76, 4.8 and 2.855 um fingers
XN1sw n1s sw_n vss vss sg13_lv_nmos w=28.56u l=0.13u ng=6 as=6.854p ad=5.426p ps=40.96u pd=30.84u
XN1 n1d ibias n1s vss sg13_lv_nmos w=230.4u l=0.5u ng=48 as=61.07p ad=43.81p ps=371.2u pd=248.7u
XN1c out g1n n1d vss sg13_lv_nmos w=137.04u l=0.26u ng=48 as=36.3p ad=26.0p ps=231u pd=155.3u

* kicked cascode gates
* With the source switch alone, p1d and n1d had to be recharged by the source's own current at
* every turn-on (390 to 610 ps to half current) and drained into out after turn-off, so the pulse
* charge grew faster than its width. Each cascode gate therefore follows its switch gate through a
* capacitor: it is held at vcp or vcn while the source is on and kicked about 0.7 V past cut-off
* when it turns off. The internal node then stays near its on level, and the current settles within
* 30 to 70 ps of the switch edge (pump bench). The capacitor gives back at the next edge what it
* took, so the bias lines see only the difference.
* kick: 0.7 V at the gate against 220 fF of P1c and 200 fF of N1c
Xkick_p sw_p g1p cap_cmim w=12.11u l=12.11u
Xkick_n sw_n g1n cap_cmim w=11.55u l=11.55u

* drain holders
* While a source is off, its mirror's drain is tied to the same node of its own diode branch, so
* p1d and n1d start every pulse at their working level whatever the pump did before. Each holder
* opens one gate ahead of its source's switch and closes one gate after it, so it never conducts
* with the source on, nor in the trim's UP-only state, where up_on stays high.
* 1 um: only the off-state leakage and the turn-off step pass through it; XHp is 2.5 um so that
* up_on carries the load on which N1/N3 was centred before the kick's driver was added
XHp p1d up_on p3d vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XHn n1d dn_gate_n n3d vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* p1d kick
* With p1d held, the pump still locked 20 to 60 ps short of 2 t_inv, its UP pulses giving more
* charge than the ratio expects. A pmos gate on p1d, driven from up_on, takes some back at every
* turn-on: its channel forms from p1d as its gate falls. The holder undoes the opposite step at
* turn-off. A MIM kick of the kit's smallest size moved the fast cold pump about three times as far
* as the typical one; the pmos gate moves the three corners more alike.
* 5 um from held-offset runs at 2.5 um, which moved the lock 18, 18 and 12 ps at tt, ss_hot and ff_cold
XKk p1d p1d_kick p1d vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* hold switches close after the kick and open before it, so no charge passes to the bias line
XSp g1p hold_p vcp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSn g1n hold_n vcn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* vcn is 0.6 V, too high for the nmos alone to pass quickly
XSnp g1n hold_n_b vcn vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Clamps tie each kicked gate to its rail while its hold switch is open, so the gate starts every
* turn-on kick from the rail and not from wherever the last kick and leakage left it. They are off
* while the hold switches conduct, since at code 8 vcn carries only 1.2 uA.
* 1 um brings the kicked gate back to its rail well inside the off time (g1p held at vdd to within
* 1 mV at every turn-on in the 160-cycle hand holds)
XKp g1p hold_p vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKn g1n hold_n_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdp up_gate_n up_test_n sw_p hold_p vdd vss cp_aoi21
xswnb sw_n sw_n_b vdd vss cp_inv
xholdn dn_gate_n sw_n_b hold_n vdd vss cp_nor2
xholdnb hold_n hold_n_b vdd vss cp_inv

* bias line bypass
* Small caps take the kicks' steps. Without its own, ibias rose 20 to 26 mV in every DN pulse at
* ss_hot as N1's gate charge moved with n1d, and the DN current ran at 1.5 times its DC value. The
* ibias bypass keeps the DN current at its DC value through the pulse.
Xbypass_vgp vgp vdd cap_cmim w=36.51u l=36.51u
Xbypass_vcn vcn vss cap_cmim w=25.82u l=25.82u
Xbypass_vcp vcp vdd cap_cmim w=25.82u l=25.82u
* 1 pF
Xbypass_ibias ibias vss cap_cmim w=25.82u l=25.82u

* static controls
* en low holds both sources off, and up_test high turns the UP source on alone and the DN source off
xen en en_n vdd vss cp_inv
xtest up_test up_test_n vdd vss cp_inv
xdnen en_n up_test dn_enable vdd vss cp_nor2

* switch paths
* Both paths are the same two NAND2 into about the same load, so the UP path is the DN path plus
* the t_inv inverter alone.
xup1 up en up_gate_n vdd vss cp_nand2
xup2 up_gate_n up_test_n up_on vdd vss cp_nand2_drive
xtinv up_on sw_p vdd vss cp_tinv
xkickdrv up_on p1d_kick vdd vss cp_kick_driver
xdn1 dn dn_enable dn_gate_n vdd vss cp_nand2
xdn2 dn_gate_n vdd sw_n vdd vss cp_nand2_drive
.ends cp
