* gated 14-bit ripple counter of the prescaler output

* static flip-flop, rising edge of ck, clear to q low
* ckb must not lag ck by more than the flop's own clock-to-d loop (three gate delays).
.subckt fcount_dff d ck ckb clear clear_n q vdd vss

* master, transparent while ck is low
* gates 0.4/0.6 um, the fastest static clock is 0.75 GHz (bit 1)
Xnm1 d ckb master vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xpm1 d ck master vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* clear NAND
Xnm2 master_n master mid_m vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xnm3 mid_m clear_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xpm2 master_n master vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xpm3 master_n clear_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* weak feedback, its gate opens only while the input gate is shut
Xnm4 master_fb master_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xpm4 master_fb master_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xnm5 master_fb ck master vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xpm5 master_fb ckb master vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* slave, transparent while ck is high
* gate as in the master
Xns1 master_n ck slave vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xps1 master_n ckb slave vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* clear NOR, pmos 3x the nmos for the pair in series
Xns2 q slave vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xns3 q clear vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xps2 q slave mid_s vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xps3 mid_s clear vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* weak feedback as in the master
Xns4 slave_fb q vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xps4 slave_fb q vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xns5 slave_fb ckb slave vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xps5 slave_fb ck slave vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends fcount_dff

* inverting static latch, transparent while ck is low, clear to q low
.subckt fcount_latch d ck ckb clear_n q vdd vss
* pmos 1 um, it passes a rising d as soon as ck falls
Xn1 d ckb hold vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xp1 d ck hold vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* clear pull-up, well above the feedback in series
Xpc hold clear_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak feedback while the pass gate is shut
Xn4 hold_fb q vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xp4 hold_fb q vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xn5 hold_fb ck hold vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xp5 hold_fb ckb hold vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* drives two NAND inputs and the feedback, fanout about 3
Xn6 q hold vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp6 q hold vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends fcount_latch

* static toggle stage, q toggles when ck rises
.subckt fcount_bit ck ckb clear clear_n q q_n state vdd vss
xflop q_n ck ckb clear clear_n state vdd vss fcount_dff
* q_n clocks the next bit and feeds d back, fanout about 3 (sizing/gate_delay.csv)
Xn1 q_n state vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp1 q_n state vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pin driver, 20 fF route to the logic
Xn2 q q_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp2 q q_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends fcount_bit

* TSPC toggle stage for the first bit
.subckt fcount_tspc ck clear q q_n toggle vdd vss

* first stage, follows toggle while ck is low
* pmos pair 1.5 um, about 2x the nmos
Xp1 s1 toggle vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xp2 a ck s1 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xn1 a toggle vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* second stage, precharged while ck is low
* precharge
Xp3 b ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* nmos pair 1.5 um, b falls within a quarter period at 1.75 GHz
Xn2 b a s2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xn3 s2 ck vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* third stage, toggle flips when ck rises
* toggle also drives bit 1's ckb, the keeper and stage one
Xp4 toggle b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xn4 toggle ck s3 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xn5 s3 b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* keeper
* The gated clock stops low when the gate closes, which leaves toggle floating, so a weak
* feedback inverter holds it for as long as the logic takes to read the count.
* L 1 um, weak enough for the third stage to overwrite
Xk1 toggle q_n vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xk2 toggle q_n vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* clear, applied while the gated clock is stopped
* 0.5 um, several times the keeper
Xnc toggle clear vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* q_n clocks bit 1, q drives the route
Xn6 q_n toggle vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp6 q_n toggle vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn7 q q_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp7 q q_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends fcount_tspc

.subckt fcount_inv a y vdd vss
* ck_n and static nets
Xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends fcount_inv

.subckt fcount_nand2 a b y vdd vss
* 1 um stack, clk on the bottom device where it is gated
Xna y a mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends fcount_nand2

.subckt fcount clk gate clear q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss

