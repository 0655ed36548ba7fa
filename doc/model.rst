Loop model
==========

The model (``model/``) is an event-driven C++ simulator of the loop around the
Verilated controller (``rtl/``). Its block parameters come from the model
bench, which fits every block on transistors at the corner and writes one
parameter file. The logic bench reads the committed parameter sets in
``model/params/``, which ``make params`` writes from the model bench's fits.

Events and the exact solution
-----------------------------

The events are the reference edges, the feedback edges, the pump's switching
instants and the edges of clk, which toggles at every reference edge. Between
two events the state is the C1 node, the C2 node, the tuning line, the UP and
DN currents and the integral of the tuning line. The filter and the first-order
currents form one linear system

.. math::

   \dot x = A x + b,

so we step it by the matrix exponential of the augmented matrix (degree-13
Padé with scaling and squaring), which is exact for any step. Over an interval
the oscillator is linear in the tuning line around its value at the start,
:math:`f = f(v_0, \mathrm{band}) + K(v_0)(v - v_0)`, so the phase advances by
:math:`f(v_0)\,h + K(v_0)\left(\int v\,dt - v_0 h\right)`. A feedback edge
is the instant at which the phase reaches N cycles, found by Newton steps on the
exact solution, plus ``div_delay``. The oscillator tables are interpolated by a
monotone cubic, so K is continuous, and C3 carries ``cport`` at the tuning
line's voltage.

The PFD is tristate. A reference edge sets the UP flop, a feedback edge the DN
flop, and once both are set they reset ``t_pfd`` later; an edge that arrives
while the flops are in reset is lost. Each source conducts from its flop's
edge plus ``up_delay`` or ``dn_delay`` to the reset plus the same delay plus a
stretch, and rises and falls towards its current with ``tau_*_on`` and
``tau_*_off``. We pick each stretch so that an in-phase pulse carries the
measured ``q_up_pulse`` or ``q_dn_pulse``. The extra delay t_inv of the UP path
is part of ``up_delay``.

The windows alone give an incremental gain of their own, close to one share
of Iup when the reference leads, because each extra picosecond of offset
lengthens the UP window by a picosecond. The transistor pump's gain near lock
differs from that (0.67 to 1.06 of Iup on the drawn pump), so the windows
carry a gain-setting term. At every PFD reset the model works out where its
own windows balance at the cycle's currents, leakage included, and their
slope there, and adds (g/g_own − 1) times the windows' own net charge at the
cycle's offset, where g is ``pump_gain`` and g_own the windows' slope as a
share of Iup. The offset is clamped to 20 ps either side of the balance,
the window over which the model bench fits g, so the lock point stays where
the windows put it and the slope within 20 ps of it is g. Further out the
correction holds its value at the clamp and the windows' own slope returns.
As for the table below, a charge to add lengthens the UP window and a
charge to remove lengthens the DN window, so a pump code or an Idn/Iup ratio
that moves the windows' balance also moves the model's lock.

A parameter file can also carry the joint pump's net charge a cycle against
the offset at one code (``charge_code``, ``charge_offset``, ``charge_net``),
which the loop bench measures in the settling run's own pump and filter. At
that code each cycle's windows are then fitted at the PFD reset instead: the
model works out the charge of its own windows at the cycle's offset, and
lengthens the UP window for a missing charge or the DN window for a surplus.
The first pulses after the pump is enabled carry the extra charges of
``charge_enable``, because the transistor pump's inner nodes take several
cycles to settle after the enable. Both are kept as shares of the UP current,
so they scale with the pump current as the windows do.

The ratioed pump's balance follows the tuning line, because in a locked pulse
both sources are still turning on and their turn-on charge depends on the
voltage across them. A parameter file can carry that balance as shifts of the
offset of zero net charge from the one at the lock voltage (``balance_vtune``,
``balance_shift``). At every PFD reset the model reads the shift at the tuning
line and gives the cycle the charge that the table, or the windows with their
gain-setting term, give at the offset less the shift. The lock thus moves by
the shift while the slope about it stays, and the phase monitor's flags, which
compare the model's width difference with fixed edges, see the moved lock.
Without the keys the balance stays where it is at the lock voltage.

A source's current is its code's current times its
shape at the pump node. Outside the measured window the shape falls linearly to
zero at the rail that the source pulls towards, and there the current is
sampled every 20 ps, because a long pulse during acquisition would otherwise
drive the node through the rail.

The prescaler's edges fall at 4k + min(k, S) oscillator cycles into each
feedback period (k = 1 to 7), so it runs at 7·f_fb on both channels, and
``fcount`` counts them while ``fc_gate`` is high. ``fb_cnt`` rises with the
feedback edge and falls at the fourth prescaler edge. At every PFD reset the
UP minus DN width difference (the feedback edge minus the reference edge) sets
the four phase-monitor flags against ``phmon_mon`` and ``phmon_lock``: early
below the lower edge, late above the upper one. The preset switches are ideal
and hold their nodes at the ``vpreset`` level. While all three filter nodes
are preset and both sources are off, the currents only decay, so the model
steps the state in closed form instead of by the exponential. The frequency
monitor's runs spend most of their time there.

What the phase monitor measures
-------------------------------

