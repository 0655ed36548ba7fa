Crossings of the specification's ranges
=======================================

The rows are signed off at three corners: tt (1.2 V, 27 °C), ss_hot (ss,
1.14 V, 125 °C, wcs passives) and ff_cold (ff, 1.26 V, −40 °C, bcs passives).
The specification's ranges also allow process, supply, temperature and the
passives to cross, so before the corners count as closed every block's
shortest bench is run once, outside CI, at four crossings:

========  ===========  ======  ===========  ==============================
Crossing  Transistors  vdd     Temperature  rppd, MIM and HBT
========  ===========  ======  ===========  ==============================
ss_cold   ss           1.14 V  −40 °C       wcs
ff_hot    ff           1.14 V  125 °C       bcs
ss_bcs    ss           1.14 V  125 °C       bcs
ff_wcs    ff           1.26 V  −40 °C       wcs
========  ===========  ======  ===========  ==============================

Running them
------------

``make crossings`` builds the extracted pfd and cp, then runs
``crossings/run.py``. The corners live in ``crossings/hushspur.toml`` and
``crossings/pfd_cp.toml``, which include the two configurations of
``signoff/`` and add the four crossings and the block decks, and which stay
out of ``signoff/`` so that CI never runs them. Each bench at each crossing is
one ``signoff sim CONFIG BENCH --corner NAME --samples 0`` with its own output
folder, so signoff writes the corner's process, temperature, supply and
passive sections into every deck's header. The mismatch samples of the spur
row belong to the typical corner and are left out. Runs go side by side on
``CROSSINGS_JOBS`` cores (2 unless set, at most 3), and the pump bench counts
as two because it runs two decks at once. Every log stays under
``build/crossings``, and ``build/crossings/summary.md`` holds the table that
the target prints. A run that stops, crashes or prints a line that the script
does not recognise is listed as failed, and the target then ends non-zero.
``crossings/run.py --summary-only`` writes the table again from the logs.

Each figure in the table is judged in one of three ways:

* a row of the specification, where signoff's own verdict of the run is
  copied (``row``);
* a block budget of the architecture (hushspur architecture, the block
  table), such as the prescaler's 7 mW (``budget``);
* a sign that the block works at all, such as a division ratio of exactly 28
  and 29 or a count with no error (``works``).

The ``signoff sim`` that reads the limits ends with exit 1 when a row is
missed, so the script takes that exit as a miss when a missed row is printed,
and as a failed run otherwise.

Which bench covers which block
------------------------------

======================  ============================================  ========================================
Bench                   Blocks                                        Netlists
======================  ============================================  ========================================
pump bench              refbuf, pfd, cp, lf, bias, vco, presc, lobuf  pfd and cp extracted, the rest schematic
pump bench, drawn pair  pfd, cp                                       extracted
VCO bench               vco, with presc and lobuf as its loads        schematic
phmon deck              phmon, with refbuf, pfd and cp ahead of it    pfd and cp extracted, the rest schematic
divider deck            presc, counters, with pfd as the load         pfd extracted, the rest schematic
refbuf deck             refbuf, refdiv2, with pfd as the load         pfd extracted, the rest schematic
bias deck               bias                                          schematic
fcount short count      fcount                                        schematic
======================  ============================================  ========================================

The pump bench on the drawn pair is the one of ``crossings/pfd_cp.toml``,
every other bench is in ``crossings/hushspur.toml``. Every block of the
library is run at every crossing. lf has no deck of its own, and only the pump
bench's lock search and ripple run (the real filter behind the pump at the
trimmed code) and its I_test run use it. The loop and model benches (about 45
and 15 CPU minutes a corner) are not run here, and neither are the 30-minute
fcount deck and the two long fcount counts, since the short count covers the
same counter.

Results
-------

All figures below come from one ``make crossings`` at commit 741670c
(``crossings/run.py --jobs 2``), and the tables were written from its logs
with ``crossings/run.py --summary-only``. Since then the prescaler has
changed (Divider at ss_bcs below), and so have phmon's lock branches and the
phmon deck's sweep, so the phmon deck's ``lock_lo_ps`` and ``lock_hi_ps``
below describe the earlier lock window (Lock window bench).
pfd and cp are Magic's extraction of their layout with the fingers merged, and
every other block is its schematic. A figure with no row or budget is shown
for reference only. CPU s is the whole ``signoff sim`` with its children.

Pump bench
~~~~~~~~~~