* clear polarity
xclear_inv1 clear clear_n vdd vss fcount_inv
xclear_inv2 clear_n clear_int vdd vss fcount_inv

* gate latched while clk is low
* Single-phase latch, so with gate low an idle clk switches no internal node.
* pmos stack 1 um over 0.5 um nmos, a single clk edge each way
Xpl1 latch_s1 gate vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpl2 latch_x clk latch_s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnl1 latch_x gate vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpl3 latch_s2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpl4 gate_latched latch_x latch_s2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnl2 gate_latched latch_x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* synchroniser clock, running while the latched gate or its synchronised copy is high
* The latched gate changes only while clk is low, so ck pulses are whole and the first
* sample after the gate opens falls on the same clk edge as it would when closing.
xck_gate gate_latched clk ck_gate_n vdd vss fcount_nand2
xck_sync sync clk ck_sync_n vdd vss fcount_nand2
* ck drives the synchroniser, the gclk NAND and ck_n, about 10 um of gates
Xnck1 ck ck_gate_n mid_ck vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnck2 mid_ck ck_sync_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpck1 ck ck_gate_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpck2 ck ck_sync_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xck_inv ck ck_n vdd vss fcount_inv

* gate retimed by clk, cleared with the count
* The last stage is a latch open while ck is low, which gives sync2 a whole ck period to settle.
* A falling-edge flop there left half a period, and at ss_hot sync2's slow fall missed it, so
* one extra pulse got through.
xsync1 gate_latched ck ck_n clear_int clear_n sync1 vdd vss fcount_dff
xsync2 sync1 ck ck_n clear_int clear_n sync2 vdd vss fcount_dff
xsync2_inv sync2 sync2_n vdd vss fcount_inv
xsync3 sync2_n ck ck_n clear_n sync vdd vss fcount_latch

* gated clock, whole clk pulses only since sync changes while ck is low
xgclk_nand ck sync gclk_n vdd vss fcount_nand2
* gclk drives the four clocked TSPC devices, 5.5 um of gates (fanout 4)
Xngclk gclk gclk_n vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xpgclk gclk gclk_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* ripple counter, each bit clocked by the previous one's q_n and its inverse
* Bit 0 alone is TSPC, the only stage clocked at the prescaler rate. Bits 1 to 13 are static,
* since their clocks stand still for up to microseconds and a dynamic node leaks away at ff 125 C.
xbit0 gclk clear_int q0 q0_n state0 vdd vss fcount_tspc
xbit1 q0_n state0 clear_int clear_n q1 q1_n state1 vdd vss fcount_bit
xbit2 q1_n state1 clear_int clear_n q2 q2_n state2 vdd vss fcount_bit
xbit3 q2_n state2 clear_int clear_n q3 q3_n state3 vdd vss fcount_bit
xbit4 q3_n state3 clear_int clear_n q4 q4_n state4 vdd vss fcount_bit
xbit5 q4_n state4 clear_int clear_n q5 q5_n state5 vdd vss fcount_bit
xbit6 q5_n state5 clear_int clear_n q6 q6_n state6 vdd vss fcount_bit
xbit7 q6_n state6 clear_int clear_n q7 q7_n state7 vdd vss fcount_bit
xbit8 q7_n state7 clear_int clear_n q8 q8_n state8 vdd vss fcount_bit
xbit9 q8_n state8 clear_int clear_n q9 q9_n state9 vdd vss fcount_bit
xbit10 q9_n state9 clear_int clear_n q10 q10_n state10 vdd vss fcount_bit
xbit11 q10_n state10 clear_int clear_n q11 q11_n state11 vdd vss fcount_bit
xbit12 q11_n state11 clear_int clear_n q12 q12_n state12 vdd vss fcount_bit
xbit13 q12_n state12 clear_int clear_n q13 q13_n state13 vdd vss fcount_bit

* estimated wire loads
cwire_gclk gclk vss 4f
cwire_clear_int clear_int vss 30f
cwire_clear_n clear_n vss 30f

.ends fcount