Each of phmon's arbiters races UP, delayed by the centre stages and its
window branch, against DN, delayed by the reference branch. The branches'
resistors slow only the falling RC node after a rising input, and a falling
input resets the node at once, so the detector times the rising edges of UP
and DN at the PFD outputs. The specification's window and the ratioed pump's
designed offset (2·t_inv) are stated on the UP − DN width difference, which
is that rise difference plus the skew between the two falls at the PFD's
reset. On the drawn PFD the falls do not coincide. In the gain deck at tt
(``signoff sim signoff/hushspur.toml model --corner tt`` at commit f16b6cb,
pfd and cp extracted) UP falls 26 to 30 ps after DN around the monitor
window, and the width difference sits 12 to 16 ps above the input offset
while the rise difference sits about 15 ps below it.

In the model the PFD's outputs rise at its input edges and fall together, so
its width difference equals the input offset, feedback minus reference. The
model bench's gain deck sweeps the offset and records for every cycle the
input offset, the width difference and the rise difference at the outputs,
with the four flags. Its 7 ps step brackets each flag's change, and the edges
are then found again on short runs whose feedback delay is set cycle by
cycle, the four flags' spans in turn from the earliest. phmon's decision near
an edge hangs on the offsets of the cycles before it: on runs of the two
monitor flags alone at ff_cold, mon_early read late at 29.1 ps held there
from enable and early at 29.1 ps reached from 20.5 ps, with two warm-up
cycles and with ten (model bench at c3c3556 and after), so its span never
closed, while behind lock_early's cycles it closes at every corner. The loop
bench's step set takes all four edges half-way across the gain deck's
brackets, since its step run holds every controller pin. The first run spreads cycles at most 2.1 ps apart over each bracket
and 0.8 ps past either end. Each later run fills the two cycles either side
of a change at most 0.7 ps apart, and a flag whose span shows no change is
searched on the span next to it. A flag is done once its two cycles lie
within 1 ps of each other both as input offsets and as width differences,
and the bench fails after four runs. These runs take a 5 ps time step where
the gain deck takes 20 ps, because at 20 ps the simulated edges move by up to
0.8 ps from cycle to cycle and the flags change up to 1.6 ps away from where
they change at 5 ps. At 10 ps the flags still moved by up to 0.8 ps, and at
2.5 ps the offsets and widths stayed within 0.06 ps of the 5 ps run with the
same flags (hand runs of the first fine sweep at tt, commit a84b858). Each
run starts with two warm-up cycles, since after two and after ten the
offsets, widths and flags agreed to 1 fs in the same hand runs. The cycles
of all runs are pooled, which the same check allows. The bench prints the
runs (``phmon_fine_passes``), their cycles, the widest final bracket as
offsets and as widths (``phmon_fine_offset_step_max_ps``,
``phmon_fine_width_step_max_ps``), the midpoints of the gain deck's own
brackets (``phmon_mon_lo_coarse_ps``, ``phmon_mon_hi_coarse_ps``) and the
CPU time of the runs (``cpu_phmon_fine_s``).

Every flag edge is fitted on each basis from these cycles: ``phmon_mon``
and ``phmon_lock`` as the input offsets at which the flags change, which the
parameter file carries, and the width and rise differences there, which it
prints as ``phmon_*_width_ps`` and ``phmon_mon_*_rise_ps``, with the fall
skew at the charge balance as ``pfd_fall_skew_at_balance_ps``.

The model carries the offsets. Its loop locks at an input offset (the pump's
charge table is indexed by it), and its flags must change at the same input
offset as the transistors' do, so that lock detection and the monitor see
the same cycles as they would on the chip. For the ``phase_monitor`` row the
bench turns the model's flag changes back into transistor width differences
through the pairs of offset and width difference of the gain deck and of the
fine runs, which stand in for the gain deck's cycles inside their spans, and
compares them with 2·t_inv ± 20 ps, t_inv from the same corner's pulse deck.
It prints the flag changes (``phasemon_early_edge_ps``,
``phasemon_late_edge_ps``), the designed edges (``phasemon_design_early_ps``,
``phasemon_design_late_ps``), the larger distance between the two pairs
(``phasemon_edge_error_ps``), and the width difference of each channel's
lock reading where it lies inside the deck's sweep.

Monitors
--------

The frequency monitor is read with the oscillator held at a fixed offset
from each channel, open loop, so that the true count is known. The model
counts every ``fb_cnt`` edge and keeps the count at each rising clk edge, and
the true count of a window is the difference between the counts at the two
clk edges whose Gray totals the monitor takes (the section Frequency monitor
of Controller registers gives the window). The error is the larger of the
register's ppm against the true count's ppm and the raw count against the
true count, in ppm.

The phase monitor is read with the oscillator held on frequency and the pump
off, so that the width difference stays where it is put. A kick of the
reference sets it, and each reading is one window of 16 samples read through
the registers. The sweep runs from 30 ps below the lower edge of
``phmon_mon`` to 30 ps above the upper one in 2 ps steps, must read early,
then clear, then late, each once, and each change is then bisected to
0.05 ps.

In the model bench at tt, ss_hot and ff_cold (``signoff sim
signoff/hushspur.toml model --corner CORNER`` at commit f16b6cb for tt and
ed9a2e7 for the other two, pfd and cp extracted) the count register held
exactly the true count at every offset, and ``FMON_PPM`` came within
0.45 ppm of the true count's ppm, which is its rounding.

