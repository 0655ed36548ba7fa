* phase-error window detector

* inverter of the pump's UP-path type
.subckt phmon_inv a y vdd vss
* Wp 2x Wn like cp_tinv, so every delay here tracks t_inv
Xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends phmon_inv

* branch driver, fanout of four rppd branches
.subckt phmon_driver a y vdd vss
* 2x the t_inv type, four 3 um branch inputs (sizing/gate_delay.csv fanout 4)
Xn y a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends phmon_driver

* edge arbiter, its decision held in an SR latch until the next cycle decides
.subckt phmon_arbiter up_d dn_d later first vdd vss

* mutual exclusion, up_won falls if up_d rises first
* Cross-coupled NANDs are symmetric, so the edge sits where up_d and dn_d coincide.
* stacked nmos 2 um so the race resolves in about one gate delay (phmon bench)
Xna_up_won up_won dn_won mid_up_won vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnb_up_won mid_up_won up_d vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpa_up_won up_won up_d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpb_up_won up_won dn_won vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xna_dn_won dn_won up_won mid_dn_won vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnb_dn_won mid_dn_won dn_d vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpa_dn_won dn_won dn_d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpb_dn_won dn_won up_won vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold, set when UP wins and reset when DN wins
* No clock, so there is no setup time to move the edge.
* minimum-ish, only holds a static level
Xna_up_first up_first up_later mid_up_first vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnb_up_first mid_up_first up_won vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpa_up_first up_first up_won vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpb_up_first up_first up_later vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xna_up_later up_later up_first mid_up_later vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnb_up_later mid_up_later dn_won vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpa_up_later up_later dn_won vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpb_up_later up_later up_first vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* outputs, 20 fF route to the logic
Xn1 first up_later vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp1 first up_later vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xn2 later up_first vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp2 later up_first vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends phmon_arbiter

.subckt phmon up dn mon_early mon_late lock_early lock_late vdd vss

* input buffers, equal loads on up and dn
xup1 up up1 vdd vss phmon_inv
xdn1 dn dn1 vdd vss phmon_inv

* centre delay, two t_inv
xup2 up1 up2 vdd vss phmon_inv
xup3 up2 up3 vdd vss phmon_inv

* pump UP switch replicas
* Each t_inv-type stage carries the fanout of cp_tinv on the UP switch, so its delay is t_inv.
* The up3 and dn1 stages see equal loads and cancel, which leaves up1 and up2 as the centre.
* 1.25 um trimmed so that the window centre equals 2 t_inv of cp_tinv at tt (phmon bench)
Xswitch_up1 vdd up1 vdd vdd sg13_lv_pmos w=1.25u l=0.13u as=0.425p ad=0.425p ps=3.18u pd=3.18u
Xswitch_up2 vdd up2 vdd vdd sg13_lv_pmos w=1.25u l=0.13u as=0.425p ad=0.425p ps=3.18u pd=3.18u
Xswitch_up3 vdd up3 vdd vdd sg13_lv_pmos w=1.25u l=0.13u as=0.425p ad=0.425p ps=3.18u pd=3.18u
Xswitch_dn1 vdd dn1 vdd vdd sg13_lv_pmos w=1.25u l=0.13u as=0.425p ad=0.425p ps=3.18u pd=3.18u

* branch drivers
xup4 up3 up4 vdd vss phmon_driver
xdn4 dn1 dn4 vdd vss phmon_driver