The pump bench measures t_inv and t_PFD in phase, the DC currents of the
pump over the tuning window at the lowest, trimmed and highest codes
(Idn/Iup against 2·t_inv/t_PFD + 1, the ``pump_ratio`` row), the oscillator's
gain at its lock point, a lock search with the real filter, the ripple and
the reference spur (the ``spur`` row). It does not close the loop, and it
reads the pump in the first cycles after enable.

===================  ==============  ==========  ============  ============  ==========
Figure               Limit           ss_cold     ff_hot        ss_bcs        ff_wcs
===================  ==============  ==========  ============  ============  ==========
spur_dbc             row spur        -75.12 met  -71.16 met    -64.83 met    -69.69 met
ratio_error_pct      row pump_ratio  4.503 met   6.387 missed  6.799 missed  3.861 met
t_inv_ps                             54.13       36.69         56.46         29.21
t_pfd_ps                             265.1       187.1         272.2         147.4
ratio_target                         1.408       1.392         1.415         1.396
pump_gain                            0.7162      1.32          1.283         0.8516
lock_offset_ps                       95.7        -14.5         -29.9         -0.1
width_difference_ps                  147.6       -8.955        -12.69        14.55
band                                 4           4             5             3
vtune_lock_v                         0.6718      0.3377        0.3128        0.764
kv_mhz_v                             402.7       283.1         422.3         498.9
trim_code                            18          25            17            14
icp_r2_v                             2.339       2.235         2.385         1.99
CPU s                                410         303           392           378
===================  ==============  ==========  ============  ============  ==========

Pump bench on the drawn pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same bench on pfd and cp alone, with its own bias and a 27 pF load,
holds the ``pump_ratio_drawn`` row of the drawn pair.

===============  ====================  =========  ============  ============  =========
Figure           Limit                 ss_cold    ff_hot        ss_bcs        ff_wcs
===============  ====================  =========  ============  ============  =========
ratio_error_pct  row pump_ratio_drawn  4.474 met  6.353 missed  6.756 missed  3.816 met
t_inv_ps                               54.08      36.69         56.49         29.23
t_pfd_ps                               265.1      186.9         272           147.2
ratio_target                           1.408      1.393         1.415         1.397
ratio_c24_mid                          1.415      1.409         1.418         1.403
CPU s                                  27         20            23            24
===============  ====================  =========  ============  ============  =========

VCO bench
~~~~~~~~~

The VCO bench runs every band at seven points of the tuning window, each from
a 40 mV differential start across the tank, and measures the frequency over ten
cycles after 0.6 ns, the band overlap, K_VCO, the tuning port's capacitance,
the power and the LO buffer's duty (band 4, 0.57 V, after 5.5 ns). It does
not check that the oscillation grows: a tank that rings down from its start
still gives ten zero crossings in the frequency window.

==============  ====================  ===========  ==========  ==========  ==========
Figure          Limit                 ss_cold      ff_hot      ss_bcs      ff_wcs
==============  ====================  ===========  ==========  ==========  ==========
f_low_ghz       row vco_reaches_5g6   - no figure  5.464 met   5.556 met   5.133 met
f_high_ghz      row vco_reaches_5g8   - no figure  6.641 met   6.867 met   6.353 met
overlap_min     row vco_band_overlap  - no figure  0.6285 met  0.7058 met  0.5109 met
kvco_mhz_v                            -            438.3       513.2       296.8
band_5g8                              -            5           6           2
vtune_5g8_v                           -            0.6458      0.5758      0.4623
band_5g6                              -            6           7           4
vtune_5g6_v                           -            0.4269      0.401       0.7117
cport_mid_pf                          -            0.5553      0.4579      0.5645
vco_power_mw    budget <= 5           - no figure  3.027 met   2.178 met   3.584 met
lobuf_power_mw  budget <= 9           - no figure  5.978 met   4.294 met   7.011 met
lobuf_duty_pct  budget 45 to 55       - no figure  51.56 met   51.5 met    50.78 met
CPU s                                 failed       536         544         579
==============  ====================  ===========  ==========  ==========  ==========

Block decks
~~~~~~~~~~~

The divider deck drives the prescaler from an ideal sine of 0.4 V peak
differential through 100 Ω of rppd, with a 50 µA bench current into its bias
pin, and reads N at 5.8 GHz with S = 0 and 1, the highest input of 7.0, 7.5
and 8.0 GHz that still divides by 29, the modulus-control loop and the power.