The phase-monitor figures below come from the model bench at commit d2f8779
(``signoff sim signoff/hushspur.toml model --corner CORNER`` at each corner,
pfd and cp extracted), with every edge found on the fine runs in two runs at
tt and ss_hot and three at ff_cold, the widest final bracket 0.68 ps as
offsets and 0.74 ps as widths. The flag changes read through the registers
fell within 0.02 ps of the fitted ``phmon_mon`` at every corner. As width
differences at the PFD outputs they lie at

=================================  ===============  ===============  ===============
Figure (ps)                        tt               ss_hot           ff_cold
=================================  ===============  ===============  ===============
flag changes, width difference     56.96 / 100.54   91.55 / 143.36   36.31 / 71.75
2·t_inv ± 20                       61.64 / 101.64   95.46 / 135.46   39.15 / 79.15
``phasemon_edge_error_ps``         4.67             7.89             7.41
=================================  ===============  ===============  ===============

against a limit of 10 ps. Read to the gain deck's 7 ps step the same decks
gave 4.61 ps at tt (commit 41ee3cb) and 11.10 ps at ss_hot (make params at
f50b238), and the fine runs moved the upper monitor edge 3.6, 3.7 and
4.6 ps down from the middle of the gain deck's bracket at tt, ss_hot and
ff_cold (``phmon_mon_hi_coarse_ps`` against ``phmon_mon_hi_ps``). The upper
edge now sits 7.9 ps above 2·t_inv + 20 ps at ss_hot and 7.4 ps below it at
ff_cold, so the window's centre moves with the corner by about as much as
the row allows, and the resolution no longer hides it.

In lock the model locks at input offsets of 68.3 to 69.0, 75.4 to 76.5 and
77.5 to 77.8 ps at tt, ss_hot and ff_cold (width differences of 83.2 to
83.9, 92.8 to 94.2 and 89.9 to 90.2 ps). The monitor read no sample early or
late on either channel at tt and ss_hot, where the lowest lock lies 1.1 ps
above the lower monitor edge, and 1024 late samples of 1024 on both
channels at ff_cold, where the lock lies 17.4 to 17.6 ps above the upper edge
(the pump locks 31 ps past 2·t_inv there).

Pump gain
---------

The linear loop and the time-domain pump use one gain, ``pump_gain``, and
the model bench measures it where the loop works: at the controller's own
code, on the settled pump, at its lock point and into the real filter.

The code is the controller's own, and the pump, loop and model benches take
it from the same decks (``hushspur/calibration.py``), each running them
itself. One operating-point deck gives the tuning line at the band search's
vdd/2 preset and, with the C2 node held alone as in the trim, without and
with the UP source at the test code, which are the held and driven levels
(``trim_held_v``, ``trim_driven_v``). The band search then asks only for the
bands that the sequencer counts: three binary steps from band 4 and the
missing end of the bracket, each a short count, keeping the nearer of the
closest bands above and below the target count. Each of those bands runs on a
short tuning ramp through the vdd/2 level, the chosen band on one through
each trim level, and each frequency is turned into the long fcount's count.
The code is the controller's rounding of G0 over the count difference, G0
read from ``G0_RESET`` in the controller. A last ramp through the voltage at
which the line through the two trim points reaches 5.8 GHz gives the lock
voltage and K_VCO on that band from a quadratic. The model bench prints the
result as ``trim_code_fit``, ``trim_band_fit``, ``trim_count_delta_fit``,
``trim_vlock_v`` and ``trim_kv_mhz_v``, the pump bench as ``trim_code``,
``band``, ``vtune_lock_v`` and ``kv_mhz_v``, and the loop bench as
``icp_code``. The seven or eight decks take 35 to 63 CPU s a corner.

Each ramp starts at its top from a charge kick, holds 3 ns, and falls
0.2 V in about 2.5 ns, and every oscillator cycle is read at the tuning
voltage that the varactors see, with the lag of their gate feeds taken
out, as the model bench's own tables are. A straight line through the
cycles then gives the frequency at the ramp's middle. We checked it against
the oscillator held still for 100 ns on band 2 at tt (hand runs of the pump
bench's deck at commit 41ee3cb), which settles to about 5.7787 and
5.8943 GHz at 0.4016 and 0.6818 V. Short ramps through those voltages read
5.7795 and 5.8955 GHz, within 1.2 MHz. One count of the long gate is
1.08 MHz, and one code near 32 is about three counts.

Before, each bench trimmed from its own oscillator fit, and the pump and
loop benches read codes 16 to 25 % above the model bench's. The cause is
their oscillator decks, which started the tank from an ``.ic`` of 0.2 V
across it. That leaves 63 mA in the coil at the operating point, the swing
overshoots to 1.44 V, and the varactor gate feeds are knocked 90 to 130 mV
above their bias, from which they relax over tens of nanoseconds. In the
100 ns hand runs above, band 2 read 5.746 and 5.852 GHz 5 to 10 ns in and
was still 5 MHz below its final value after 60 ns. The pump bench read its
points 2 to 4 ns in, and at tt they gave 5.7407 and 5.8409 GHz at the trim
levels, 358 MHz/V against about 413 MHz/V settled, 92 counts and code 38.
The loop bench's points, read 3 to 8 ns in after the same start, gave the
same code. The model bench's tables (whole ramps on three bands and the
others moved from them) read 5.7735 and 5.8921 GHz at its levels, within
3 MHz of the settled oscillator, and gave 110 counts and code 32, where the
settled oscillator gives about 109 counts and code 32. The preset and
test-current deck and the filter fit agreed between the benches (I_test
40.06 µA, R2 6.99 kΩ at tt), except that the pump bench took the C2 node's
voltage while I_test flowed as the held level, 5.3 mV above the held tuning
line.

