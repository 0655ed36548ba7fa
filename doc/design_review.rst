Design review
=============

The plan was reviewed twice before the blocks were built. The first round
worked concrete cases through the loop, the logic's sequences and the budgets
(DR1 to DR9). A second round read the plan and the specification again and
found four more cases (DR10 to DR13). Every case of those two rounds was shown
by arithmetic on the plan, and the plan was changed as its fix says. Two later
reviews read the first closed loop (DR14 to DR20) and the drawn pair with the
fitted model (DR21 to DR28), and a fourth read the technique's proof, the
oscillator's floor and the amplitude calibration (DR29 to DR40). No
requirement was eased.

Every figure of the first three sections comes from a simulation of the
schematic (transistor netlists with junction areas and estimated wire loads)
or from the loop model fitted to it, in the bench or run that the text names,
made before the PFD and the pump were drawn. The README gives the figures with
those two extracted. "Logic bench" means ``benches/logic.py`` (the Verilated
controller around the model with the committed parameter sets of all three
corners), run by hand as ``python3 benches/logic.py --run RUN``. Its figures
were recorded at commit 29fbf09, those on the refitted sets (DR4, DR11) at
commit 4dae1f0 and those of the frequency monitor (DR7) at commit ed9a2e7. A
hand run below is named by the commit at which its figures were recorded here.