=================  =============  =========  =========  ============  ============
Figure             Limit          ss_cold    ff_hot     ss_bcs        ff_wcs
=================  =============  =========  =========  ============  ============
n_s0               works: = 28    28 met     28 met     26.91 missed  28 met
n_s1               works: = 29    29 met     29 met     27.39 missed  29 met
f_max_ghz          budget >= 7    8 met      8 met      8 met         8 met
mc_loop_ps         budget <= 300  166.8 met  116 met    154.6 met     93 met
presc_power_mw     budget <= 7    4.95 met   5.865 met  4.913 met     7.157 missed
counters_power_mw  budget <= 2    0.137 met  0.15 met   0.145 met     0.177 met
fb_duty                           0.415      0.419      0.431         0.415
fb_rise_ps                        85.4       67.5       98            50.6
CPU s                             294        298        329           304
=================  =============  =========  =========  ============  ============

The phmon deck sweeps the UP and DN width difference through both windows
behind the reference buffer, the PFD and the pump, and reads the four window
edges and the pump's t_inv. A window edge that never flips is printed as 1 s.

=====================  =================  ===========  ===========  ===========  ==========
Figure                 Limit              ss_cold      ff_hot       ss_bcs       ff_wcs
=====================  =================  ===========  ===========  ===========  ==========
t_inv_ps                                  55.85        38.05        58.05        30.5
mon_lo_ps              works: edge found  98.75 met    71.25 met    122.1 met    39.7 met
mon_hi_ps              works: edge found  150.2 met    104.3 met    156.5 met    83.9 met
lock_lo_ps             works: edge found  35 met       34 met       82.3 met     -18.56 met
lock_hi_ps             works: edge found  236.4 met    153.1 met    216.2 met    146.2 met
phmon_centre_error_ps                     12.8         11.68        23.2         0.8
phmon_power_mw         budget <= 0.4      0.08245 met  0.08801 met  0.08294 met  0.1027 met
CPU s                                     568          515          509          495
=====================  =================  ===========  ===========  ===========  ==========

The refbuf deck drives the reference buffer from a 200 MHz source with 50 ps
edges, loads it with the PFD and route, and checks the divide-by-two that
clocks the logic through a reset released mid-cycle and asserted again.

================  ====================  ===========  ===========  ===========  ===========
Figure            Limit                 ss_cold      ff_hot       ss_bcs       ff_wcs
================  ====================  ===========  ===========  ===========  ===========
ref_rise_ps                             58.5         48.7         68.06        36.44
ref_fall_ps                             54.36        46.42        62.68        33.29
refbuf_delay_ps                         213.2        134.9        215.2        108.3
refbuf_power_mw   budget <= 0.3         0.03435 met  0.03691 met  0.03444 met  0.04378 met
clk100_mhz        budget 99.9 to 100.1  100 met      100 met      100 met      100 met
clk100_duty_pct                         49.42        49.7         49.43        49.74
refdiv2_power_mw  budget <= 0.2         0.01269 met  0.0134 met   0.01282 met  0.01602 met
clk100_reset_ok   works: = 1            1 met        1 met        1 met        1 met
CPU s                                   63           60           64           56
================  ====================  ===========  ===========  ===========  ===========

The bias deck sweeps all 64 pump-current codes, reads every tail current, the
power, the supply sensitivity from 1.14 to 1.26 V and the start-up from a
100 ns supply ramp, and then sweeps −40, 27 and 125 °C at the crossing's
process and passives for the spread of Icp·R2.

======================  =============  ==========  ==========  ==========  ==========
Figure                  Limit          ss_cold     ff_hot      ss_bcs      ff_wcs
======================  =============  ==========  ==========  ==========  ==========
icp24_ua                               37.59       39.92       44.86       31.58
dnl_lsb_max                            0.002929    0.008334    0.007954    0.001126
icp_proportion_err_pct                 0.1009      1.558       0.3695      0.04983
icp_monotonic           works: = 1     1 met       1 met       1 met       1 met
ivco_ua                                100.1       105.7       119.2       84.16
ipresc_ua                              50.11       52.98       59.78       42.1
ilobuf_ua                              50.11       52.98       59.78       42.1
bias_power_mw           budget <= 0.8  0.3057 met  0.329 met   0.3687 met  0.2855 met
supply_spread_pct                      0.8081      1.529       1.183       1.111
startup_us              budget <= 1    0.2255 met  0.1915 met  0.2985 met  0.1755 met
icpr2_spread_pct                       1.265       6.007       0.6814      7.483
CPU s                                  26          10          20          19
======================  =============  ==========  ==========  ==========  ==========

The fcount short count gates 100 cycles of a 1.45 GHz clock into the
calibration counter and reads its 14 outputs.

==================  ==========  =======  ======  ======  ======
Figure              Limit       ss_cold  ff_hot  ss_bcs  ff_wcs
==================  ==========  =======  ======  ======  ======
fcount_short_read               100      100     100     100
fcount_short_error  works: = 0  0 met    0 met   0 met   0 met
CPU s                           61       64      48      76
==================  ==========  =======  ======  ======  ======