The gain deck then runs the reference path, PFD, phase monitor, bias at that
code, pump and filter on transistors, with the filter preset at the voltage
where that band reaches 5.8 GHz and the pump's output measured through a 0 V
source. The feedback edge slips by 7 ps a cycle, and the cycles before the
tenth after enable are dropped, because the pump's inner nodes still settle
there. The balance is the offset at which the net charge a cycle crosses
zero, and the gain is the slope of a straight line through the cycles within
20 ps of it, divided by Iup at the code and the lock voltage
(``pump_gain_fit``). The pulse deck that gives the pulse charges, delays and
time constants also drops its first ten cycles. Its DN pulse charge is
written so that the windows at the gain deck's code and lock voltage balance
at the gain deck's balance offset.

The same deck runs again with the filter preset at 0.3 V and at vdd − 0.3 V,
with three cycles after the ten warm-up cycles, 7 ps apart around a guess that
moves 130 ps a volt from the balance at the lock voltage. A run whose cycles
do not bracket the balance is repeated once around the zero of a straight line
through its charges, and a second miss fails the bench. An edge within 50 mV
of the lock voltage is not run. The bench writes the balances less the one at
the lock voltage as ``balance_shift`` and prints each voltage's balance offset,
UP − DN width difference and shift (``balance_bottom_*``, ``balance_lock_*``,
``balance_top_*``). At ss_hot (the model bench at commit 7d9042f, pfd and cp
extracted) the balance lay at 24.7, 76.5 and 98.4 ps at 0.30, 0.711 and
0.84 V, with width differences of 25.6, 94.1 and 119.0 ps. The two extra
edges took 137 CPU s there, the bottom one in two runs at the guess of 150 ps
a volt used then.

``pump_gain_model`` is measured on the time-domain loop, not worked out from
the windows, so that it sees exactly what a run sees. For each offset a fresh
loop starts at the lock voltage with the oscillator held on the channel and
the pump code fixed, and the charge that one cycle puts into the filter is
read between pulses (C_port's charge as the integral of its capacitance).
The first cycles that carry ``charge_enable`` are skipped. A 10 ps sweep
finds the balance, bisection refines it, and a straight line through 2 ps
steps within 20 ps gives the slope, as the bench fits the transistors. The
model bench runs it at ``trim_code_fit`` on ``trim_band_fit`` and prints
``pump_gain_model_error_pct``, the distance from ``pump_gain_fit`` in per cent
of it.

With one fit, the pump bench (``signoff sim signoff/hushspur.toml pump
--corner CORNER``) and the model bench (the same with ``model``) at commit
d2f8779, pfd and cp extracted, give

============================================  ===============  ===============  ===============
Figure                                        tt               ss_hot           ff_cold
============================================  ===============  ===============  ===============
code before: loop, pump, model fit            38, 38, 32       30, 31, 27       53, 53, 40
band, count difference, code (every bench)    2, 109, 32       3, 129, 27       2, 85, 42
lock voltage, K_VCO                           0.462 V, 406     0.711 V, 370     0.628 V, 414
``pump_gain`` (pump bench)                    0.547            0.654            0.508
``pump_gain_fit`` (model bench)               0.562            0.715            0.565
``pump_gain_model_error_pct``                 0.09             0.10             0.17
model's own code at 5.6 and 5.8 GHz           33, 32           27, 28           41, 40
bandwidth (MHz), phase margin                 3.49 to 3.72,    3.94 to 4.49,    3.88 to 3.90,
                                              59.8°            60.1°            59.8°
============================================  ===============  ===============  ===============

K_VCO in MHz/V. The model's own run from reset trims on its tables and may
land one code away, and the bandwidth and phase margin come from that run.

The pump bench's gain lies 2.8, 8.5 and 10.2 % below ``pump_gain_fit``,
because the two benches step the offset differently. The gain deck slips
the offset by 7 ps a cycle and fits a line through the cycles within 20 ps
of the balance. The pump bench holds the lock offset, then steps it 20 ps
early, 40 ps late and 40 ps early, each for two cycles, and takes the
second cycle of each step, while the pump's charge after a step settles
over four to five cycles. The pump bench's deck with each step held for six
cycles instead (hand runs of its loop deck at commit d2f8779, at the same
code, lock voltage and held delay) gave 0.538, 0.656 and 0.507 of Iup in
the second cycle after the steps, as the bench reads it, and 0.562, 0.712 and
0.522 in the sixth, within 0.02, 0.4 and 7.7 % of ``pump_gain_fit``. At
ff_cold the rest comes from two more differences. The gain deck's filter
has taken 0.80 pC by the balance, about 30 mV below the lock voltage, and
the same held steps there gave 0.530. Its charge against offset also bends
within the 20 ps: a chord through ±20 ps of the balance gives 0.543 where
the line through its cycles gives 0.565. The loop's crossover lies near
4 MHz, 50 reference cycles a period, so the settled gain is the one it
sees.

The loop bench takes its band and code from the same decks, and fits its
settling run's own oscillator on that band. At tt (``signoff sim
signoff/hushspur.toml loop --corner tt`` at commit d2f8779) it took band 2
and code 32 from a count difference of 109, as the other two benches did. It
runs the same gain deck at that code and at its settling run's lock voltage
for the step run's parameter file. Its
charge table comes from the settling run's own pump and filter, with the
offset held at the run's first offset up to the tenth cycle after enable and
swept from there. The nine pulses before it are kept apart as
``charge_enable``, each less the tenth cycle's charge at the same offset, and
printed as ``charge_enable_cycle1_fc`` to ``charge_enable_cycle9_fc``. Its
``offsets.csv`` holds the settling run's offsets and the model's at the same
reference edges, which ``benches/lock_plot.py`` draws on
``doc/lock_transient.png``.