The last column says what covers each case today. "Pending" means the test or
run does not exist yet, and the part that would hold it is listed in
``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A beta multiplier's Icp·R2 rises 1.3 to 1.9 times from 27 to 125 °C. A
       trim that corrects K_VCO alone leaves the crossover at 5.1 to 6.8 MHz
       at ss_hot and 2.5 to 3.2 MHz at ff_cold.
     - high
     - The trim measures K_VCO·Icp·R2 as one product: a count with the tuning
       line preset, then a count with the UP source at a test code driving R2
       while the C2 node stays preset. Weak-inversion beta multiplier, 6-bit
       DAC.
     - Pump bench prints ``icp_r2_v`` at every corner (exists). Bias bench
       prints the spread of Icp·R over temperature (exists). Bandwidth and
       phase-margin rows after trim in the model bench at every corner. The
       logic case at 1.33 times Icp·R2 passes (code 14, 4.05 MHz).
   * - DR2
     - Counting fb gives only about 10 counts between the two K_VCO counts at
       150 MHz/V, so the trimmed bandwidth spans 2.97 to 5.04 MHz.
     - high
     - A gated 14-bit counter (fcount) of the prescaler output, one count per
       prescaler cycle, and DAC steps of 12.5 µA around code 24.
     - fcount deck counts a gate exactly (exists). Logic case sweeping the
       gate's phase against fb at 153, 155, 547 and 561 MHz/V passes (count
       error −1.59 to +0.96, bandwidth 3.85 to 4.00 MHz).
   * - DR3
     - A plain 3-step binary band search ends on one fixed side of the
       bracket, up to a whole band spacing from the target, so the loop rails.
     - high
     - Keep each step's signed error, count the far end of the final bracket,
       take the nearer band. Bands overlap by half a spacing at typical.
     - VCO bench ``overlap_min`` at every corner (exists). Logic case sweeping
       the target from 0.1 to 0.9 of a band gap on the ss_hot and ff_cold
       tables passes in all 18 cases, each on the nearer band. The planted
       fault that keeps the last band counted misses 8 of them.
   * - DR4
     - With each pump current allowed 5 % over the tuning window, Idn/Iup moves
       about 10 % near vdd − 0.3 V and the locked offset leaves a ±20 ps lock
       window, so lock is never declared.
     - high
     - Cascoded pump holding Idn/Iup within ±2 % over the window. Lock uses
       its own window, wider than the monitor's ±20 ps. The pump's locked
       offset follows t_PFD and the pump's switching rather than t_inv and
       moves 30 to 44 ps for a 10 % ratio change, so the lock window is
       sized on the model's locked offsets at Idn/Iup 0.9, 1.0 and 1.1 at
       every corner rather than as 2·t_inv ± 40 ps.
     - ``pump_ratio`` at three output voltages and three codes, every corner
       (exists; 5.29 % at ss_hot on the first cut, met since DR14). phmon
       deck finds both windows' edges (exists). Model run locking near
       vdd − 0.3 V: the model bench's lock rows. Logic cases with the ratio
       10 % high and 10 % low at every corner: all six lock on the refitted
       sets, with the locked offset 15 to 30 ps inside the window (for
       example 26.4 ps in 7.5 to 140.2 ps at tt, 10 % low). With the first
       window (24 to 101 ps at tt) the 10 % high case missed.
   * - DR5
     - The varactors put 0.3 to 0.4 pF on the tuning node, against a C1 of
       0.35 pF, so the third pole sat near 30 MHz and the margin fell below
       55° while a model blind to it reported 58°.
     - high
     - Pump current and capacitors scaled by three (Icp 300 µA, C1 about 1 pF,
       Ctot about 23 pF, R2 about 8.5 kΩ). R3 is set with C3 + C_port for a
       third pole at 80 MHz or more.
     - VCO bench prints C_port at 0.3 V, vdd/2 and vdd − 0.3 V (exists). It
       reads 0.34 to 0.69 pF at tt within about 2 ns, and the loop bench's
       slow ramp reads 0.8 to 1.2 pF, more than the plan's 0.3 to 0.4 pF, so
       the third pole sits nearer 60 MHz than 80 MHz until R3 and C3 are
       revised. The second review's C_port case below (DR16) revised them;
       phase margin and model agreement at every corner come from the model
       and loop benches.
   * - DR6
     - Lock on an fb count within 100 ppm needs 25 µs of counting, and the
       Gray hand-off's one-count wander reads as 1,950 ppm in a 1.28 µs
       loss-of-lock test.
     - high
     - Lock on 64 cycles inside the lock window with a 1.28 µs count within ±2
       of 512 alongside. Loss of lock on 16 cycles outside the window or a
       5.12 µs count off by more than 4.
     - Logic cases (1 ms locked with no flag, VCO held 1,500 ppm off):
       pending.
   * - DR7
     - The frequency monitor's scale was written as 18 ppm a count. 2^16
       clk100 cycles of both fb edges are 2^18 counts, 3.81 ppm a count.
     - medium
     - 2^18 expected, ppm = (count − 2^18)·10^6/2^18, a 19-bit counter.
     - ``freq_monitor`` row (model bench, ±20, ±100 and ±1,000 ppm on both
       channels) and the logic bench's ``freqmon_*`` cases, which read the
       count of each window equal to the model's true count. The planted
       fault that scales by 2^17 misses three of them.
   * - DR8
     - Redoing every block fit inside the loop bench put one corner at 19 to
       37 CPU minutes.
     - medium
     - The loop bench runs only its own short oscillator search and the
       0.8 µs closed loop from a line preset near lock, and prints its CPU
       time. ``minutes = 40`` guards it.
     - Loop bench prints ``cpu_s`` and ``cpu_s_per_us`` at each corner
       (exists). The figure is recorded in the README.
   * - DR9
     - Starting with the reference 100 ps early, on the same side as the
       pump's locked lead, gave a real step of only 50 to 70 ps, so a model
       twice too slow could pass.
     - medium
     - The run starts with the reference late, and ``step_start`` needs at
       least 100 ps. 100 ps late gave a real step of 130 to 150 ps on the
       schematic pump, and 93.5 ps at tt once the drawn pump locked with the
       edges nearly together, so the run now starts 200 ps late (steps of
       129.6 to 229.0 ps, whole CI run).
     - ``step_start`` (exists). The planted fault that halves the model's Icp
       and must fail ``model_agreement``: the model test
       ``step_halved_icp`` moves the step response by 33.6 % of a 160 ps step
       (hand-written test parameters).

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - Two unrelated losses of lock, hours apart, each end correctly on the
       same band. The second counts as "two relocks on the same band", so a
       healthy synthesizer enters the fail state and tristates the pump.
     - high
     - Count only relocks that follow each other within a stated time. Clear
       the count once lock has held for 1 ms and on a channel change.
     - Logic case with three disturbances 250 µs apart passes (three
       relocks, no fail), two 20 µs apart on one band end in fail code 5, and
       a channel write clears the history.
   * - DR11
     - Trim at 27 °C sets 4 MHz, then the chip warms to 125 °C while locked.
       A PTAT bias raises Icp·R2 and the bandwidth leaves 3 to 5 MHz, but every
       row passes because each corner is trimmed at its own temperature.
     - high
     - A CTAT current is added to the beta multiplier's output so that Icp·R2
       stays within about ±10 % over temperature.
     - Bias bench prints the spread of Icp·R over −40, 27 and 125 °C (exists).
       Model case trimming at one temperature extreme and running at the
       other: four logic cases on the ff_cold and ss_hot parameter sets.
       Three hold 3.67 to 4.67 MHz on the refitted sets; trimmed at ss_hot
       and run at ff_cold on 5.8 GHz the kept band holds the channel only at
       0.33 V, where the bandwidth is 2.09 MHz, so that case is a listed miss
       after three recorded attempts (keep, retrim on the kept band, whole
       calibration, which passes but has nothing in the controller to start
       it). That swap also changes process. Tt sets fitted at 125 °C and
       −40 °C (hand runs, not committed) hold 4.03 to 4.34 MHz in all four
       cases (recorded at commit 4dae1f0). A tuning-line comparator pair
       that restarts calibration would cover the process swap and needs two
       controller inputs.
   * - DR12
     - At ss_hot the trim's test current at code 4 would drive the tuning line
       to 0.92 to 1.18 V, beyond the window and near the supply. The UP source
       loses current, Δcount reads low and the code comes out too high.
     - medium
     - Test code 3, and the bias's rise from 27 to 125 °C held to 1.4 times.
       The test current is measured at the voltage it produces, at every
       corner, and that value goes to the model.
     - Bias bench prints the 27 to 125 °C rise. The test-current measurement
       at its own voltage: the pump bench prints ``itest_ua`` and the
       voltage at every corner, and the model takes ``itest``.
   * - DR13
     - fcount's upper TSPC stages must hold a cleared state for up to 2.9 µs.
       A 2 fF node losing 1 nA drops 0.5 V in 1 µs, so hot fast silicon can
       flip an upper bit and spoil the trim count by 1024 or more.
     - high
     - TSPC only for the first fast stages, static flip-flops for the rest.
     - Only bit 0 is TSPC, with a keeper; bits 1 to 13 are static
       flip-flops. The full 3.84 µs count (``benches/fcount_long.spice``)
       read 5568 for 5568 at ff, 125 °C, 1.26 V and at ss_hot, after the
       synchroniser repair of DR17 (hand runs of the deck, recorded at
       commit cf71d17, 70 and 56 CPU minutes).