Lock window bench
~~~~~~~~~~~~~~~~~

The lock window bench came after the ``make crossings`` above, so its
figures come from one ``signoff sim crossings/hushspur.toml lock_window
--corner ss_cold,ff_hot,ss_bcs,ff_wcs --samples 0 -j 4`` at commit 8d071f8,
pfd and cp extracted. It finds the pump's balance (the UP − DN width
difference of zero net charge) at 0.3 V, at vdd − 0.3 V and at the lock point
of both bands of each channel's final search bracket, walks phmon's edges on
the same PFD, and gives the room between each balance and the nearer edge of
the lock window (the ``lock_window`` row). No balance lies outside the lock
window at any crossing.

================================  =======  ==========  ==========  ==========  ==========
Figure                            Limit    ss_cold     ff_hot      ss_bcs      ff_wcs
================================  =======  ==========  ==========  ==========  ==========
margin_ps                         row      102.7 met   28.21 met   56.82 met   27.39 met
edge_lock_early_ps                         -87.10      -43.64      -5.532      -97.16
edge_lock_late_ps                          271.0       173.8       240.0       171.5
balance_width_difference_ps_low            83.81       -15.43      51.28       36.62
balance_width_difference_ps_top            168.3       85.48       112.7       144.1
flagged_points                             0           0           0           0
CPU s                                      1061        977         990         1076
================================  =======  ==========  ==========  ==========  ==========

What the crossings found
------------------------

The oscillator stops at ss_cold, the pump's ratio misses its row at ff_hot and
ss_bcs, and the prescaler miscounted at ss_bcs until its latch loads were made
longer. Every other block works at every crossing and meets its rows and
budgets, except the prescaler's power at ff_wcs. The hand runs named here
(recorded at commit d243f80) reuse the deck and header that the crossing
run at commit 741670c wrote, with only its control block or one value
changed, one ngspice thread each.

Oscillator stops at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The VCO bench printed no figures at ss_cold: the LO buffer's outputs never
crossed vdd/2 after 5.5 ns in the duty run (band 4, 0.57 V). A 20 ns run of
the same deck at that point shows why. From the bench's start (outp 0.62 V,
outn 0.58 V) the differential swing falls to 0.656, 0.205, 0.055 and
0.004 V peak-to-peak in the nanoseconds after 1, 3, 5 and 10 ns, and the core
draws 0.38 mA. At ss_hot, which differs only in temperature, the same run
grows to 1.15 V and 1.75 mA. At the operating point the tail sits at 17 mV:
at −40 °C on ss the gate-source voltages of the NMOS and PMOS pairs take
nearly all of the 1.14 V supply, so the tail leaves saturation and the core
current falls below what sustains oscillation. The frequencies that the
bench wrote into its tuning table at ss_cold are those of the tank ringing
down from its start, because the bench's period measure looks at ten zero
crossings between 0.6 and 2.4 ns and not at the amplitude. The oscillator's
start-up is being reworked on its own, so it is not changed here. The case is
listed (``crossing_vco_ss_cold``).

The pair has since been widened (Oscillator start-up below), and the
oscillator now starts on every band at every crossing. The VCO bench at
ss_cold (``signoff sim crossings/hushspur.toml vco --corner ss_cold
--samples 0`` at commit 4aafbb6, 430 CPU s) now prints every figure:
f_low_ghz 5.175, f_high_ghz 6.402 and overlap_min 0.407, all met, 5.8 GHz
on band 3 at 0.553 V, vco_power_mw 1.976. Two figures still miss there:
startup_ns reads 6.151 ns against the project row's 5 ns (band 7 at 0 V,
band 6 at 0 V took 5.631 ns), and lobuf_duty_pct reads 38.62 % against the
LO buffer's 45 to 55 %, measured 5.5 ns after the bench's start, which at
this crossing is barely past start-up.

Oscillator start-up
~~~~~~~~~~~~~~~~~~~

While the loop acquires, the tuning line can reach either rail, and an
oscillator that stops there gives the divider no edges. Start-up was
therefore swept by hand on every band with the tuning line at 0 V, vdd/2 and
vdd, at the three corners and the four crossings, one ngspice thread a run.
Each deck holds the oscillator as the VCO bench loads it (prescaler at
divide by 4, LO buffer with its mixer loads, wires), starts at the operating
point and kicks the tank with a 2 ps differential charge scaled to 10 mV. A
kick of charge leaves the coil with no current, which a voltage set across
the tank with ``.ic`` would not (design notes, Oscillator start-up). Each
cell gives the time in ns from the kick to 90 % of the final differential
swing, with that swing in V peak-to-peak, read over the last 1.5 ns of the
run. A swing that still grew by more than 5 % against the 1.5 ns before is
shown as growing, and any other as decays. The decks came from a
generator script that is not in the repository, and the tables were written
from their logs.

