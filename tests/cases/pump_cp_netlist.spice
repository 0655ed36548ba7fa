* Pump bench test input: a cut-down extracted netlist with cp and a neighbour

.subckt pfd ref fb up dn vdd vss
X1 up ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

.subckt cp up dn en up_test ibias out vdd vss
X0 n1d ibias n1s vss sg13_lv_nmos w=230.4u l=0.5u ng=48 as=58.176p ad=52.872p ps=350.64u pd=256.32u pre_layout=0
X5 n3d ibias n3s vss sg13_lv_nmos w=160u l=0.5u ng=32 as=39.4p ad=36.8p ps=235.76u pd=177.28u pre_layout=0
X12 n1d g1n out vss sg13_lv_nmos w=137.04u l=0.26u ng=48 as=26.038p ad=52.872p
+ ps=155.28u pd=256.32u pre_layout=0
X18 n1s n1s n1s vss sg13_lv_nmos w=19.2u l=0.5u ng=4 as=42.384p ad=5.088p ps=418.53u pd=30.92u pre_layout=0
X132 vss sw_n n1s vss sg13_lv_nmos w=28.56u l=0.13u ng=6 as=9.7104p ad=5.4264p ps=61.2u pd=30.84u pre_layout=0
X347 n1d dn_gate_n n3d vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u pre_layout=0
X3 out g1p p1d vdd sg13_lv_pmos w=144u l=0.13u ng=64 as=68.8p ad=27.36p ps=354.56u pd=168.32u pre_layout=0
Cw45 dn_gate_n out 6.7536e-16
.ends cp

.subckt lf in vtune preset vpreset_sel1 vpreset_sel0 vdd vss
Xc1 in vss cap_cmim w=18.2u l=18.2u
.ends lf
