Design review
=============

The plan was reviewed twice before the blocks were built. The first round
worked concrete cases through the loop, the logic's sequences and the budgets
(DR1 to DR9). A second round read the plan and the specification again and
found four more cases (DR10 to DR13). Every case below was shown by arithmetic
on the plan, and the plan was changed as its fix says. No requirement was eased.

Every figure in this table comes from a simulation of the schematic
(transistor netlists with junction areas and estimated wire loads), in the
bench that the text names. Nothing is drawn or extracted yet.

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
       phase-margin rows after trim, and the logic case at 1.33 times Icp·R2:
       pending (model, logic).
   * - DR2
     - Counting fb gives only about 10 counts between the two K_VCO counts at
       150 MHz/V, so the trimmed bandwidth spans 2.97 to 5.04 MHz.
     - high
     - A gated 14-bit counter (fcount) of the prescaler output, one count per
       prescaler cycle, and DAC steps of 12.5 µA around code 24.
     - fcount deck counts a gate exactly (exists). Logic case sweeping the
       gate's phase against fb: pending.
   * - DR3
     - A plain 3-step binary band search ends on one fixed side of the
       bracket, up to a whole band spacing from the target, so the loop rails.
     - high
     - Keep each step's signed error, count the far end of the final bracket,
       take the nearer band. Bands overlap by half a spacing at typical.
     - VCO bench ``overlap_min`` at every corner (exists). Logic case sweeping
       the target across a band gap: pending.
   * - DR4
     - With each pump current allowed 5 % over the tuning window, Idn/Iup moves
       about 10 % near vdd − 0.3 V and the locked offset leaves a ±20 ps lock
       window, so lock is never declared.
     - high
     - Cascoded pump holding Idn/Iup within ±2 % over the window. Lock uses
       its own window of 2·t_inv ± 40 ps, the monitor keeps ±20 ps.
     - ``pump_ratio`` at three output voltages and three codes, every corner
       (exists; 5.29 % at ss_hot on the first cut, listed as open). phmon
       deck finds both windows' edges (exists). Model run locking near
       vdd − 0.3 V and the logic case with the ratio 10 % off: pending.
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
       revised. Phase margin and model agreement at ss_hot: pending (model).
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
     - ``freq_monitor`` row and the logic case: pending.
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
     - The run starts with the reference 100 ps late (a real step of 130 to
       150 ps), and ``step_start`` needs at least 100 ps.
     - ``step_start`` (exists). The planted fault that halves the model's Icp
       and must fail ``model_agreement``: pending (model).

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
     - Logic case with three well-separated disturbances: pending (logic).
   * - DR11
     - Trim at 27 °C sets 4 MHz, then the chip warms to 125 °C while locked.
       A PTAT bias raises Icp·R2 and the bandwidth leaves 3 to 5 MHz, but every
       row passes because each corner is trimmed at its own temperature.
     - high
     - A CTAT current is added to the beta multiplier's output so that Icp·R2
       stays within about ±10 % over temperature.
     - Bias bench prints the spread of Icp·R over −40, 27 and 125 °C (exists).
       Model case trimming at one temperature extreme and running at the
       other: pending (model).
   * - DR12
     - At ss_hot the trim's test current at code 4 would drive the tuning line
       to 0.92 to 1.18 V, beyond the window and near the supply. The UP source
       loses current, Δcount reads low and the code comes out too high.
     - medium
     - Test code 3, and the bias's rise from 27 to 125 °C held to 1.4 times.
       The test current is measured at the voltage it produces, at every
       corner, and that value goes to the model.
     - Bias bench prints the 27 to 125 °C rise. The test-current measurement
       at its own voltage: pending (pump bench and model).
   * - DR13
     - fcount's upper TSPC stages must hold a cleared state for up to 2.9 µs.
       A 2 fF node losing 1 nA drops 0.5 V in 1 µs, so hot fast silicon can
       flip an upper bit and spoil the trim count by 1024 or more.
     - high
     - TSPC only for the first fast stages, static flip-flops for the rest.
     - Only bit 0 is TSPC, with a keeper; bits 1 to 13 are static
       flip-flops. The fcount deck counts exactly at tt. The full 3.84 µs
       count at ff, 125 °C, 1.26 V (``benches/fcount_long.spice``) is written
       but has not been run, and a short check at ss_hot read 101 for 100
       cycles, so this case stays open in ``signoff/pending``.