The oscillator at commit 71b8bd2 (NMOS pair 40 µm, PMOS pair 80 µm, tail
30 units, fixed capacitor 12.35 µm), 10 ns runs:

=======  ====  ==============  ==============  ==============
Corner   Band  vtune 0         vtune vdd/2     vtune vdd
=======  ====  ==============  ==============  ==============
tt       0     2.25 (1.69)     1.71 (1.88)     1.50 (2.04)
tt       1     2.47 (1.66)     1.91 (1.84)     1.55 (2.00)
tt       2     2.71 (1.62)     2.13 (1.80)     1.75 (1.95)
tt       3     2.95 (1.59)     2.35 (1.76)     1.96 (1.90)
tt       4     3.20 (1.54)     2.58 (1.71)     2.18 (1.85)
tt       5     3.45 (1.51)     2.82 (1.67)     2.24 (1.81)
tt       6     3.72 (1.47)     3.07 (1.63)     2.47 (1.76)
tt       7     3.98 (1.43)     3.32 (1.59)     2.70 (1.72)
ss_hot   0     7.62 (1.31)     4.21 (1.59)     2.87 (1.78)
ss_hot   1     growing (1.02)  5.16 (1.50)     3.44 (1.69)
ss_hot   2     growing (0.35)  6.64 (1.40)     4.35 (1.60)
ss_hot   3     growing (0.12)  growing (1.28)  5.31 (1.51)
ss_hot   4     growing (0.03)  growing (0.81)  6.83 (1.40)
ss_hot   5     decays (0.016)  growing (0.30)  growing (1.27)
ss_hot   6     decays (0.007)  growing (0.09)  growing (0.75)
ss_hot   7     decays (0.004)  growing (0.04)  growing (0.28)
ff_cold  0     1.27 (1.79)     1.08 (1.96)     1.04 (2.15)
ff_cold  1     1.31 (1.77)     1.26 (1.93)     1.07 (2.12)
ff_cold  2     1.50 (1.74)     1.30 (1.90)     1.10 (2.07)
ff_cold  3     1.54 (1.72)     1.33 (1.87)     1.28 (2.04)
ff_cold  4     1.57 (1.69)     1.53 (1.84)     1.32 (1.99)
ff_cold  5     1.61 (1.67)     1.56 (1.81)     1.35 (1.96)
ff_cold  6     1.82 (1.65)     1.60 (1.78)     1.38 (1.93)
ff_cold  7     1.86 (1.63)     1.63 (1.76)     1.58 (1.90)
ss_cold  0     decays (0.006)  decays (0.012)  growing (0.10)
ss_cold  1     decays (0.004)  decays (0.007)  decays (0.013)
ss_cold  2     decays (0.003)  decays (0.005)  decays (0.007)
ss_cold  3     decays (0.003)  decays (0.004)  decays (0.005)
ss_cold  4     decays (0.002)  decays (0.003)  decays (0.004)
ss_cold  5     decays (0.002)  decays (0.003)  decays (0.003)
ss_cold  6     decays (0.002)  decays (0.002)  decays (0.003)
ss_cold  7     decays (0.002)  decays (0.002)  decays (0.002)
ff_hot   0     1.74 (1.59)     1.38 (1.72)     1.18 (1.88)
ff_hot   1     1.78 (1.56)     1.57 (1.69)     1.22 (1.84)
ff_hot   2     1.99 (1.53)     1.62 (1.65)     1.40 (1.80)
ff_hot   3     2.04 (1.51)     1.82 (1.62)     1.44 (1.76)
ff_hot   4     2.25 (1.47)     1.86 (1.58)     1.63 (1.72)
ff_hot   5     2.30 (1.44)     2.07 (1.55)     1.68 (1.68)
ff_hot   6     2.53 (1.41)     2.12 (1.52)     1.88 (1.65)
ff_hot   7     2.58 (1.39)     2.34 (1.49)     1.92 (1.62)
ss_bcs   0     5.74 (1.39)     3.43 (1.63)     2.46 (1.81)
ss_bcs   1     7.00 (1.32)     3.99 (1.57)     2.82 (1.75)
ss_bcs   2     growing (1.21)  4.72 (1.51)     3.36 (1.69)
ss_bcs   3     growing (0.97)  5.49 (1.45)     3.77 (1.63)
ss_bcs   4     growing (0.44)  6.78 (1.36)     4.51 (1.55)
ss_bcs   5     growing (0.18)  7.95 (1.28)     5.28 (1.50)
ss_bcs   6     growing (0.11)  growing (1.09)  6.41 (1.42)
ss_bcs   7     growing (0.05)  growing (0.76)  7.42 (1.35)
ff_wcs   0     1.34 (1.73)     1.29 (1.92)     1.09 (2.12)
ff_wcs   1     1.54 (1.70)     1.33 (1.87)     1.13 (2.07)
ff_wcs   2     1.58 (1.67)     1.53 (1.83)     1.32 (2.01)
ff_wcs   3     1.80 (1.64)     1.57 (1.79)     1.36 (1.96)
ff_wcs   4     1.85 (1.60)     1.62 (1.74)     1.56 (1.91)
ff_wcs   5     2.07 (1.57)     1.84 (1.71)     1.61 (1.86)
ff_wcs   6     2.12 (1.53)     1.88 (1.67)     1.65 (1.82)
ff_wcs   7     2.17 (1.51)     2.11 (1.63)     1.87 (1.78)
=======  ====  ==============  ==============  ==============

