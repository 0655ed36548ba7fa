* Tristate PFD of NAND flip-flops with NAND reset

.subckt pfd_inv a y vdd vss
* Wp 2x Wn, 27 ps at fanout 1 (sizing/gate_delay.csv)
Xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends pfd_inv

.subckt pfd_driver a y vdd vss
* 4x pfd_inv, drives the pump, phmon and 20 fF of route
Xn y a vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ends pfd_driver

.subckt pfd_nand2 a b y vdd vss
* stacked nmos 2x the inverter's
Xna y a mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends pfd_nand2

.subckt pfd_nand2_q a b y vdd vss
* output gate, 4x for the q fanout of 3 and a sharp clock-to-q edge into the reset buffers
Xna y a mid vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xnb mid b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xpa y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xpb y b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ends pfd_nand2_q

.subckt pfd_nand3 a b c y vdd vss
* stacked nmos 3x the inverter's
Xna y a mid1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xnb mid1 b mid2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xnc mid2 c vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpc y c vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends pfd_nand3

.subckt pfd_nand3_clear a b c y vdd vss
* as pfd_nand3 with a 4x pull-up on the clear input, which sets the reset edge
Xna y a mid1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xnb mid1 b mid2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xnc mid2 c vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpc y c vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ends pfd_nand3_clear

.subckt pfd_nand2_reset a b y vdd vss
* 3 um pull-down into the six clear inputs, which holds t_PFD at 147 ps at ff_cold on the extracted PFD
Xna y a mid vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.14p ad=0.57p ps=7.52u pd=3.76u
Xnb mid b vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.14p ad=0.57p ps=7.52u pd=3.76u
Xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends pfd_nand2_reset

.subckt pfd_reset_buffer a y vdd vss
* two inverters at fanout 2 restore q's edge, so the reset NAND never sees both inputs mid-swing
Xn1 mid a vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp1 mid a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xn2 y mid vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xp2 y mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
.ends pfd_reset_buffer

* rising-edge flip-flop, D tied high, active-low clear
.subckt pfd_dff clk clear_n q vdd vss
x1 n4 n2 n1 vdd vss pfd_nand2
x2 n1 clk clear_n n2 vdd vss pfd_nand3_clear
x3 n2 clk n4 n3 vdd vss pfd_nand3
x4 n3 clear_n n4 vdd vss pfd_nand2
x5 n2 qb q vdd vss pfd_nand2_q
x6 q n3 clear_n qb vdd vss pfd_nand3_clear
.ends pfd_dff

.subckt pfd ref fb up dn vdd vss

* flip-flops
xref ref clear_n qup vdd vss pfd_dff
xfb fb clear_n qdn vdd vss pfd_dff

* reset
* The reset width is gate delay alone, so it tracks t_inv over the corners. That spread is 1.8 to 1
* from ss_hot to ff_cold, wider than 250 to 150 ps, so we hold 150 ps at ff_cold and ss_hot runs
* near 275 ps. The buffers keep the later q's delay to reset constant once the edges are 20 ps
* apart. A NAND driven straight from q shortened the later pulse by about 0.3 ps for each ps of
* lead near lock, which read as pump gain.
xresetbufup qup qup_sharp vdd vss pfd_reset_buffer
xresetbufdn qdn qdn_sharp vdd vss pfd_reset_buffer
xreset qup_sharp qdn_sharp clear_n vdd vss pfd_nand2_reset

* output buffers
xupbuf1 qup up_b vdd vss pfd_inv
xupbuf2 up_b up vdd vss pfd_driver
xdnbuf1 qdn dn_b vdd vss pfd_inv
xdnbuf2 dn_b dn vdd vss pfd_driver
.ends pfd
