* bench driver: an ideal edge restored by two kit inverters, the source impedance a logic output has

.subckt bench_driver in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends bench_driver

* the pump's input NAND2 (cp_nand2) as a bench load on a PFD output that the bench leaves open, so
* that the load holds when cp comes from its extraction, which has no inner subcircuits
.subckt bench_nand2_load a b y vdd vss
xna y a mid vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnb mid b vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpa y a vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpb y b vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends bench_nand2_load