The oscillator of this change (NMOS pair 100 µm, PMOS pair 200 µm, tail
20 units, fixed capacitor 6.7 µm), 8 ns runs:

=======  ====  ==============  ===========  ===========
Corner   Band  vtune 0         vtune vdd/2  vtune vdd
=======  ====  ==============  ===========  ===========
tt       0     1.34 (1.36)     1.14 (1.49)  1.10 (1.65)
tt       1     1.38 (1.33)     1.33 (1.46)  1.14 (1.61)
tt       2     1.58 (1.30)     1.37 (1.42)  1.33 (1.56)
tt       3     1.62 (1.27)     1.41 (1.39)  1.36 (1.52)
tt       4     1.67 (1.23)     1.61 (1.34)  1.40 (1.47)
tt       5     1.88 (1.20)     1.65 (1.31)  1.60 (1.44)
tt       6     1.92 (1.17)     1.69 (1.27)  1.64 (1.40)
tt       7     1.96 (1.14)     1.91 (1.24)  1.68 (1.37)
ss_hot   0     1.83 (1.30)     1.61 (1.45)  1.40 (1.61)
ss_hot   1     2.05 (1.25)     1.66 (1.39)  1.45 (1.54)
ss_hot   2     2.11 (1.19)     1.87 (1.33)  1.65 (1.47)
ss_hot   3     2.34 (1.14)     2.09 (1.27)  1.87 (1.41)
ss_hot   4     2.58 (1.08)     2.15 (1.21)  1.93 (1.34)
ss_hot   5     2.83 (1.04)     2.39 (1.16)  2.15 (1.29)
ss_hot   6     3.09 (0.99)     2.63 (1.10)  2.38 (1.23)
ss_hot   7     3.35 (0.95)     2.88 (1.06)  2.63 (1.18)
ff_cold  0     1.19 (1.40)     0.99 (1.51)  0.96 (1.66)
ff_cold  1     1.21 (1.38)     1.18 (1.48)  0.98 (1.63)
ff_cold  2     1.24 (1.36)     1.21 (1.46)  1.17 (1.60)
ff_cold  3     1.27 (1.34)     1.23 (1.44)  1.19 (1.57)
ff_cold  4     1.47 (1.31)     1.26 (1.41)  1.22 (1.54)
ff_cold  5     1.50 (1.30)     1.46 (1.39)  1.25 (1.51)
ff_cold  6     1.53 (1.27)     1.49 (1.36)  1.28 (1.48)
ff_cold  7     1.56 (1.26)     1.52 (1.34)  1.48 (1.46)
ss_cold  0     2.85 (1.33)     2.09 (1.55)  1.73 (1.70)
ss_cold  1     3.27 (1.28)     2.32 (1.49)  2.09 (1.64)
ss_cold  2     3.54 (1.22)     2.56 (1.43)  2.33 (1.57)
ss_cold  3     3.99 (1.16)     2.97 (1.37)  2.56 (1.52)
ss_cold  4     4.46 (1.09)     3.23 (1.29)  2.81 (1.44)
ss_cold  5     4.94 (1.04)     3.67 (1.24)  3.06 (1.38)
ss_cold  6     5.63 (0.98)     4.14 (1.18)  3.50 (1.32)
ss_cold  7     growing (0.93)  4.43 (1.12)  3.77 (1.26)
ff_hot   0     1.35 (1.24)     1.31 (1.34)  1.11 (1.47)
ff_hot   1     1.54 (1.22)     1.34 (1.31)  1.29 (1.44)
ff_hot   2     1.58 (1.19)     1.37 (1.28)  1.32 (1.40)
ff_hot   3     1.61 (1.17)     1.57 (1.26)  1.35 (1.37)
ff_hot   4     1.82 (1.14)     1.61 (1.22)  1.39 (1.33)
ff_hot   5     1.86 (1.12)     1.64 (1.20)  1.59 (1.30)
ff_hot   6     1.90 (1.10)     1.85 (1.17)  1.62 (1.27)
ff_hot   7     2.12 (1.08)     1.89 (1.15)  1.65 (1.25)
ss_bcs   0     1.64 (1.34)     1.43 (1.47)  1.38 (1.62)
ss_bcs   1     1.84 (1.30)     1.62 (1.43)  1.42 (1.57)
ss_bcs   2     2.05 (1.26)     1.66 (1.39)  1.46 (1.52)
ss_bcs   3     2.10 (1.23)     1.87 (1.35)  1.65 (1.48)
ss_bcs   4     2.32 (1.18)     1.91 (1.30)  1.70 (1.42)
ss_bcs   5     2.37 (1.15)     2.12 (1.26)  1.90 (1.39)
ss_bcs   6     2.60 (1.11)     2.17 (1.22)  1.95 (1.34)
ss_bcs   7     2.65 (1.08)     2.39 (1.19)  2.16 (1.31)
ff_wcs   0     1.21 (1.36)     1.17 (1.48)  0.97 (1.65)
ff_wcs   1     1.24 (1.34)     1.20 (1.45)  1.00 (1.61)
ff_wcs   2     1.45 (1.31)     1.24 (1.41)  1.19 (1.57)
ff_wcs   3     1.48 (1.28)     1.27 (1.38)  1.23 (1.53)
ff_wcs   4     1.52 (1.25)     1.48 (1.34)  1.26 (1.48)
ff_wcs   5     1.56 (1.22)     1.51 (1.32)  1.30 (1.45)
ff_wcs   6     1.78 (1.19)     1.55 (1.28)  1.50 (1.41)
ff_wcs   7     1.82 (1.17)     1.59 (1.26)  1.54 (1.38)
=======  ====  ==============  ===========  ===========

