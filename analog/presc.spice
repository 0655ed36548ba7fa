* CML divide-by-4/5 prescaler with CMOS output

* CML latch, transparent while ckt is high
.subckt presc_latch dp dn ckt ckh qp qn vdd vss
Xrp vdd qp vss rppd w=1u l=2.75u b=0 $ about 780 ohm and 0.5 V swing; 2.6u miscounted at 5.8 GHz with bcs rppd at ss, 125 C
Xrn vdd qn vss rppd w=1u l=2.75u b=0
Xdp qn dp track vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ gm/ID 9 at 30 uA/um (sizing/sg13_lv_nmos_gmid.csv), gain 2
Xdn qp dn track vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
Xhp qn qp hold vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ gm/ID 8 at 50 uA/um, regeneration gain 1.7
Xhn qp qn hold vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
Xct track ckt vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 2.7x the clock diode
Xch hold ckh vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends presc_latch

* CML latch whose track input is NOR(a, b), with the series side drawn as in a CMOS NOR
.subckt presc_norlatch ap an bp bn ckt ckh qp qn vdd vss
Xrp vdd qp vss rppd w=1u l=2.75u b=0
Xrn vdd qn vss rppd w=1u l=2.75u b=0
Xa qp ap track vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xb qp bp track vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xsa series an track vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u $ series pair, wider for equal drive
Xsb qn bn series vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
Xhp qn qp hold vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
Xhn qp qn hold vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
Xct track ckt vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xch hold ckh vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends presc_norlatch

* CML latch held at 0 while run is low
.subckt presc_gatedlatch dp dn ckt ckh run stop qp qn nbias vdd vss
Xrp vdd qp vss rppd w=1u l=2.75u b=0
Xrn vdd qn vss rppd w=1u l=2.75u b=0
Xdp qn dp track vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
Xdn qp dn track vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
Xhp qn qp hold vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
Xhn qp qn hold vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
Xct track ckt tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xch hold ckh tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xrun tail run vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 30 mV drop at the peak current
Xstop qp stop force vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xforce force nbias vss vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ 9x the diode, 0.45 mA holds qp a swing low
.ends presc_gatedlatch

.subckt presc inp inn mc ibias out vdd vss

* clock bias
* The clock transistors are the latch tails. Their gates sit at a diode's voltage through
* the bias resistors, so the rest current is mirrored from ibias and the clock swing on top
* steers it; there is no tail transistor, which leaves room for a 0.45 V swing at 1.14 V.
* The clock lines get their own 150 uA diode so that their DC level, which the clock's swing
* pulls through the gate capacitance, settles within a few nanoseconds.
Xdiode ibias ibias vss vss sg13_lv_nmos w=1.33u l=0.13u as=0.4522p ad=0.4522p ps=3.34u pd=3.34u $ 38 uA/um, same L as the clock tails
Xsink pbias ibias vss vss sg13_lv_nmos w=1.33u l=0.13u as=0.4522p ad=0.4522p ps=3.34u pd=3.34u
Xpdiode pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpmirror clkbias pbias vdd vdd sg13_lv_pmos w=6u l=0.26u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ 3x, 150 uA
Xclkdiode clkbias clkbias vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ 50 uA/um, tails at 0.4 mA each at rest, 1 kOhm
Xcclkbias clkbias vss cap_cmim w=16u l=16u $ 380 fF, holds off the clock's common-mode ripple

* input coupling
Xcp inp ckp cap_cmim w=14u l=14u $ 290 fF against about 75 fF of gates and wire, 80 percent of the swing
Xcn inn ckn cap_cmim w=14u l=14u
Xrbp ckp clkbias vss rppd w=0.5u l=2.6u b=0 $ 1.5 kOhm, corner at 300 MHz
Xrbn ckn clkbias vss rppd w=0.5u l=2.6u b=0
cwire_ckp ckp vss 40f
cwire_ckn ckn vss 40f

* modulus control, mc drives the run switch itself to save a gate delay
Xmi1 stop mc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmi2 stop mc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* flip-flops
Xff1m q2p q2n q3p q3n ckn ckp m1p m1n vdd vss presc_norlatch
Xff1s m1p m1n ckp ckn q1p q1n vdd vss presc_latch
Xff2m q1p q1n ckn ckp m2p m2n vdd vss presc_latch
Xff2s m2p m2n ckp ckn q2p q2n vdd vss presc_latch
Xff3m q2p q2n ckn ckp m3p m3n vdd vss presc_latch
Xff3s m3p m3n ckp ckn mc stop q3p q3n ibias vdd vss presc_gatedlatch
cwire_q1p q1p vss 12f
cwire_q1n q1n vss 12f
cwire_q2p q2p vss 12f
cwire_q2n q2n vss 12f
cwire_q3p q3p vss 16f
cwire_q3n q3n vss 16f

* CML to CMOS, from the first flip-flop's master, half an input cycle ahead of its slave,
* which widens the window for the modulus control
Xcl1 cx cx vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
Xcl2 cy cx vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
Xci1 cx m1n ctail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xci2 cy m1p ctail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xct ctail ibias vss vss sg13_lv_nmos w=10.6u l=0.13u ng=2 as=3.604p ad=2.014p ps=22.56u pd=11.36u $ 8x the diode, 0.4 mA
Xon out cy vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ fanout 6 into the counters and the frequency counter (sizing/gate_delay.csv)
Xop out cy vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
.ends presc
