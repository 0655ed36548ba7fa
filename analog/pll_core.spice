* hushspur core: the leaf blocks joined, with estimated wire loads

.subckt pll_core ref_in rst_n cp_en up_test lf_preset vpreset_sel1 vpreset_sel0
+ band2 band1 band0 icp_code5 icp_code4 icp_code3 icp_code2 icp_code1 icp_code0 s
+ fc_gate fc_clear q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ clk100 fb_cnt lo_p lo_n mon_early mon_late lock_early lock_late vdd vss

* reference path
xrefbuf ref_in ref vdd vss refbuf
xrefdiv2 ref clk100 rst_n vdd vss refdiv2

* phase detector, pump, filter
xpfd ref fb up dn vdd vss pfd
xcp up dn cp_en up_test icp cpout vdd vss cp
xlf cpout vtune lf_preset vpreset_sel1 vpreset_sel0 vdd vss lf

* oscillator and output buffer
xvco vtune band2 band1 band0 ivco outp outn vdd vss vco
xlobuf outp outn lo_p lo_n ilobuf vdd vss lobuf

* divider and calibration counter
xpresc outp outn mc ipresc pclk vdd vss presc
xcounters pclk s mc fb fb_cnt vdd vss counters
xfcount pclk fc_gate fc_clear q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss fcount

* bias and monitor
xbias icp_code5 icp_code4 icp_code3 icp_code2 icp_code1 icp_code0 icp ivco ipresc ilobuf vdd vss bias
xphmon up dn mon_early mon_late lock_early lock_late vdd vss phmon

* estimated wire loads, 2 fF per um of route
cwire_ref ref vss 60f
cwire_fb fb vss 60f
cwire_up up vss 20f
cwire_dn dn vss 20f
cwire_cpout cpout vss 40f
cwire_vtune vtune vss 100f
cwire_outp outp vss 30f
cwire_outn outn vss 30f
cwire_pclk pclk vss 40f
cwire_mc mc vss 20f
cwire_icp icp vss 100f
cwire_ivco ivco vss 100f
cwire_ipresc ipresc vss 100f
cwire_ilobuf ilobuf vss 100f
.ends pll_core