Linear loop and trim constant
-----------------------------

Bandwidth and phase margin come from the open loop at the band and code that
the controller chose in the run from reset,

.. math::

   L(s) = \frac{g\,I_{up}}{2\pi}\,Z(s)\,\frac{2\pi K_v}{s N}\,
   \frac{e^{-s\tau}}{1 + s\,\tau_{up,off}},

where g is ``pump_gain``, :math:`Z(s)` the filter's
transimpedance to the tuning line with C3 plus C_port, :math:`K_v` the
oscillator gain at the lock point, and :math:`\tau` the divider delay plus the
reset width, the UP path delay and its stretch, since in lock the feedback edge
ends the UP pulse. The model's own incremental gain is printed as
``pump_gain_model`` (Pump gain, below).

The trim constant G0 is the product of the count difference and the code that
puts the unity-gain frequency at 4 MHz. For each channel we take the band that
the search picks at the vdd/2 preset, the count difference of two 3.84 µs
counts with the tuning line at ``vpreset[1] + leak·R2`` and at
``vpreset[1] + (itest + leak)·R2``, and the fractional code for 4 MHz from the
linear loop. G0 is the mean of the two channels and is printed as
``g0_model``. The controller's reset value (``G0_RESET``) is set so that the
trimmed bandwidths of the three corners' sets lie in the middle of 3 to 5 MHz,
since the pump's gain at the controller's code differs from corner to corner:
3530 gives 3.57 to 4.17 MHz over the committed sets (``make params`` at commit
31276fd). With the hand-written test parameters
(``tests/cases/model_typical.txt``) G0 is 2719, which trims the two channels to
3.78 and 4.25 MHz.

Trim across temperature
-----------------------

A chip is trimmed once, at the temperature at which it is started, and then
keeps its band and code while the temperature drifts, unless it loses lock.
The logic bench checks that on parameter sets at each process's cold and hot
ends: ss_cold (ss, 1.14 V, −40 °C, wcs passives) against ss_hot, and ff_cold
against ff_hot (ff, 1.14 V, 125 °C, bcs passives). ss_cold and ff_hot are
crossings of the specification's ranges, so ``make params`` fits them through
``crossings/hushspur.toml`` beside the three corners, and ff_cold keeps its
1.26 V, so the ff pair changes supply as well.

Each case locks from reset on one set, holds band and code with
``NO_RESTART``, swaps in the other set at once and runs on it. Where the kept
band no longer holds the channel inside the tuning window, calibration is
started again, as a loss of lock would. The case passes when the loop stays
locked with the tuning line inside the window, a bandwidth of 3 to 5 MHz and a
phase margin of at least 55°, both from the linear loop above at the band and
code it runs on. Its line gives, at both ends, the tuning voltage, K_VCO, Iup
at the code, Iup·R2, the bandwidth and the phase margin. There are eight such
cases, trim_ss_cold_run_hot_5g8 to trim_ff_hot_run_cold_5g6. A crossing's set
that is missing or unreadable makes its own cases miss with the reason, and
every other case still runs. The two process swaps of the earlier bench stay
in as trim_ff_cold_run_ss_hot and trim_ss_hot_run_ff_cold, although no chip
changes process after its trim.

On the ff pair (``python3 benches/logic.py`` at commit f111217, the committed
sets, model):

========================  ==========  ===============  ===============  ============  =======
Case                      Band, code  Trim set         Run set          vtune in run  Verdict
========================  ==========  ===============  ===============  ============  =======
trim_ff_cold_run_hot_5g8  5, 37       3.66 MHz, 60.2°  4.02 MHz, 59.9°  0.617 V       pass
trim_ff_hot_run_cold_5g8  5, 28       3.16 MHz, 59.5°  2.86 MHz, 58.9°  0.654 V       miss
trim_ff_cold_run_hot_5g6  7, 40       3.66 MHz, 60.2°  4.05 MHz, 59.9°  0.687 V       pass
trim_ff_hot_run_cold_5g6  7, 29       3.07 MHz, 59.3°  2.76 MHz, 58.6°  0.727 V       miss
========================  ==========  ===============  ===============  ============  =======

Bandwidth and phase margin are given at each end. A trim at ff_hot
lands low, at 3.07 to 3.16 MHz against 3.66 MHz at ff_cold, for two reasons.
The pump's DAC conducts 6.9 µA at code 0 there, which makes the test current
at code 3 about 12 % larger against the DAC's mean step at code 24 than at
ff_cold, and the pump's gain, which the trim does not measure, is 7 % lower
(0.488 against 0.524). At the same code the bandwidth then falls by about
10 % from 125 °C to −40 °C, as K_VCO and Iup·R2 both fall by about 9 %.
The ss_cold set is not fitted yet, since the oscillator does not start at
that crossing, so the four ss cases miss. The causes, the attempts and what
would mend them are in Design notes, section Trim across temperature.