Review of the first loop
------------------------

The first closed loop was reviewed by reading the netlists of cp, pfd, vco,
lf, bias and pll_core, the pump bench's logs at typical and ss_hot, and the
settling run at typical of a whole CI run. Seven cases came out of it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR14
     - The reset pulse (t_PFD 124 to 223 ps) was shorter than the pump's
       switching (390 to 610 ps from input edge to half current), so the
       ratio (2·t_inv/t_PFD) + 1, derived for settled pulses, did not hold,
       and the loop saw an incremental gain of 0.88 of Iup at typical.
     - high
     - The pump stays source-switched. Each cascode gate is kicked off through
       a MIM capacitor from its switch gate, held at its bias by a switch while
       the source is on, and kept off by a gated keeper, so the drain nodes no
       longer recharge from the source's own current. The PFD's reset NAND is
       driven through edge buffers, whose reset no longer depends on the
       lead. Each source now reaches 90 % of its current 19 to 66 ps after
       its switch gate's edge, against 390 to 610 ps to half current before;
       t_PFD is 200 ps at typical, 275 ps at ss_hot and 151 ps at ff_cold.
       The ratio was sized again from t_inv 41.9 ps and t_PFD 200.2 ps at
       typical (N1/N3 = 1.428). With the first resized filter, which had no C1
       plate, the incremental gain read 0.75 to 0.77 of Iup at every corner;
       with the C1 plate back it read 0.90 (tt), 0.87 (ss_hot) and 0.93
       (ff_cold). At ss_hot neither source sat at its DC current during a
       pulse: p1d charged towards p1s while the UP source was off, and the
       unbypassed ibias line rose 20 to 26 mV in every DN pulse, so the DN
       charge grew with the time the UP source ran alone. A 1 pF MIM bypass
       on ibias and a 36 fF kick to p1d from an inverter of its own on up_on
       bring the gain to 0.927 (ss_hot), 0.996 (tt) and 1.073 (ff_cold) in
       hand runs of the pump bench at those corners (recorded at commit
       4dae1f0), with N1/N3 unchanged.
     - The pump bench prints ``pump_gain`` (slope of net charge a cycle over
       ±20 ps around lock, as a share of Iup) and the time from each switch
       gate's edge to 90 % of its current, at every corner. The model takes
       the fitted gain, pulse charges and time constants.
   * - DR15
     - ``pump_ratio`` read 5.29 % at ss_hot against 5 %.
     - high
     - Met after DR14: 3.87 % (tt), 4.33 % (ss_hot), 4.40 % (ff_cold) in hand
       runs of the pump bench at those corners (schematic, recorded at
       commit 29fbf09).
     - ``pump_ratio`` at every corner.
   * - DR16
     - The tuning port's capacitance was known only from a 2 ns reading
       (0.34 to 0.69 pF) and a slow ramp (0.8 to 1.2 pF), and the settling
       run at typical overshot by 36 % of its step.
     - high
     - C_port is measured small-signal on the running oscillator, loaded by
       its prescaler and LO buffer, at 20 and 60 MHz on the tuning line
       (``benches/cport.py``, paired runs with opposite tones): 0.35 to
       0.73 pF over the window and the corners, flat within 5 % from 20 to
       60 MHz. The filter was resized with it (C1 0.5 pF, R2 7 kΩ, C2
       26.4 pF, R3 2 kΩ, and no C3 plate, since the varactors and the
       tuning line's wire set the third pole at 90 to 160 MHz). The exact
       linear loop (``sizing/loop_filter.py``, ``sizing/loop_filter.csv``)
       gives 62.4° and 4.06 MHz at typical and 60.8 to 63.1° at every
       corner; the old filter scored 45.9° at typical, which explains the
       overshoot. The model carries both pump currents and C_port.
     - ``phase_margin`` and the bandwidth rows (model bench), and
       ``model_agreement`` (loop bench), at every corner. The model bench
       measures C_port at the 5.8 GHz lock point; ``make cport`` gives the
       whole set (at typical: 0.691 and 0.667 pF at 0.3 V, 0.510 and
       0.504 pF at vdd/2, 0.354 and 0.353 pF at vdd − 0.3 V, at 20 and
       60 MHz; hand run of ``benches/cport.py`` at tt, recorded at commit
       4dae1f0, 727 CPU s).
   * - DR17
     - fcount read 101 for 100 at ss_hot, and the long count had never run
       hot.
     - high
     - The last synchroniser stage was a falling-edge flop that left the
       second stage half a clock period, which ss_hot's slow fall missed at
       gate close. A latch open while the clock is low now gives a whole
       period.
     - ``benches/fcount_short.py`` reads 100 at every corner (101 before the
       fix) and runs inside the model bench. The long count read 5568 for
       5568 at ff, 125 °C, 1.26 V and at ss_hot (hand runs, recorded at
       commit cf71d17).
   * - DR18
     - The pump bench's oscillator had no next stage, so it ran 2 % fast and
       its 5.8 GHz lock point sat at the 0.35 V floor with K_VCO 351 MHz/V
       against 437 MHz/V in the loop.
     - medium
     - The pump bench's oscillator now drives the prescaler, the LO buffer
       and the mixer load, as in the loop.
     - ``spur`` at every corner.
   * - DR19
     - The README called a 56 ps edge offset "close to 2·t_inv" (79 ps).
     - low
     - The README now gives the three figures apart: 2·t_inv (83.7 ps at
       typical), the UP−DN width difference at the pump (69.7 ps) and the
       edge offset at the pads (43.5 ps), which also carries the reference
       path's skew.
     - README.
   * - DR20
     - ``make lock`` on a clean clone ran the loop, printed the rows, then
       stopped with an error before the plot, because ``signoff sim`` exited 1
       while ``model_agreement`` had no value.
     - medium
     - The target draws the plot whenever the loop bench wrote its offsets,
       and then exits with signoff's own status.
     - Both README commands on a clean clone.

Review of the drawn pair and the model
--------------------------------------

The third review was held once pfd and cp were drawn and the model was
fitted to them. It read the netlists of pfd and cp, the logs of the pump,
loop and model benches at the three corners from a whole CI run at commit
f88aba1 on a clean clone, and reruns of that run's settling decks with the
pump's inner nodes and bias lines saved. Unlike the rows above, its figures
come from simulations with pfd and cp extracted. Eight cases came out of it.
DR24, DR25 and DR27 were repaired in the oscillator, the noise bench and
the logic bench, with what is still open in the pending list. DR21 to DR23
were repaired with drain holders, rail clamps and a pmos kick on p1d, the stacked drawing and G0 set
again on the measured gain (design notes, Periodic pump, with each figure's
run); the project's rows balance_drift, pump_centred and pump_gain_model
judge them in CI, and what is still open stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR21
     - The pump does not repeat itself after enable. While the UP source is
       off, only a weak keeper holds the kicked cascode gate g1p, which sits
       above vdd and relaxes through the whole run (1.310 V at cycle 10 and
       1.216 V at cycle 159 at tt, vdd 1.2 V), and p1d starts near ground,
       so the first UP pulses charge p1d instead of the output. The charge
       deck, read in cycles 7 to 22, balances at 96 ps while the settling run
       locks at −1.9 ps, and the model, which takes the first, misses the
       transistors by 51 % at tt. The same rerun with p1d, g1p, n1d and g1n
       preset to their late levels locks at −2.8 ps.
     - high
     - Every inner node of the pump gets a defined level in every phase of
       the cycle and while the pump is disabled. No kicked gate is left
       floating past a rail, and p1d and n1d are held near their working
       levels while their source is off, so the pump repeats itself within
       10 reference cycles of enable.
     - Pump bench prints ``balance_drift_ps`` (the balance's move from cycle
       10 to cycle 40 at a held offset) and the off-state levels of g1p,
       g1n, p1d and n1d at cycles 10 and 40, at every corner.
       ``model_agreement`` at every corner.
   * - DR22
     - The benches see two pump gains and the controller a third code. The
       model bench's gain deck (code 24, output held at vdd/2, read from the
       second cycle) gives 1.010, 1.029 and 1.019 of Iup at tt, ss_hot and
       ff_cold, while the pump bench's lock search on the trimmed code and
       the real filter gives 0.797, 0.673 and 1.063. The model's linear loop
       uses the first, so its bandwidth and phase margin rest on a gain up
       to 53 % too high at ss_hot, and every bench reads the pump inside its
       enable transient.
     - high
     - One code a corner, the controller's own, in every bench. The gain is
       measured on the settled pump (from cycle 10) at its lock point into
       the real filter, and the model's linear loop and time-domain pump
       carry that gain. The bandwidth rows are kept met by mending the
       pump.
     - ``pump_gain`` (pump bench), ``pump_gain_fit`` (model bench) and
       ``pump_gain_model`` (the model's own) within 5 % of each other at
       every corner. The bandwidth rows.
   * - DR23
     - The pump locks far from its designed offset. The UP − DN width
       difference in lock is 26.8, 68.0 and 11.9 ps against 2·t_inv of 80.4,
       114.7 and 57.5 ps at tt, ss_hot and ff_cold, and the preset rerun
       above still locks with 18.9 ps at tt. p1d rises to about 1.196 V while
       the UP source is off and falls to about 0.896 V in each pulse, so its
       130 fF of drawn wiring hands about 0.3 V worth of extra charge to the
       output at every turn-on. The phase monitor, centred on 2·t_inv, reads
       outside in every lock.
     - high
     - p1d and n1d are kept short in the layout, the kicks are sized again or
       removed, and any node holder is keyed to its own source's switch
       rather than to en, since the trim's UP-only state drives I_test
       through p1d. The locked width difference comes back to 2·t_inv, and
       the phase monitor stays centred on 2·t_inv.
     - Pump bench prints ``width_difference_ps`` and ``two_t_inv_ps`` with
       ``width_centre_margin_ps`` at every corner. The phase monitor reads
       inside in lock in the model bench.
   * - DR24
     - The oscillator barely starts at ss_hot. Band 4 at 0.28 V takes about
       13 ns to full swing and band 7 at 0.2 V decays, and while the loop
       acquires the tuning line can reach either rail, where a stopped
       oscillator gives the divider no edges. Nothing in CI measures
       start-up.
     - high
     - Both cross-coupled pairs are 2.5 times as wide (NMOS 100 µm, PMOS
       200 µm), since at ss and −40 °C the pair's own Vgs_n + Vsg_p, not the
       tail, sets the core current. The tail went from 30 to 20 units to keep
       the band overlap at ss_hot, and the fixed capacitor to 7.4 µm to keep
       5.8 GHz near vdd/2. A hand sweep of every band at 0 V, vdd/2 and vdd,
       at the three corners and the four crossings, found band 7 and band 6
       at 0 V the slowest everywhere (design notes, Oscillator start-up).
       After it, the worst case starts in 1.96, 3.35 and 1.56 ns at tt,
       ss_hot and ff_cold. The ss_cold crossing starts in 6.15 ns, over the
       5 ns row, and stands in ``signoff/pending``
       (``crossing_vco_ss_cold``). The wider pair cost phase noise and moved
       the lock points (``vco_phase_noise``, ``pump_centred``).
     - The VCO bench kicks the tank with 10 mV of charge on band 7 and band 6
       at 0 V and prints ``startup_ns`` at every corner, against the
       project row ``vco_startup`` (at most 5 ns).
   * - DR25
     - The jitter estimate (0.216 ps at tt) leaves out the varactor gates'
       bias noise, which a separate estimate puts at −109.7 dBc/Hz at 1 MHz,
       within about 1 dB of the oscillator's other sources, so the
       oscillator sits nearer −106 dBc/Hz. Jitter is estimated at tt only.
     - medium
     - The noise bench measures each varactor gate's tuning gain and adds
       the gates' ``.noise`` as frequency noise, and estimates the divider's
       feedback edge as it does the reference buffer. The model sums seven
       sources, each through its own loop transfer, and the model bench fits
       them at every corner (``doc/noise.rst``). The prescaler's CML stages
       and the bank switches' bias resistors are still outside the sum and
       stand in ``signoff/pending``.
     - The model bench prints ``jitter_ps`` and ``vco_pn_1mhz_dbc`` at every
       corner, with each source's share of the jitter. ``doc/phase_noise.png``
       shows every source and says that it is an estimate.
   * - DR26
     - The README and the documents named hand runs by run folders on the
       machine that ran them, which no reader can open.
     - low
     - Each hand run is named by its bench or command, its corner and the
       commit at which its figures were recorded. Where the command line is
       not known, the text says so. No figure was changed.
     - The README and every document under ``doc/`` read through, and a
       search of them for run folders that finds none.
   * - DR27
     - The logic bench's two listed misses are process swaps that no chip
       sees (trimmed on the ss_hot set and run on the ff_cold set, 1.72 MHz,
       and trimmed on ff_cold and run on ss_hot, 2.98 MHz). Trimming at one
       temperature and running at the other on one process is only in hand
       runs whose parameter sets are not committed.
     - medium
     - ``make params`` fits five sets: the three corners and the crossings
       ss_cold and ff_hot, so each process has a set at −40 °C and at
       125 °C. The logic bench trims on one end of a process and runs on the
       other, on both channels, and checks bandwidth and phase margin. The
       four process swaps stay in as cases.
     - The logic bench's eight cases ``trim_ss_cold_run_hot_5g8`` to
       ``trim_ff_hot_run_cold_5g6``. Misses stand in ``signoff/pending``
       under ``logic_bench`` with their figures.
   * - DR28
     - ``make lock``, the README's first command, failed on a fresh clone
       after 50 s because the loop bench found no extracted pfd. The target
       built the model alone, while pfd and cp are simulated from their
       extraction. DR20's repair of the same command was checked before the
       layout landed.
     - high
     - Every make command of the README builds what it needs on a fresh
       clone. ``make lock`` builds the model and the extraction, ``make
       pump`` the extraction, and ``make flow-drc-extra`` runs the flow first
       when there is no routed GDS.
     - ``tests/test_readme.py`` dry-runs every make command of the README in
       a fresh clone and fails when the extraction or the model is not built
       before a run that needs it, or when a target is missing. On the
       Makefile before the fix it failed on ``make lock``, ``make pump`` and
       ``make flow-drc-extra``. ``make lock`` on a clean clone under an empty
       HOME, at commit 71b8bd2 and again at 58d25f7 on the widened
       oscillator, built the model and the extraction, met every loop row at
       tt and drew the plot (about 25 and 31 minutes).

Fourth review: the technique's proof
------------------------------------

The fourth review read the pump, loop, model and noise benches' logs at the
three corners from a whole CI run of main at commit 41ee3cb on a clean clone,
with pfd and cp extracted, the netlists of vco and cp, the README and the
datasheet. The cases below are the ones about the pump, its spur analysis,
the codes and the published figures. The oscillator's cases of the same
review (DR32, DR33, DR36 to DR39) are repaired with the oscillator's
amplitude calibration and stand in the pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR29
     - The model's Fourier-series analysis predicted −77.7, −85.6 and
       −86.8 dBc where the pump bench read −55.1, −50.6 and −54.9 dBc at tt,
       ss_hot and ff_cold, and its cause shares were large numbers of
       opposite sign that cancelled.
     - high
     - The pump bench records the current into the filter over the settled
       locked cycles, passes its f_ref component through the filter's
       transimpedance from a short .ac deck, and runs the lock point with the
       pump tristated: the pump current reproduces the ripple to 0.3 %, and
       other paths leave under 1 µV. The analysis takes the charge outside
       the source windows per edge as a cause of its own, truncates its
       pulses at the window ends, prints each cause alone on an ideal pump,
       and is fed from the pump bench's own measurements through
       ``hushspur_model --spur`` (design notes, Spur sources).
     - Project row ``spur_model_error`` (≤ 3 dB) at every corner in the
       pump bench. The model's tests include a rectangular pulse train
       through an RC, whose harmonic is known in closed form, on both the
       time-domain measurement and the analysis, and closed-form cases of
       leakage, mismatch and a charge doublet in the spur mode.
   * - DR30
     - No bench compared the ratioed pump with a conventional one, so the
       technique's benefit was not shown.
     - high
     - The pump bench writes a copy of cp with N1, N1c and N1sw scaled to
       Idn = Iup in its run folder, never as a mode of the product, locks
       and holds it at the same code, lock point and K_VCO, and prints its
       spur and the benefit, with the model's pair from the same analysis.
       The copy reads only 0.2 to 0.6 dB worse than the ratioed pump,
       because a charge pair made by the UP cascode's gate kick through P1c
       dominates both pumps, and each locked pulse carries about a tenth of
       its DC charge (design notes, Spur sources and Lock pulses carry a
       tenth of their charge, with the three pump designs tried).
     - Project row ``spur_ratio_benefit`` (≥ 6 dB), open in the pending
       list; stretch row ``spur_low`` (≤ −70 dBc) printed at every corner.
   * - DR31
     - The loop, pump and model benches trimmed three codes (38, 30, 53;
       38, 31, 53; 32, 27, 40).
     - medium
     - One module, ``hushspur/calibration.py``, runs the sequencer's band
       search and the trim from one filter deck and short kick-started
       tuning ramps, and every bench calls it. The pump and loop benches'
       oscillator decks had started from a 0.2 V initial condition across
       the tank and read the frequency while the tank still rang (design
       notes, Three benches, three codes).
     - Each bench prints its code (``trim_code``, ``trim_code_fit``,
       ``icp_code``); ``tests/test_calibration.py``; the gain agreement at
       one code stands in the pending list with its measured cause.
   * - DR34
     - README's results table gathered rows from five commits, and its prose
       contradicted its table.
     - medium
     - ``doc/results.py`` (``make results``) writes README's and the
       datasheet's results tables from one whole CI run and the commit it
       ran on, and refuses a run with a missing figure, a garbled file or
       files of another commit. Prose quotes no figure of another run.
     - ``tests/test_results.py`` on a hand-written run folder with its known
       tables, a missing figure and a garbled file.
   * - DR35
     - ``phase_monitor`` read 11.10 ps at ss_hot because the gain deck steps
       the offset by 7 ps; ``pump_centred`` missed at ff_cold by 13.2 ps.
     - medium
     - The model bench closes in on each flag edge with fine passes at a
       5 ps time step until both bracketing cycles lie within 1 ps, as
       offsets and as widths (design notes, Phase monitor read to its sweep
       step). The centring at ff_cold rests on the sources' turn-on losses;
       three pump designs were tried and dropped.
     - ``phase_monitor`` at every corner; ``tests/test_fits.py`` on flags
       with known edges; ``pump_centred`` open in the pending list.
   * - DR40
     - The analysis lacked the charge that the pump gives at each turn-on
       outside its windows.
     - high
     - The pump bench reads the charge outside both windows per edge from
       the locked cycle's current, and the analysis takes it as the cause
       ``outside``. The measurement puts it on P1c's gate kick (16 to 25 fC
       taken from the filter at UP turn-on and returned at turn-off), not on
       p1d.
     - ``spur_model_error``; the pump bench's ``outside_*`` figures at every
       corner.
   * - DR41
     - On band 2 at ss_hot the pump locked below lock_lo, placed at one lock
       voltage, so lock was never declared.
     - high
     - The lock window lies outside the balance over the whole tuning line.
     - ``lock_window`` at every corner and crossing.
