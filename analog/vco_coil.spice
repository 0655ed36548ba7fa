* VCO tank coil, pi model
.subckt vco_coil a b vss

* series branch
* 1 nH differential; 3.15 Ohm sets Q 10.0 at 5.8 GHz from Im(Z)/Re(Z) of the whole pi
Lseries a mid 1n
Rseries mid b 3.15

* oxide and substrate at each end
Coxide_a a substrate_a 40f
Rsubstrate_a substrate_a vss 400
Coxide_b b substrate_b 40f
Rsubstrate_b substrate_b vss 400
.ends vco_coil
