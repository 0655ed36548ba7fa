Logic implementation
====================

The controller (``hushspur_ctrl``, every file in ``rtl/``) is placed and
routed by the kit's stock OpenROAD-flow-scripts on the ihp-sg13g2 platform.
``flow/run.sh WORK`` runs the flow from synthesis to the final GDS with the
configuration ``flow/config.mk`` and the constraints ``flow/hushspur_ctrl.sdc``,
all output under ``WORK``, and then reports cells, area and power at the
typical corner. The flow bench (``benches/flow.py``, ``make flow``) runs that
script, reads the flow's own reports and runs the kit's KLayout DRC deck on
the GDS. Its four figures are the rows flow_setup, flow_hold, flow_route and
flow_drc.

Floorplan
---------

The die is sized from the synthesised cell area. ``CORE_UTILIZATION`` is
35 % and the global placer spreads the cells to a density of 0.55, so a
controller twice the size gets a die twice the area with the same settings,
and its routing sees the same congestion. Today's controller gives a die of
431 × 431 um. The platform's grid is used as it is: a ring on TopMetal1 and
TopMetal2 in the core margin (17.5 um), Metal1 rails along the rows, and
TopMetal1 and TopMetal2 straps every 75.6 um. The pins are placed by the flow
on Metal2 and Metal3 around the edge, and nothing is fixed by hand. Gaps left
in the rows are filled with plain fill cells, since the kit's decap cells
break rule M1.b of its DRC deck.

Clocks and constraints
----------------------

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Clock
     - Period
     - Source
   * - ``clk``
     - 10 ns
     - refdiv2, the reference divided by 2
   * - ``fb_cnt``
     - 4 ns
     - the prescaler's feedback output at up to 250 MHz; both edges are
       counted, each by its own counter

Both clocks have 0.2 ns of setup and 0.05 ns of hold uncertainty. Every input
is driven by ``sg13g2_buf_4`` and every output loads 10 fF.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Ports
     - Budget against ``clk``
     - Why
   * - ``psel``, ``penable``, ``pwrite``, ``paddr``, ``pwdata``, ``fc_q``
     - input 3.0 ns max, 0.5 ns min
     - the APB master is clocked by ``clk``, and fcount's bits are read on
       ``clk`` once the ripple has settled
   * - every output (APB read data, ``band``, ``icp_code``, pump and filter
       controls, ``s``, ``fc_gate``, ``fc_clear``, ``locked``, ``irq``)
     - output 3.0 ns max, 0 ns min
     - read data is combinational from ``paddr``, so the read path gets the
       4 ns left between the two budgets, less the setup uncertainty
   * - ``rst_n``, ``lock_early``, ``lock_late``, ``mon_early``, ``mon_late``
     - 2.0 ns from the port to the first flop, no hold check
     - asynchronous, each into a two-flop synchroniser (the reset into the
       release flops of each domain)

The Gray-coded edge counts cross from ``fb_cnt`` to ``clk`` under a
``set_max_delay -ignore_clock_latency`` of 2.0 ns, half a feedback period, so
the bits of one count reach the synchronisers together, and their hold check
is dropped. Nothing else between the two clocks is cut, and the two clock
domains are not declared as clock groups, because a group would remove the
bound on the Gray bus as well.

A 5 % derate is set on cell and net delays, early 0.95 and late 1.05.

Corners and repair
------------------

The flow times and repairs at two corners at once, ``slow`` (1.08 V, 125 °C)
and ``fast`` (1.32 V, −40 °C), with the kit's Liberty for each. Timing repair
runs after the clock tree is built, not inside the tree step
(``SKIP_CTS_REPAIR_TIMING``): the hook ``flow/post_cts.tcl`` reads the SDC
again with the tree in place and then repairs setup and hold with a margin of
0.05 ns each. After the final extraction, ``flow/corner_reports.tcl`` writes
the worst setup and hold path of every path group at each corner, and the
bench takes the worst of those. Cells, area and power are reported at the
typical corner (1.20 V, 25 °C) by ``flow/typical_report.tcl`` on the final
layout and its extraction, with the tool's default activity of 0.1 on the
inputs.

Other settings follow the platform's known traps. The clock tree's leaves are
clustered by 8 at most, since Liberty's fanout limit of 8 binds the tree as
well, and ``CTS_BUF_DISTANCE`` is 100 um. The routing tracks are put on the
cells' grid (0.48 um in x and 0.42 um in y on Metal1 to Metal5) with a global
routing adjustment of 0.3. ``OR_SEED``, the flow's only seed, is fixed at 17.

DRC
---

The bench runs the kit's ``run_drc.py`` on the flow's ``6_final.gds`` in one
KLayout process (``--mp=1``), without the density rules, which belong to the
whole chip. The pins already sit on the kit's pin datatype (2) and on the
drawing datatype, so the GDS is checked as the flow wrote it. The kit's extra
rules (``sg13g2_maximal``) take longer than the flow itself on one core, and
with them the flow bench became the last bench of CI's run and put it past
its time, so CI runs the main rules and ``make flow-drc-extra`` runs the
whole deck, extra rules included, on the GDS of the last ``make flow``
(listed in ``signoff/pending`` as flow_drc_extra_rules).

Results
-------

The figures below come from the flow bench in CI's whole run on a clean
clone at commit 490bea0 (``signoff run signoff/hushspur.toml``, the flow on
3 threads), on the routed and extracted layout. A hand run of
``flow/run.sh`` on 5 threads at the same commit gave the same slacks, cells,
area and power.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Limit or note
   * - Worst setup slack (slow)
     - 0.573 ns
     - ≥ 0 (flow_setup)
   * - Worst hold slack (fast)
     - 0.057 ns
     - ≥ 0 (flow_hold)
   * - Setup slack at fast
     - 1.403 ns
     -
   * - Hold slack at slow
     - 0.105 ns
     -
   * - Detailed routing violations
     - 0
     - ≤ 0 (flow_route)
   * - Markers of the kit's DRC deck, main rules
     - 0
     - ≤ 0 (flow_drc)
   * - Cells, fill left out
     - 6,219
     - 780 flops, 304 clock buffers and inverters, 513 repair buffers, 3
       antenna diodes
   * - Cell area, utilisation
     - 98,014 µm², 38 %
     - die 545.1 × 545.1 µm
   * - Power at typical
     - 11.06 mW
     - default activity of 0.1 on the inputs, 1.2 V, 25 °C

The flow itself took 24 minutes of wall time in that run, beside the loop
bench, and the main rules 393 s. That run also ran the extra rules after
the main rules, and their result is not recorded here. On the smaller
controller of commit bbc547e a hand run of
``run_drc.py --mp=1 --density_thr=2 --no_density`` took 273 s for the main
rules and 1,050 s for the extra rules, and found no marker in either set. Power is the estimate of the flow's timer with the
clock nets at their full rate, so ``fb_cnt`` is counted at 250 MHz
throughout. Before the monitors, at commit bbc547e, the same flow gave
0.666 ns of setup and 0.050 ns of hold slack on 3,702 cells.

``doc/layout_logic.png`` shows the routed controller of the hand run (Metal1 to
Metal5, TopMetal1 and TopMetal2), drawn by ``flow/plot.py`` from its GDS
(``klayout -zz -rd gds=6_final.gds -rd out=doc/layout_logic.png -r
flow/plot.py``).

.. image:: layout_logic.png
   :width: 60 %
