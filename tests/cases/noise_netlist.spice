* Hand-written test input for the netlist readers of the noise bench, not a design: two varactors
* (one written over a continuation line), a fixed capacitor, and a divider path with a dynamic flip-flop.
.subckt vco vtune outp outn vdd vss
Xcvar_p outp gate_p cap_cmim w=20u l=20u
XMvar_p vtune gate_p vtune vss sg13_lv_nmos w=54u l=0.26u ng=27
+ rfmode=1 as=10p ad=10p
XMvar_n vtune gate_n vtune vss sg13_lv_nmos w=54u l=0.26u rfmode=1 $ the other side
XMpair outp outn vss vss sg13_lv_nmos w=40u l=0.13u
* XMold vtune gate_old vtune vss sg13_lv_nmos w=1u l=1u rfmode=1
.ends vco

.subckt flop d clk qb vdd vss
Xp1 y clk vdd vdd sg13_lv_pmos w=1u l=0.13u
Xn1 y d mid vss sg13_lv_nmos w=1u l=0.13u
Xn2 mid clk vss vss sg13_lv_nmos w=1u l=0.13u
Xp2 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u
Xn3 qb y stack vss sg13_lv_nmos w=0.5u l=0.13u
Xn4 stack clk vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends flop

.subckt path d clk out vdd vss
Xretime d clk outb vdd vss flop
Xinv_n out outb vss vss sg13_lv_nmos w=1u l=0.13u
Xinv_p out outb vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends path