Band 7 at 0 V at ss_cold was still growing at the end of its 8 ns run. A
14 ns run of the same deck reached 90 % of a 0.94 V swing in 6.34 ns.

On the old pair the slowest cases were band 7 and then band 6 with the
tuning line at 0 V. There the tank decayed at ss_hot and ss_cold and was
still growing after 10 ns at ss_bcs. Those two cases are what the VCO bench
now runs at every corner, and the worse of them is its ``startup_ns`` figure
(project row ``vco_startup``, at most 5 ns). The bench prints no figures and
counts a failure when either case does not reach a steady swing of at least
0.2 V within 10 ns.

Pump ratio at ff_hot and ss_bcs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Idn/Iup misses 2·t_inv/t_PFD + 1 by more than 5 % at ff_hot and ss_bcs, on
the pump bench (6.39 and 6.80 %) and on the drawn pair alone (6.35 and
6.76 %). On the drawn pair the worst point is code 63 with the output at
vdd − 0.3 V (0.84 V) at both crossings, where Idn/Iup is 1.481 and 1.511
against targets of 1.393 and 1.415. The bcs rppd of both crossings makes the
bias block deliver more current (104 and 118 µA into the pump's bias at
code 63, against 99 µA at ss_cold and 83 µA at ff_wcs), as it should to hold
Icp·R2, so the pump carries 1.26 and 1.39 mA of DN current at the top code.
From 0.3 V to 0.84 V Idn then rises by 6.4 and 5.4 % while Iup falls by 3.6
and 4.8 %. ss_hot, with the same process, supply and temperature as ss_bcs
but wcs rppd, met the row at 4.83 % (pump bench) and 4.85 % (drawn pair) in
the whole CI run at 3e3dd8c. pfd and cp are drawn, so the fix belongs to the
layout and is not made here: both sources need more output resistance and
headroom at the top codes, or a cascode bias that follows the code. The
case is listed (``crossing_pump_ratio``).

Divider at ss_bcs
~~~~~~~~~~~~~~~~~

In the crossing run the prescaler miscounted at 5.8 GHz at ss_bcs (N of
26.91 and 27.39 for S = 0 and 1) while it still divided by 29 at 7.0, 7.5 and
8.0 GHz. Hand runs of the crossing run's own deck, with one value or the
passive sections changed (ss_hot is ss_bcs with wcs rppd, MIM and HBT), found
the cause in the rppd corner. Where f_max says not run, the frequency sweep
was left out.