* UP branch for lock_lo
* The falling edge is slowed by the rppd, the rising edge resets the node at once.
* The window edges come from rppd length against the DN branch, about 10 ps a um at ss_hot,
* so the half widths follow the passives more than the transistors.
* The lock window is not centred on 2 t_inv. The pump locks where its charges balance, and that
* offset rises with the tuning voltage (about 15 ps for every 100 mV at ss_hot) and moves about
* 40 ps for Idn/Iup 10 % off. lock_lo therefore sits below the balance at 0.3 V and lock_hi above
* the balance at vdd - 0.3 V (lock window bench).
* nmos 2 um, on-resistance part of this short branch's delay
Xnb_up_lock_lo up_lock_lo_n up4 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2 um, edge below the locked offset at Idn/Iup -10 % (model bench fit)
Xr_up_lock_lo up_lock_lo_rc up_lock_lo_n vss rppd w=0.5u l=2u b=0
* reset only
Xpb_up_lock_lo up_lock_lo_rc up4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* about 5 fF, small enough that the node crosses well inside a 150 ps DN pulse
Xc_up_lock_lo up_lock_lo_rc vss cap_cmim w=1.8u l=1.8u
* t_inv type, restores the slow edge
Xnd_up_lock_lo up_lock_lo_d up_lock_lo_rc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpd_up_lock_lo up_lock_lo_d up_lock_lo_rc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* DN branch for lock_lo
* nmos 2 um, its on-resistance small against the rppd
Xnb_dn_lock_lo dn_lock_lo_n dn4 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 26 um against the other branches' 15 um puts lock_lo below the balance at 0.3 V at every
* corner and crossing, the least room at ff_hot; at 15 um it sat 28 ps above that balance at ss_hot
Xr_dn_lock_lo dn_lock_lo_rc dn_lock_lo_n vss rppd w=0.5u l=26u b=0
* reset only
Xpb_dn_lock_lo dn_lock_lo_rc dn4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* about 5 fF, small enough that the node crosses well inside a 150 ps DN pulse
Xc_dn_lock_lo dn_lock_lo_rc vss cap_cmim w=1.8u l=1.8u
* t_inv type, restores the slow edge
Xnd_dn_lock_lo dn_lock_lo_d dn_lock_lo_rc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpd_dn_lock_lo dn_lock_lo_d dn_lock_lo_rc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* UP branch for mon_lo
* nmos 2 um, its on-resistance small against the rppd
Xnb_up_mon_lo up_mon_lo_n up4 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 9.65 um, trimmed at tt on the schematic PFD (phmon bench), the DN load below shifts it
Xr_up_mon_lo up_mon_lo_rc up_mon_lo_n vss rppd w=0.5u l=9.65u b=0
* reset only
Xpb_up_mon_lo up_mon_lo_rc up4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* about 5 fF, small enough that the node crosses well inside a 150 ps DN pulse
Xc_up_mon_lo up_mon_lo_rc vss cap_cmim w=1.8u l=1.8u
* t_inv type, restores the slow edge
Xnd_up_mon_lo up_mon_lo_d up_mon_lo_rc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpd_up_mon_lo up_mon_lo_d up_mon_lo_rc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* DN branch for mon_lo
* nmos 2 um, its on-resistance small against the rppd
Xnb_dn_mon_lo dn_mon_lo_n dn4 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 15 um, the reference that the UP branches are timed against
Xr_dn_mon_lo dn_mon_lo_rc dn_mon_lo_n vss rppd w=0.5u l=15u b=0
* reset only
Xpb_dn_mon_lo dn_mon_lo_rc dn4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* about 5 fF, small enough that the node crosses well inside a 150 ps DN pulse
Xc_dn_mon_lo dn_mon_lo_rc vss cap_cmim w=1.8u l=1.8u
* t_inv type, restores the slow edge
Xnd_dn_mon_lo dn_mon_lo_d dn_mon_lo_rc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpd_dn_mon_lo dn_mon_lo_d dn_mon_lo_rc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* UP branch for mon_hi
* nmos 2 um, its on-resistance small against the rppd
Xnb_up_mon_hi up_mon_hi_n up4 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 16.375 um: the model bench reads the late edge to its 7 ps sweep step; with the periodic pump
* 16 and 16.25 um left it 10.6 ps inside 2 t_inv + 20 ps at ff_cold, and 16.5 um 11.1 ps outside
* it at ss_hot (drawn pfd and cp); the DN load below shifts it
Xr_up_mon_hi up_mon_hi_rc up_mon_hi_n vss rppd w=0.5u l=16.375u b=0
* reset only
Xpb_up_mon_hi up_mon_hi_rc up4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* about 5 fF, small enough that the node crosses well inside a 150 ps DN pulse
Xc_up_mon_hi up_mon_hi_rc vss cap_cmim w=1.8u l=1.8u
* t_inv type, restores the slow edge
Xnd_up_mon_hi up_mon_hi_d up_mon_hi_rc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpd_up_mon_hi up_mon_hi_d up_mon_hi_rc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* DN branch for mon_hi
* nmos 2 um, its on-resistance small against the rppd
Xnb_dn_mon_hi dn_mon_hi_n dn4 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 15 um, the reference that the UP branches are timed against
Xr_dn_mon_hi dn_mon_hi_rc dn_mon_hi_n vss rppd w=0.5u l=15u b=0
* reset only
Xpb_dn_mon_hi dn_mon_hi_rc dn4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* about 5 fF, small enough that the node crosses well inside a 150 ps DN pulse
Xc_dn_mon_hi dn_mon_hi_rc vss cap_cmim w=1.8u l=1.8u
* t_inv type, restores the slow edge
Xnd_dn_mon_hi dn_mon_hi_d dn_mon_hi_rc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpd_dn_mon_hi dn_mon_hi_d dn_mon_hi_rc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* UP branch for lock_hi
* nmos 2 um, its on-resistance small against the rppd
Xnb_up_lock_hi up_lock_hi_n up4 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 31 um puts lock_hi above the balance at vdd - 0.3 V at every corner and crossing, the least
* room at ff_wcs, where 26.5 um left it 0.2 ps above (lock window bench)
Xr_up_lock_hi up_lock_hi_rc up_lock_hi_n vss rppd w=0.5u l=31u b=0
* reset only
Xpb_up_lock_hi up_lock_hi_rc up4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* about 5 fF, small enough that the node crosses well inside a 150 ps DN pulse
Xc_up_lock_hi up_lock_hi_rc vss cap_cmim w=1.8u l=1.8u
* t_inv type, restores the slow edge
Xnd_up_lock_hi up_lock_hi_d up_lock_hi_rc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpd_up_lock_hi up_lock_hi_d up_lock_hi_rc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* DN branch for lock_hi
* nmos 2 um, its on-resistance small against the rppd
Xnb_dn_lock_hi dn_lock_hi_n dn4 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 15 um, the reference that the UP branches are timed against
Xr_dn_lock_hi dn_lock_hi_rc dn_lock_hi_n vss rppd w=0.5u l=15u b=0
* reset only
Xpb_dn_lock_hi dn_lock_hi_rc dn4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* about 5 fF, small enough that the node crosses well inside a 150 ps DN pulse
Xc_dn_lock_hi dn_lock_hi_rc vss cap_cmim w=1.8u l=1.8u
* t_inv type, restores the slow edge
Xnd_dn_lock_hi dn_lock_hi_d dn_lock_hi_rc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpd_dn_lock_hi dn_lock_hi_d dn_lock_hi_rc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* monitor DN loads
* The drawn PFD lets UP fall later than DN, by an amount that follows gate delay, while the branches
* time the rising edges. These loads slow the monitor's DN reference edge so that the window sits on
* 2 t_inv +- 20 ps of width difference at the PFD outputs. The lock branches keep their own edges.
* pmos 1.1 um switch replica, least edge error over the corners (model bench, drawn pfd and cp)
Xload_dn_mon_lo vdd dn_mon_lo_d vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u
* pmos 1.1 um, the same for the upper edge
Xload_dn_mon_hi vdd dn_mon_hi_d vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u

* window edges, flags held until the next reference cycle
* early: width difference below the window, late: above it
xedge_lock_lo up_lock_lo_d dn_lock_lo_d lock_early lock_lo_first vdd vss phmon_arbiter
xedge_mon_lo up_mon_lo_d dn_mon_lo_d mon_early mon_lo_first vdd vss phmon_arbiter
xedge_mon_hi up_mon_hi_d dn_mon_hi_d mon_hi_later mon_late vdd vss phmon_arbiter
xedge_lock_hi up_lock_hi_d dn_lock_hi_d lock_hi_later lock_late vdd vss phmon_arbiter

.ends phmon