Spur and noise
--------------

The spur follows the Fourier-series ripple analysis of Reference Spurs in an
Integer-N Phase-Locked Loop, Section 4. We find the locked lead (feedback minus
reference) at which a cycle's net charge is zero, take the f_ref component of
the net pump current, and pass it through :math:`Z(j 2\pi f_{ref})` to get the
peak ripple ΔV, so that :math:`P_r = 20\log(K_v \Delta V / 2 f_{ref})`. The net
current holds the two source windows as the time-domain pump places them
(from each flop's edge plus its delay to the reset plus the delay and stretch),
each a first-order pulse with a closed-form transform, the leakage, and the
charges that the pump gives outside both windows.

The pump's inner nodes give charge at each turn-on and take most of it back a
fraction of a nanosecond later, outside the UP and DN windows. The analysis
takes such charges per edge (UP and DN turn-on and turn-off), each as its net
charge and its f_ref phasor about the edge's own time. An edge's charge sits at
that edge in the analysis's own lock geometry, the turn-on edges at the starts
of the windows and the turn-off edges at their ends, so it moves with its
window when the lock moves. The charges enter the balance that sets the locked lead,
and their phasors, turned to their edges' times, are added to the pulses'.
Where a turn-off edge carries a measured charge, its source's pulse ends at the
window instead of falling with ``tau_*_off`` after it, because the measured
charge already holds that fall. A parameter file carries no outside charges,
so the model bench's spur keeps the whole pulses.

Each cause is also given alone, as the spur of an ideal pump with only that
cause added, locked at its own balance. The ideal pump has both currents at
Iup, both delays at ``dn_delay``, sharp edges, and no stretch, leakage or
outside charge. The alone figures do not add up to the spur, and need not,
since each says how large that cause's spur would be with nothing to cancel
it. In the ratioed pump, mismatch and switching are designed to cancel, so
they are also given together.

=======================  =====================================================
Cause                    Added to the ideal pump
=======================  =====================================================
``leakage``              ``leak``
``mismatch``             Idn at the code and lock voltage
``switching``            ``up_delay``, ``dn_delay`` and both window stretches
``edges``                the four time constants
``outside``              the outside charges
``ratio_and_switching``  mismatch and switching together
=======================  =====================================================

A figure with no ripple, and any figure below −200 dBc, is printed as
−200 dBc. The locked run's own ripple is printed alongside as
``spur_time_domain_dbc``, and agrees with ``spur_model_dbc`` to within
0.1 dB on the committed sets.

On the committed sets (``make params`` at f50b238) the model program at
commit 7e4457e (``hushspur_model model/params/CORNER.txt --out DIR``, as
``make -f model/Makefile lock-plot`` runs it) gives these figures at 5.8 GHz,
on the band and code of its own run from reset (model):

======================================  ===============  ===============  ===============
Figure (dBc)                            tt (2, 32)       ss_hot (3, 28)   ff_cold (2, 40)
======================================  ===============  ===============  ===============
``spur_model_dbc``                      −77.67           −85.56           −86.79
``spur_alone_leakage_dbc``              −153.50          −98.30           −145.00
``spur_alone_mismatch_dbc``             −61.58           −56.09           −62.99
``spur_alone_switching_dbc``            −76.55           −67.60           −91.82
``spur_alone_edges_dbc``                −78.72           −58.54           −79.83
``spur_alone_outside_dbc``              −200             −200             −200
``spur_alone_ratio_and_switching_dbc``  −86.64           −69.66           −70.03
======================================  ===============  ===============  ===============

The parameter sets carry no outside charge, so these figures stay far below
the −55.1, −50.6 and −54.9 dBc that the pump bench reads on transistors (pump
bench at 14ea7bd, pfd and cp extracted). The spur mode (Program, below) takes
the outside charges from a measured pump, so that the analysis and the pump
bench can be compared on the same pump.

The jitter is an estimate from ``.noise`` and the impulse sensitivity. The
oscillator's tank noise and its varactor bias noise are shaped by
:math:`1/(1+L)`, the reference and divider floors by :math:`N L/(1+L)`, the
pump noise current (with its flicker corner) and the thermal noise of R2 and
R3 by their transfers to the tuning line times :math:`2\pi K_v / s` and
:math:`1/(1+L)`. The total is integrated from 10 kHz to 100 MHz at 5.8 GHz,
each segment as a power law, and each source is also integrated alone for its
share of the variance (``jitter_share_<source>``). A parameter file written
before the varactor and divider keys existed is refused by the program.

Program
-------

``make -f model/Makefile model`` builds ``build/model/hushspur_model``. Given a
parameter file, it runs the loop from reset at 5.6 and 5.8 GHz (the 5.6 GHz
run writes ``CHANNEL`` right after reset) for 50 µs each and prints one
``name = number`` a line::

   hushspur_model PARAMS [--out DIR] [--run-us US] [--g0 N] [--gain-band B --gain-code C]

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
   * - ``lock_time_us``
     - reset release to ``locked``, the slower channel (the run length when a
       channel never locks)
   * - ``hold_5g6_ps``
     - peak-to-peak reference-to-feedback offset over the last 100 reference
       cycles of the 5.6 GHz run
   * - ``bandwidth_min_mhz``, ``bandwidth_max_mhz``, ``phase_margin_deg``
     - unity-gain frequency and phase margin of the linear loop at each
       channel's band and code, worst over both channels
   * - ``div_headroom_pct``
     - ``div_fmax`` above the highest frequency of any band table
   * - ``spur_model_dbc``, ``spur_model_ripple_uv``, ``spur_model_lead_ps``
     - reference spur at 5.8 GHz from the Fourier-series analysis, its peak
       ripple, and the locked lead, feedback minus reference (Spur and noise)
   * - ``spur_alone_<cause>_dbc``
     - the spur of each cause alone on the ideal pump, for the causes
       ``leakage``, ``mismatch``, ``switching``, ``edges``, ``outside`` and
       ``ratio_and_switching``
   * - ``spur_time_domain_dbc``
     - the same spur from the locked 5.8 GHz run's own tuning-line ripple
   * - ``jitter_ps``, ``jitter_share_*``
     - rms jitter, an estimate, when the noise keys are present, and each
       source's share of its variance
   * - ``pump_gain_model``, ``pump_gain_model_lock_ps``
     - the time-domain pump's gain and balance offset at 5.8 GHz, on
       ``--gain-band`` and ``--gain-code`` or else the 5.8 GHz run's band
       and code (``pump_gain_model_band``, ``pump_gain_model_code``)
   * - ``pump_gain_linear``
     - the gain that the linear loop uses, ``pump_gain``
   * - ``g0_model``, ``g0_register``
     - trim constant for 4 MHz, and the value the controller used
   * - ``*_5g6``, ``*_5g8``
     - the same figures for one channel, with ``locked_*`` (locked at the end),
       ``band_*`` and ``code_*``
   * - ``freqmon_error_ppm``
     - largest error of the frequency monitor over ±20, ±100 and ±1,000 ppm
       on both channels, against the true count of the same window
   * - ``freqmon_5g6_*_ppm``, ``freqmon_5g8_*_ppm``
     - the ``FMON_PPM`` register at each held offset
   * - ``freqmon_count_error_max``, ``freqmon_true_against_held_max_ppm``
     - the raw count against the true count (counts), and the true count
       against the held offset (ppm), worst over the offsets
   * - ``phasemon_early_edge_offset_ps``, ``phasemon_late_edge_offset_ps``
     - the model's width differences (input offsets) at which ``EARLY`` stops
       and ``LATE`` starts, read through the registers
   * - ``phasemon_lock_*_early``, ``phasemon_lock_*_late``,
       ``phasemon_lock_*_difference_ps``
     - the phase monitor's counts over one 1024-sample window after each
       run from reset, and the model's mean width difference in it

With ``--out`` it writes ``lock_5g6.csv`` and ``lock_5g8.csv`` (time from
reset release, band, icp_code, vtune, locked, every 10 ns) and
``phase_noise.csv`` (offset and one column a source in dBc/Hz, and the total).
``make -f model/Makefile lock-plot`` draws ``doc/lock_from_reset.png`` from
them.

The phase-step mode starts the loop from a preset tuning line with the
controller's pins fixed and writes the offset of every reference cycle::

   hushspur_model PARAMS --step --band B --code C --vtune V --late S
                  [--modulus 28|29] [--first-feedback S] [--pump-on S] [--cycles K] --out FILE

The first feedback edge reaches the PFD at ``--first-feedback`` (default
``div_delay`` + 2 ns) and the first reference edge ``--late`` after it. The pump
is tristated until ``--pump-on``. The file has the columns cycle,
reference_s, offset_s and vtune_v, with the offset as feedback minus reference.

The spur mode works out the spur analysis for a pump measured elsewhere, as
the pump bench measures it on transistors, and prints the same spur figures as
the run from reset (``spur_model_dbc``, ``spur_model_ripple_uv``,
``spur_model_lead_ps`` and the six ``spur_alone_<cause>_dbc``)::

   hushspur_model --spur FILE

The file has one ``key = value`` a line in SI units. A ``#`` starts a comment,
and blank lines are skipped. Every key below is needed except the outside
keys, which an edge E (``up_on``, ``dn_on``, ``up_off`` or ``dn_off``) has all
three of or none. A missing, unknown or repeated key, a value that is not a
finite number, or an edge with only some of its keys stops the program with
the file's name, and the line where there is one. Where ``up_off`` or
``dn_off`` is given, that source's pulse ends at its window (Spur and noise).

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``f_ref``, ``kv``
     - reference (Hz) and K_VCO at the lock point (Hz/V), both positive
   * - ``iup``, ``idn``
     - UP and DN current at the lock point and code (A), both positive
   * - ``t_pfd``, ``up_delay``, ``dn_delay``
     - reset width (positive) and each source's delay, as the parameters of
       those names (s)
   * - ``up_stretch``, ``dn_stretch``
     - how far each window ends after the reset plus its delay, the stretch
       of Events and the exact solution (s)
   * - ``tau_up_on``, ``tau_up_off``, ``tau_dn_on``, ``tau_dn_off``
     - first-order time constants of the edges (s), 0 for a sharp edge and
       never negative
   * - ``leak``
     - current into the filter with both sources off, positive when it
       charges the filter (A)
   * - ``z_re``, ``z_im``
     - the filter's transimpedance from the pump output to the tuning line
       at f_ref (Ω)
   * - ``outside_E_charge``
     - net charge that the pump gives outside both source windows and that
       belongs to edge E, positive into the filter (C)
   * - ``outside_E_re``, ``outside_E_im``
     - its phasor :math:`(2/T)\int i(t)\,e^{-j\omega (t - t_E)}\,dt` over
       the cycle, with t_E the edge's own time, so a peak amplitude (A)

The program exits with 1 when the parameter file, the spur file or a run fails
and with 2 on a bad command line. ``make -f model/Makefile model-test`` runs the unit tests
(``tests/test_model.py``).

Parameter file
--------------

One line a quantity: a name, then one or more numbers in SI units. Lines
starting with ``#`` are comments. A name the model needs and does not find
is an error, and so is a line it cannot read.

.. list-table::
   :header-rows: 1

   * - Name
     - Values
     - Meaning
   * - ``corner``
     - word
     - corner of the fits (tt, ss_hot, ff_cold, or the crossings ss_cold and
       ff_hot)
   * - ``vdd``, ``temp``, ``f_ref``
     - 1 each
     - supply (V), temperature (°C), reference (Hz)
   * - ``vco_vtune``
     - k
     - tuning voltages of the oscillator tables, ascending (V)
   * - ``vco_band0`` … ``vco_band7``
     - k each
     - oscillator frequency at each tuning voltage, loaded by prescaler and
       LO buffer (Hz)
   * - ``cport_vtune``, ``cport``
     - m each
     - small-signal tuning-port capacitance while oscillating, on the band that
       holds 5.8 GHz (V, F)
   * - ``iup_code``, ``idn_code``
     - 64 each
     - UP and DN current at vdd/2 for every pump code (A)
   * - ``pump_vout``, ``iup_shape``, ``idn_shape``
     - 3 each
     - output voltages 0.3 V, vdd/2, vdd − 0.3 V, and each current there as a
       share of its vdd/2 value, at code 24
   * - ``t_pfd``, ``t_inv``
     - 1 each
     - PFD reset width and the UP-path inverter delay (s)
   * - ``pump_gain``
     - 1
     - incremental gain at lock: slope of net charge a cycle against the
       reference-to-feedback offset over ±20 ps, at the controller's code
       and lock voltage into the filter, from the tenth cycle after enable,
       as a share of Iup there; the linear loop and the gain-setting term
       both use it
   * - ``up_delay``, ``dn_delay``
     - 1 each
     - PFD input edge to the start of each source's current (s)
   * - ``tau_up_on``, ``tau_up_off``, ``tau_dn_on``, ``tau_dn_off``
     - 1 each
     - first-order time constants of each source's rise and fall (s)
   * - ``q_up_pulse``, ``q_dn_pulse``
     - 1 each
     - charge that each source delivers in one reset pulse, reference and
       feedback in phase, at code 24 with the output at vdd/2, from the tenth
       cycle after enable; ``q_dn_pulse`` is the DN charge that balances the
       windows at the gain deck's balance offset (C)
   * - ``charge_code``, ``charge_offset``, ``charge_net``
     - 1, k, k
     - optional, together: net pump charge of one reference cycle against the
       feedback-minus-reference offset at that code, as a share of the UP
       current at the code (s)
   * - ``balance_vtune``, ``balance_shift``
     - n each
     - optional, together: tuning voltages, ascending, and the offset of the
       pump's zero net charge at each less the one at the lock voltage, at the
       gain deck's code (V, s); without them the balance does not move
   * - ``charge_enable``
     - j
     - optional: extra net charge of the first j pulses after enable against
       the settled pump at the same offset, as a share of the UP current (s);
       the loop bench writes nine
   * - ``leak``
     - 1
     - current into the filter with both sources off, at vdd/2 (A)
   * - ``itest``
     - 1
     - UP current at test code 3 at the voltage it drives the tuning line to
       during the loop-gain trim (A)
   * - ``c1``, ``r2``, ``c2``, ``r3``, ``c3``
     - 1 each
     - filter elements at the corner (F, Ω)
   * - ``vpreset``
     - 3
     - preset levels vdd/2, vdd/3 and 2·vdd/3 as the filter gives them (V)
   * - ``div_delay``
     - 1
     - oscillator edge to feedback edge at the PFD input (s)
   * - ``div_fmax``
     - 1
     - highest input frequency that the divider counts correctly (Hz)
   * - ``ref_delay``
     - 1
     - reference pad to the PFD input (s)
   * - ``phmon_mon``, ``phmon_lock``
     - 2 each
     - reference-to-feedback offsets at the PFD inputs at which the early and
       late flags of the monitor and lock windows change, which the model
       compares with its own width difference (s)
   * - ``noise_offset_hz``, ``noise_vco_dbc``
     - j each
     - free-running oscillator phase noise of the tank's sources at each
       offset (dBc/Hz)
   * - ``noise_varactor_dbc``
     - j
     - free-running oscillator phase noise from the varactor gates' bias at
       each offset (dBc/Hz)
   * - ``noise_cp``, ``noise_cp_corner``
     - 1 each
     - pump output noise current density at the locked duty (A²/Hz) and its
       flicker corner (Hz)
   * - ``noise_ref_dbc``, ``noise_div_dbc``
     - 1 each
     - reference buffer and divider phase-noise floors at the PFD inputs
       (dBc/Hz)