===========================================  ===============  =============  ==============
Run (divider deck, ss, 1.14 V, 125 °C)       N at S = 0, 1    f_max (GHz)    MC loop (ps)
===========================================  ===============  =============  ==============
ss_bcs, latch loads 2.6 µm (crossing run)    26.91, 27.39     8.0            154.6
ss_bcs, 59.78 µA into the bias pin           27.03, 27.84     not run        150.7
ss_bcs with wcs rppd                         28, 29           not run        150.6
ss_hot, latch loads 2.6 µm                   28, 29           7.5            150.4
ss_bcs, latch loads 2.9 µm                   28, 29           8.0            152.0
ss_hot, latch loads 2.9 µm                   28, 29           7.0            172.5
ss_bcs, latch loads 2.75 µm                  28, 29           8.0            152.3
ss_hot, latch loads 2.75 µm                  28, 29           7.5            173.3
===========================================  ===============  =============  ==============

The bias current does not help and wcs rppd at the same corner does, so the
latch loads are too low with bcs rppd. We did not measure the hold pair's
regeneration gain, but a lower load lowers it, and a latch that cannot hold
its state for a whole cycle leaves a divider that works only near its own
oscillation frequency. That fits a count that is right at 7 to 8 GHz and
wrong at 5.8 GHz. Every latch load is now 2.75 µm long instead of 2.6 µm (about
6 % more resistance). That divides right at ss_bcs and keeps the highest
input of the deck's ladder at ss_hot at 7.5 GHz, where 2.9 µm lowered it to
7.0 GHz. The modulus-control loop at ss_hot grows from 150.4 to 173.3 ps,
within its 300 ps budget. The divider table above is from the crossing run
before the change, and the divider deck was run again at the four crossings
after it:

``crossings/run.py --jobs 2 --bench divider`` at commit d370d0e (with only
this page and the design notes edited), schematic prescaler and counters with
the extracted pfd as the load:

=================  =============  =========  =========  =========  ============
Figure             Limit          ss_cold    ff_hot     ss_bcs     ff_wcs
=================  =============  =========  =========  =========  ============
n_s0               works: = 28    28 met     28 met     28 met     28 met
n_s1               works: = 29    29 met     29 met     29 met     29 met
f_max_ghz          budget >= 7    8 met      8 met      8 met      8 met
mc_loop_ps         budget <= 300  166.2 met  115.5 met  152.3 met  92.9 met
presc_power_mw     budget <= 7    4.926 met  5.841 met  4.903 met  7.112 missed
counters_power_mw  budget <= 2    0.137 met  0.15 met   0.139 met  0.177 met
fb_duty                           0.415      0.419      0.421      0.415
fb_rise_ps                        85.4       67.5       98         50.7
CPU s                             235        242        242        253
=================  =============  =========  =========  =========  ============

The change moves figures that CI makes, and those benches were not run
again here: the model bench's divider fit (latency and ``div_headroom_pct``,
13 % at ss_hot in the last whole CI run), the prescaler's power, and, through
the prescaler's load on the oscillator, the VCO, pump and loop benches. The
pump and VCO tables above were made with the old prescaler as the
oscillator's load.

Prescaler power at ff_wcs
~~~~~~~~~~~~~~~~~~~~~~~~~

The divider deck reads 7.157 mW for the prescaler at ff_wcs (7.112 mW with the
longer latch loads), above its 7 mW budget, with the deck's own 50 µA into the
bias pin. The bias block gives it 42.1 µA at that crossing (bias deck), so in
the chip it should draw less, which was not simulated. It joins the listed
``presc_power`` item (7.23 mW at ff_cold).

The pump at ss_cold
~~~~~~~~~~~~~~~~~~~

The pump meets both of its rows at ss_cold, but it works far from its design
there. In phase the UP source delivers 3.0 fC against 75.7 fC for DN, the
lock search balances with UP 147.6 ps wider than DN against 2·t_inv of
108.3 ps, and the incremental gain near lock is 0.72 of Iup. At ff_hot and
ss_bcs the gain is 1.32 and 1.28. These extend the listed ``pump_gain`` item
(0.80, 0.67 and 1.06 of Iup at the signed-off corners).

Margins that are thin but held
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_bcs the lowest band reaches 5.556 GHz at 0.3 V, 44 MHz under the
5.6 GHz row (5.208 GHz at ss_hot in the whole CI run at 3e3dd8c), as the
bcs passives raise every band. The spur stays at
least 19.8 dB inside its row at every crossing (−64.8 dBc at ss_bcs).
