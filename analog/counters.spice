* TSPC pulse-swallow counters, divide by 7 with swallow count S

* TSPC rising-edge flip-flop, qb = not d
.subckt counters_tspc1 d clk qb vdd vss
Xp1 a1 d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pmos 2x the nmos
Xp2 x clk a1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn1 x d vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp3 y clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn2 y x a2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the output stack, so y falls before qb dips
Xn3 a2 clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xp4 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn4 qb y a3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xn5 a3 clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends counters_tspc1

* TSPC flip-flop sampling a AND b
.subckt counters_tspc2 a b clk qb vdd vss
Xp1a a1 a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xp1b a1 b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xp2 x clk a1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn1a x a m1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn1b m1 b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xp3 y clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn2 y x a2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn3 a2 clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xp4 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn4 qb y a3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xn5 a3 clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends counters_tspc2

* TSPC flip-flop whose inverted output is NOR(a, b, c), sized to drive the modulus line
.subckt counters_tspc3 a b c clk qb vdd vss
Xp1a a1 a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four in series, a whole clk cycle to settle
Xp1b a2 b a1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp1c a3 c a2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp2 x clk a3 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xn1a x a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xn1b x b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xn1c x c vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp3 y clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xn2 y x a4 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xn3 a4 clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp4 qb y vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives 45 fF of route and the run switch
Xn4 qb y a5 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xn5 a5 clk vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends counters_tspc3

.subckt counters_inv a y vdd vss
Xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends counters_inv

.subckt counters clk s mc fb fb_cnt vdd vss

* program counter, Johnson divide by 7 (q1..q4 run 0000 1000 1100 1110 0111 0011 0001),
* every other state falls into that cycle within four clocks
Xj1 q3b q4b clk q1b vdd vss counters_tspc2
Xi1 q1b q1 vdd vss counters_inv
Xj2 q1 clk q2b vdd vss counters_tspc1
Xi2 q2b q2 vdd vss counters_inv
Xj3 q2 clk q3b vdd vss counters_tspc1
Xi3 q3b q3 vdd vss counters_inv
Xj4 q3 clk q4b vdd vss counters_tspc1

* Swallow counter: mc is high for the first prescaler cycle after state 0000 when S is high.
* mc comes straight off the flip-flop's dynamic output, one gate sooner than a buffered copy;
* it is never high two cycles running, so the output never shows the TSPC hold dip.
Xsinv s sb vdd vss counters_inv
Xi4 q4b q4 vdd vss counters_inv
Xswallow sb q1 q4 clk mc vdd vss counters_tspc3

* fb retimed by clk, high 3 of 7 prescaler cycles
Xretime q1 clk fbb vdd vss counters_tspc1
Xfbn fbp fbb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfbp fbp fbb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xb1n fbd fbp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xb1p fbd fbp vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xb2n fb fbd vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ fanout 3 into 60 fF of route and the PFD's fb input
Xb2p fb fbd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Xc1n fcd fbp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xc1p fcd fbp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xc2n fb_cnt fcd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 100 fF of route to the logic
Xc2p fb_cnt fcd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends counters
