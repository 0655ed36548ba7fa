hushspur datasheet
==================

hushspur is an integer-N charge-pump PLL that makes the 5.6 GHz and 5.8 GHz
LO of an RF transceiver from a 200 MHz reference, in IHP SG13G2 1.2 V CMOS.
The divider is a CML ÷4/5 prescaler and TSPC pulse-swallow counters, so
N = 4·7 + S is 28 or 29. Its charge pump is ratioed: the DN current is
(2·t_inv/t_PFD) + 1 times the UP current, meant to cancel the tuning-line
ripple that the UP switch's extra inverter delay and the PFD's reset would
otherwise leave. On the drawn pump the ripple is still set by a charge pair
from the UP cascode's gate kick, which a conventional copy shares, so the
ratio buys well under a dB today (``spur_ratio_benefit`` in the results
table, open in ``signoff/pending``); the spur meets the specification's
limit. A small controller in SystemVerilog
brings the loop up by itself after reset. It searches the oscillator's band,
trims the pump current against the measured loop gain so that the bandwidth
holds at 3 to 5 MHz, declares lock and watches for its loss. Software reaches
it through an APB3 slave.

The IP is delivered as the analog core ``pll_core`` (SPICE, one leaf block a
file in ``analog/``) and the controller ``hushspur_ctrl`` (``rtl/``). The PFD
and the pump are drawn (``layout/``) and every other analog block is a
schematic with junction areas and estimated wire loads. "Extracted" below
means a simulation with pfd and cp from Magic's capacitance-only extraction
of their layout, with each device's fingers merged, and every other block a
schematic. The two netlists are not equivalent for the pump. t_inv, the lock
point, the pump's gain and the trimmed bandwidth hold for the merged netlist;
Magic's per-finger netlist gives a longer t_inv, a lower lock point and a
smaller gain.

Block diagram
-------------

::

   ref_in 200 MHz ─► refbuf ─┬─► pfd ─UP/DN─► cp (ratioed) ─► lf (3rd order) ─vtune─► vco ─┬─► lobuf ─► lo_p, lo_n
                             │    ▲                ▲ icp_code       ▲ preset     band[2:0] │
                             │    └─ fb ◄─ counters (TSPC) ◄─ presc (CML ÷4/5) ◄───────────┘
                             │         │ fb_cnt     fcount ◄──────┤ (prescaler output, gated count)
                             │    phmon ◄─ UP/DN                  ▲ mc
                             └─► refdiv2 ─ clk100 ─► hushspur_ctrl (sequencer, band search, trim,
                                                     lock detect, registers) ◄─► APB3

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Function
   * - refbuf
     - Reference input buffer, restores the edges of ``ref_in``
   * - refdiv2
     - TSPC divide-by-2 of the reference, the controller's 100 MHz clock
   * - pfd
     - Tristate PFD of NAND flip-flops with NAND reset (drawn)
   * - cp
     - Source-switched ratioed charge pump with tristate and UP-only test
       inputs (drawn)
   * - lf
     - Third-order passive filter in rppd and cap_cmim (C1 0.5 pF, R2 7 kΩ,
       C2 26.4 pF, R3 2 kΩ), with preset switches on every node
   * - vco
     - Complementary cross-coupled LC oscillator, pi-model coil, 3-bit
       cap_cmim bank and MOS varactors
   * - presc, counters
     - CML ÷4/5 prescaler and TSPC program (÷7) and swallow counters
   * - fcount
     - 14-bit counter of the prescaler output, gated from clk100, for
       calibration
   * - bias
     - Beta multiplier in weak inversion, 6-bit pump-current DAC, and the
       tail currents of vco, presc and lobuf
   * - lobuf
     - CML stage and CMOS inverters driving the mixer's LO port
   * - phmon
     - Phase-error window detector, which flags an UP/DN width difference
       outside a monitor window centred on 2·t_inv, or outside a wider lock
       window

Pins
----

Analog core
~~~~~~~~~~~

The ports of ``pll_core`` (``analog/pll_core.spice``). Every logic input
swings from vss to vdd and is driven straight from a controller flop. "clk100"
means that the controller changes the pin on its clock.

.. list-table::
   :header-rows: 1
   :widths: 22 8 16 54

   * - Pin
     - Dir
     - Domain
     - Meaning
   * - ``ref_in``
     - in
     - reference
     - 200 MHz reference, CMOS levels (see Reference)
   * - ``rst_n``
     - in
     - asynchronous
     - Low holds refdiv2 in reset with ``clk100`` low. After release
       ``clk100`` rises a whole reference cycle later at the earliest.
   * - ``cp_en``
     - in
     - clk100
     - High enables the pump. Low turns both sources off (tristate).
   * - ``up_test``
     - in
     - clk100
     - High turns the UP source on alone, for the loop-gain trim.
   * - ``lf_preset``
     - in
     - clk100
     - High connects the filter nodes to the preset divider, which draws
       about 5.7 mA while it is on.
   * - ``vpreset_sel1``, ``vpreset_sel0``
     - in
     - clk100
     - Preset level: 00 every node to vdd/2, 01 every node to vdd/3, 10
       every node to 2·vdd/3, 11 the C2 node alone to vdd/3 with the tuning
       line released.
   * - ``band2`` … ``band0``
     - in
     - clk100
     - Capacitor bank code. A higher code is a lower frequency.
   * - ``icp_code5`` … ``icp_code0``
     - in
     - clk100
     - Pump DAC code, 12.5 µA of Iup a step, Idn/Iup held at every code.
   * - ``s``
     - in
     - clk100
     - Swallow count. High gives N = 29 (5.8 GHz), low N = 28 (5.6 GHz).
   * - ``fc_gate``
     - in
     - clk100
     - fcount counts prescaler cycles while high.
   * - ``fc_clear``
     - in
     - clk100
     - High clears fcount and holds it at zero.
   * - ``q13`` … ``q0``
     - out
     - static
     - fcount result. It is read once the gate has closed and the ripple
       has settled.
   * - ``clk100``
     - out
     - clock
     - 100 MHz clock of the controller, the reference divided by 2.
   * - ``fb_cnt``
     - out
     - feedback
     - Copy of the 200 MHz feedback clock, whose edges the controller counts
       in a domain of its own.
   * - ``lo_p``, ``lo_n``
     - out
     - LO
     - Differential CMOS LO at 5.6 or 5.8 GHz, each output driving a mixer
       load of two 10/0.13 µm switch gates and 20 fF of wire
   * - ``lock_early``, ``lock_late``
     - out
     - reference
     - Lock window flags, one decision a reference cycle, held until the
       next. One of them high means that the UP/DN width difference fell
       outside the lock window on that side. The window holds the pump's
       locked width difference, which rises with the tuning voltage, over
       the whole tuning line.
   * - ``mon_early``, ``mon_late``
     - out
     - reference
     - The same for the narrower monitor window, centred on 2·t_inv
   * - ``vdd``
     - supply
     -
     - 1.2 V supply of every analog block
   * - ``vss``
     - supply
     -
     - Ground

Controller
~~~~~~~~~~

The ports of ``hushspur_ctrl`` (``rtl/hushspur_ctrl.sv``). Its analog
controls connect to the core's pins of the same name, ``fc_q[13:0]`` to
``q13`` … ``q0`` and ``clk`` to ``clk100``.

.. list-table::
   :header-rows: 1
   :widths: 22 8 16 54

   * - Pin
     - Dir
     - Domain
     - Meaning
   * - ``clk``
     - in
     - clock
     - ``clk100`` from the core
   * - ``rst_n``
     - in
     - asynchronous
     - Active-low reset, asserted asynchronously and released on ``clk``
       through two flops
   * - ``psel``, ``penable``, ``pwrite``
     - in
     - clk
     - APB3 control
   * - ``paddr[7:0]``
     - in
     - clk
     - Byte address, registers on multiples of 4
   * - ``pwdata[15:0]``
     - in
     - clk
     - Write data
   * - ``prdata[15:0]``
     - out
     - clk
     - Read data
   * - ``pready``
     - out
     - clk
     - Always high, no wait states
   * - ``pslverr``
     - out
     - clk
     - High for an address outside the map
   * - ``band[2:0]``, ``icp_code[5:0]``, ``cp_en``, ``up_test``,
       ``lf_preset``, ``vpreset_sel[1:0]``, ``s``, ``fc_gate``, ``fc_clear``
     - out
     - clk
     - Analog controls, each from a flop
   * - ``fc_q[13:0]``
     - in
     - static
     - fcount result
   * - ``fb_cnt``
     - in
     - clock
     - Feedback clock, both edges counted for lock detection
   * - ``lock_early``, ``lock_late``
     - in
     - reference
     - Lock window flags, sampled on ``clk``
   * - ``mon_early``, ``mon_late``
     - in
     - reference
     - Monitor window flags
   * - ``locked``
     - out
     - clk
     - Lock is declared now (``STATUS.LOCKED``)
   * - ``irq``
     - out
     - clk
     - Level interrupt, from the flags that ``CONTROL`` enables

Supplies and reference
----------------------

The core has one supply, ``vdd``, for every analog block. The controller's
outputs drive the core's logic inputs directly, so both must sit on supplies
of the same voltage.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply ``vdd``
     - 1.2 V ± 5 %
   * - Temperature
     - −40 to 125 °C
   * - Corners simulated
     - tt (1.2 V, 27 °C, typical passives), ss_hot (ss, 1.14 V, 125 °C,
       wcs passives), ff_cold (ff, 1.26 V, −40 °C, bcs passives)

Reference
~~~~~~~~~

``ref_in`` drives a CMOS inverter whose threshold sits near vdd/2, and whose
own gate is about 5 fF, so the reference must swing from vss to vdd. The PFD
and the pump's ratio act on rising edges alone, and refdiv2 divides by two, so
the reference's duty cycle sets neither the loop nor the controller's clock.
refdiv2 is dynamic TSPC logic, which needs the reference to run while
``rst_n`` is high.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - As simulated
   * - Frequency
     - 200 MHz
   * - Levels
     - vss to vdd
   * - Edges
     - 50 ps, from two kit inverters through 50 Ω of pad and 100 fF of route
   * - Duty cycle
     - 50 %

The loop, pump, model and power benches drive ``ref_in`` as in this table.
Other edge rates and duty cycles have not been simulated. At tt the refbuf bench
(``benches/refbuf.spice`` as ``make blocks`` runs it, schematic, run at commit
993ddd1) gives the PFD's reference edges of 47.7 ps rising and 42.8 ps
falling (20 to 80 %) after a buffer delay of 150.1 ps, and ``clk100`` at
100 MHz with a duty cycle of 49.6 %.

Registers
---------

The controller's registers sit on an APB3 slave with an 8-bit byte address
and 16-bit data. Every transfer completes without wait states, an address
outside the map returns ``pslverr`` and reads zero, and bits not listed read
zero. The fields, their reset values and the sequencer states and fail codes
are in ``doc/registers.rst``.

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - Address
     - Register
     - Contents
   * - 0x00
     - CONTROL
     - START, NO_RESTART, MANUAL, COUNT, and the three interrupt enables
   * - 0x04
     - CHANNEL
     - CH_5G8 (reset 1). A write restarts calibration.
   * - 0x08
     - STATUS
     - LOCKED, LOCK_FLAG, LOSS_FLAG, FAIL, BUSY, FAIL_CODE, STATE
   * - 0x0C
     - BAND
     - Capacitor bank code in use
   * - 0x10
     - CODE
     - Pump DAC code in use
   * - 0x14
     - BAND_OVERRIDE
     - Band for the override and manual mode, and its enable
   * - 0x18
     - CODE_OVERRIDE
     - Pump code for the override and manual mode, and its enable
   * - 0x1C
     - MANUAL
     - The analog controls in manual mode
   * - 0x20
     - G0
     - Trim constant (reset 3530)
   * - 0x24
     - TIMING
     - LOCK_CYCLES (reset 64) and LOSS_CYCLES (reset 16)
   * - 0x28
     - COUNT
     - Last fcount result
   * - 0x2C
     - BAND_ERROR
     - Count of the chosen band at vdd/2 less 1792
   * - 0x30
     - DELTA
     - Trim count difference
   * - 0x34
     - FB_COUNT
     - Feedback edges in the last 1.28 µs lock-detection window
   * - 0x38
     - RELOCKS
     - Relocks since the last start or channel write
   * - 0x40
     - FMON_CONTROL
     - START of one 2^16-cycle window, CONTINUOUS windows back to back
   * - 0x44
     - FMON_STATUS
     - VALID, UPDATED, BUSY, SATURATED
   * - 0x48
     - FMON_PPM
     - Frequency error of the last window in signed ppm, 3.81 ppm a count
   * - 0x4C, 0x50
     - FMON_COUNT_LOW, FMON_COUNT_HIGH
     - Feedback edges (both) of the last window, 2^18 on target
   * - 0x60
     - PMON_CONTROL
     - START, CONTINUOUS, IRQ_OUTSIDE
   * - 0x64
     - PMON_WINDOW
     - Window length in clk samples (reset 1024)
   * - 0x68
     - PMON_STATUS
     - VALID, UPDATED, BUSY, EARLY, LATE, OUTSIDE (sticky)
   * - 0x6C, 0x70
     - PMON_EARLY, PMON_LATE
     - Samples of the last window with the UP/DN width difference below or
       above the monitor window

Start-up
--------

After reset the controller calibrates on the reset channel (5.8 GHz) with no
software action. Software normally writes ``CHANNEL`` and waits for
``STATUS.LOCKED``, or enables the lock interrupt. A write to ``CHANNEL`` or
``CONTROL.START`` runs the sequence again from the band search.

.. list-table::
   :header-rows: 1
   :widths: 20 62 18

   * - Step
     - What happens
     - Budget
   * - reset release
     - Bias and oscillator start, pump tristated, filter preset to vdd/2,
       band 4, code 24
     - 1.0 µs
   * - band search
     - Binary search at the vdd/2 preset, each step a 0.3 µs settle and a
       1.28 µs count, then the nearer band of the final bracket
     - 6.3 µs
   * - loop-gain trim
     - Two 3.84 µs counts on the chosen band at code 3, the C2 node preset
       alone and then with ``up_test`` high
     - 8.3 µs
   * - code
     - icp_code = round(G0/DELTA) from a small divider
     - 0.1 µs
   * - settle and detect
     - 0.3 µs at the vdd/2 preset with the new code, then the loop closes.
       Lock is declared after 64 clk samples inside the lock window and a
       1.28 µs count of both feedback edges within 2 of 512.
     - 3.5 µs
   * - total
     - Reset release to ``STATUS.LOCKED``
     - 19.2 µs

The model runs the same sequence in the same time at every corner, since
each step's length is set by the controller's counts and only the band and
code differ. The time from reset release to lock on the slower channel is
the row ``lock_time`` of the results, held to the specification's 25 µs, and
``doc/lock_from_reset.png`` shows the steps on the typical fits.

A loss of lock (16 clk samples in a row outside the lock window, or a 5.12 µs
count more than 4 edges from 2048) sets ``LOSS_FLAG`` and starts a whole
calibration again, unless ``NO_RESTART`` is set. Calibration that cannot
succeed ends in the fail state with the pump tristated and the filter preset
to vdd/2, and ``FAIL_CODE`` gives the cause: the target above or below every
band, a trimmed code outside 8 to 63, or two relocks within 100 µs that end on
one band.

Results
-------

The tables of this section are written by ``make results`` from one whole CI
run: ``make test`` on a clean clone, which ends in ``signoff run`` on
``signoff/hushspur.toml`` and ``signoff/pfd_cp.toml``. Each table says which
commit the run was made on and what signoff's verdicts were.

The Simulated column says what a row simulates. Model means the C++ loop
model, fitted to the netlists at the same corner. Schematic means hand-written
transistor netlists with junction areas and estimated wire loads, with no
drawn block in the simulation. Extracted means pfd and cp from Magic's
capacitance-only extraction of their layout with each device's fingers merged,
as the opening says, and every other block a schematic, and with pfd and cp
alone it is the drawn pair with its own bias and a 27 pF load. The loop
bench's settling run has a behavioural oscillator and divider fitted at its
corner, the logic bench runs the Verilated controller around the model on the
committed parameter sets, and the flow rows are the controller as routed by
the kit's stock OpenROAD flow. A row is met, open (it misses and stands in
``signoff/pending`` with its reason), not met, or a stretch row, which gates
nothing. Figures are in the unit of the limit, and a row held at tt alone is
blank at the other corners.

.. begin generated results (doc/results.py)

Generated by ``make results RUN=build/signoff COMMIT=7c25ac2`` (``doc/results.py``) from the whole ``signoff run`` of ``signoff/hushspur.toml`` and ``signoff/pfd_cp.toml`` at commit 7c25ac2 (hushspur SIGNOFF OPEN, pfd_cp SIGNOFF PASS). Do not edit by hand.

.. list-table::
   :header-rows: 1
   :widths: 28 11 10 10 10 14 17

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Simulated
     - Status
   * - Lowest band at 0.3 V (``vco_reaches_5g6``)
     - ≤ 5.6 GHz
     - 5.164
     - 5.114
     - 5.197
     - schematic
     - met
   * - Highest band at vdd − 0.3 V (``vco_reaches_5g8``)
     - ≥ 5.8 GHz
     - 6.21
     - 6.269
     - 6.113
     - schematic
     - met
   * - Band overlap, share of spacing (``vco_band_overlap``)
     - ≥ 0.25 of spacing
     - 0.506
     - 0.4083
     - 0.5041
     - schematic
     - met
   * - Lock wander at 5.8 GHz, last 10 cycles (``lock_tt``)
     - ≤ 2 ps
     - 0.695
     -
     -
     - extracted, behavioural oscillator and divider
     - met
   * - Frequency error, last 10 cycles (``lock_freq_tt``)
     - ≤ 100 ppm
     - 4.989
     -
     -
     - extracted, behavioural oscillator and divider
     - met
   * - Lock wander, every corner (``lock``)
     - ≤ 2 ps
     - 0.695
     - 0.366
     - 0.679
     - extracted, behavioural oscillator and divider
     - met
   * - Frequency error, every corner (``lock_freq``)
     - ≤ 100 ppm
     - 4.989
     - 7.463
     - 3.607
     - extracted, behavioural oscillator and divider
     - met
   * - Step from first to locked offset (``step_start``)
     - ≥ 100 ps
     - 252.7
     - 207.7
     - 298.2
     - extracted, behavioural oscillator and divider
     - met
   * - Model against transistors, phase step (``model_agreement``)
     - ≤ 20 %
     - 1.76
     - 2.65
     - 1.99
     - model against extracted
     - met
   * - Power, locked at 5.8 GHz (``power``)
     - ≤ 35 mW
     - 16.76
     -
     -
     - extracted
     - met
   * - Reference spur (``spur``)
     - ≤ −45 dBc
     - −56.1
     - −53.48
     - −55.74
     - extracted
     - met
   * - Reference spur over mismatch samples (``spur_mismatch``)
     - ≤ −45 dBc
     - −57.16 to −54.52 (8 samples)
     -
     -
     - extracted
     - met
   * - Idn/Iup against 2·t_inv/t_PFD + 1 (``pump_ratio``)
     - ≤ 5 %
     - 4.421
     - 4.921
     - 4.906
     - extracted
     - met
   * - Hold at 5.6 GHz, last 100 cycles (``lock_5g6``)
     - ≤ 2 ps
     - 6.776e−09
     - 0
     - 6.776e−09
     - model
     - met
   * - Lock from reset, slower channel (``lock_time``)
     - ≤ 25 µs
     - 16.05
     - 16.05
     - 16.05
     - model
     - met
   * - Lowest bandwidth after trim (``bandwidth_low``)
     - ≥ 3 MHz
     - 3.49
     - 3.938
     - 3.877
     - model
     - met
   * - Highest bandwidth after trim (``bandwidth_high``)
     - ≤ 5 MHz
     - 3.721
     - 4.488
     - 3.898
     - model
     - met
   * - Phase margin after trim (``phase_margin``)
     - ≥ 55°
     - 59.79
     - 60.12
     - 59.82
     - model
     - met
   * - Integrated jitter, 10 kHz to 100 MHz (``jitter``)
     - ≤ 1.5 ps
     - 0.3155
     -
     -
     - model
     - met
   * - Integrated jitter, stretch (``jitter_stretch``)
     - ≤ 1.2 ps
     - 0.3155
     -
     -
     - model
     - stretch, met
   * - Frequency monitor against the true count (``freq_monitor``)
     - ≤ 50 ppm
     - 0.4507
     - 0.4507
     - 0.4507
     - model
     - met
   * - Phase monitor's flag changes against its window (``phase_monitor``)
     - ≤ 10 ps
     - 4.675
     - 7.894
     - 7.407
     - model
     - met
   * - Divider headroom (``divider_headroom``)
     - ≥ 5 %
     - 35
     - 13
     - 35
     - schematic
     - met
   * - Logic bench failures (``logic_bench``)
     - ≤ 0 failures
     - 9
     -
     -
     - model
     - open at tt
   * - Logic bench cases (``logic_cases``)
     - ≥ 12 cases
     - 70
     -
     -
     - model
     - met
   * - Unknown outputs after reset (``logic_reset``)
     - ≤ 0 outputs
     - 0
     -
     -
     - RTL (Icarus)
     - met
   * - Worst setup slack, slow and fast, 5 % derate (``flow_setup``)
     - ≥ 0 ns
     - 0.2767
     -
     -
     - routed layout
     - met
   * - Worst hold slack, slow and fast, 5 % derate (``flow_hold``)
     - ≥ 0 ns
     - 0.0586
     -
     -
     - routed layout
     - met
   * - Detailed routing violations (``flow_route``)
     - ≤ 0 violations
     - 0
     -
     -
     - routed layout
     - met
   * - Errors of the kit's KLayout DRC deck (``flow_drc``)
     - ≤ 0 errors
     - 0
     -
     -
     - routed layout
     - met
   * - Balance's move from cycle 10 to 40 (``balance_drift``, project row)
     - ≤ 2 ps
     - 0.3501
     - 1.308
     - 0.02345
     - extracted
     - met
   * - Locked width difference inside 2·t_inv ± 20 ps, margin (``pump_centred``, project row)
     - ≥ 0 ps
     - 16.99
     - 1.434
     - −9.007
     - extracted
     - open at ff_cold
   * - Spur analysis against the pump bench (``spur_model_error``, project row)
     - ≤ 3 dB
     - 0.3219
     - 1.356
     - 0.7155
     - model against extracted
     - met
   * - Spur of a conventional copy less the ratioed pump's (``spur_ratio_benefit``, project row)
     - ≥ 6 dB
     - 0.485
     - 0.3012
     - 0.567
     - extracted
     - open at tt, ss_hot, ff_cold
   * - Reference spur, stretch (``spur_low``)
     - ≤ −70 dBc
     - −56.1
     - −53.48
     - −55.74
     - extracted
     - stretch, not met at tt, ss_hot, ff_cold
   * - Model's pump gain against the transistors' (``pump_gain_model``, project row)
     - ≤ 5 %
     - 0.09471
     - 0.09589
     - 0.172
     - model against extracted
     - met
   * - Start-up from a 10 mV kick (``vco_startup``, project row)
     - ≤ 5 ns
     - 2.168
     - 3.379
     - 1.573
     - schematic
     - met
   * - Idn/Iup against 2·t_inv/t_PFD + 1, drawn pair alone (``pump_ratio_drawn``)
     - ≤ 5 %
     - 4.369
     - 4.949
     - 4.823
     - extracted, pfd and cp alone
     - met

.. end generated results

Every phase-noise and jitter figure is an estimate, because ngspice has no
periodic noise analysis and its devices are silent in a transient. The
figures below are not rows. They give the pump's delays and lock point, each
bench's pump code, the oscillator's tuning and port load, the drawn pair
alone and each bench's CPU time, and the README's section on the ratioed
pump in lock explains them.

.. begin generated figures (doc/results.py)

Generated by ``make results RUN=build/signoff COMMIT=7c25ac2`` (``doc/results.py``) from the whole ``signoff run`` of ``signoff/hushspur.toml`` and ``signoff/pfd_cp.toml`` at commit 7c25ac2 (hushspur SIGNOFF OPEN, pfd_cp SIGNOFF PASS). Do not edit by hand.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Bench
   * - t_inv, the UP path's extra inverter delay (ps)
     - 40.02
     - 57.12
     - 28.59
     - pump bench of hushspur, extracted
   * - 2·t_inv (ps)
     - 80.03
     - 114.2
     - 57.19
     - pump bench of hushspur, extracted
   * - t_PFD, the reset pulse's width (ps)
     - 198.6
     - 272.7
     - 147.8
     - pump bench of hushspur, extracted
   * - Target Idn/Iup, 2·t_inv/t_PFD + 1
     - 1.403
     - 1.419
     - 1.387
     - pump bench of hushspur, extracted
   * - Band at 5.8 GHz
     - 2
     - 3
     - 2
     - pump bench of hushspur, extracted
   * - Lock voltage at 5.8 GHz (V)
     - 0.4618
     - 0.7114
     - 0.6278
     - pump bench of hushspur, extracted
   * - K_VCO at the lock point (MHz/V)
     - 406.2
     - 370.3
     - 414.3
     - pump bench of hushspur, extracted
   * - Controller's pump code
     - 32
     - 27
     - 42
     - pump bench of hushspur, extracted
   * - UP width in lock (ps)
     - 295.6
     - 388.3
     - 245
     - pump bench of hushspur, extracted
   * - DN width in lock (ps)
     - 212.5
     - 292.7
     - 158.8
     - pump bench of hushspur, extracted
   * - UP − DN width difference in lock (ps)
     - 83.04
     - 95.68
     - 86.2
     - pump bench of hushspur, extracted
   * - Reference path less feedback path (ps)
     - 191.2
     - 271
     - 135
     - pump bench of hushspur, extracted
   * - Reference-to-feedback edge offset in lock (ps)
     - 46.5
     - 47
     - 60.7
     - pump bench of hushspur, extracted
   * - Pump's incremental gain at lock, share of Iup
     - 0.5478
     - 0.6609
     - 0.5004
     - pump bench of hushspur, extracted
   * - Tuning-line ripple at f_ref in lock (µV)
     - 1,543
     - 2,289
     - 1,577
     - pump bench of hushspur, extracted
   * - Pump bench CPU time (s)
     - 315.1
     - 318.4
     - 327.6
     - pump bench of hushspur, extracted
   * - Model bench's band at 5.8 GHz
     - 2
     - 3
     - 2
     - model bench of hushspur, schematic
   * - Model bench's lock voltage at 5.8 GHz (V)
     - 0.463
     - 0.7081
     - 0.6249
     - model bench of hushspur, schematic
   * - Model bench's K_VCO at 5.8 GHz (MHz/V)
     - 411.9
     - 401.2
     - 388.4
     - model bench of hushspur, schematic
   * - Model bench's pump code
     - 32
     - 27
     - 42
     - model bench of hushspur, model
   * - Model bench's pump gain fit, share of Iup
     - 0.5622
     - 0.7152
     - 0.5653
     - model bench of hushspur, extracted
   * - Free-running L(1 MHz), every source (dBc/Hz)
     - −99.88
     - −100.7
     - −103.9
     - model bench of hushspur, estimate from .noise and the ISF, schematic oscillator
   * - Model bench CPU time (s)
     - 781.8
     - 744.1
     - 770.8
     - model bench of hushspur, model
   * - Loop bench's band at 5.8 GHz
     - 2
     - 3
     - 2
     - loop bench of hushspur, schematic
   * - Loop bench's lock voltage at 5.8 GHz (V)
     - 0.5667
     - 0.7929
     - 0.75
     - loop bench of hushspur, schematic
   * - Loop bench's K_VCO at 5.8 GHz (MHz/V)
     - 372.5
     - 505.6
     - 393.2
     - loop bench of hushspur, schematic
   * - Loop bench's pump code
     - 32
     - 27
     - 42
     - loop bench of hushspur, extracted
   * - Loop bench's locked offset (ps)
     - 57.04
     - 58.61
     - 70.73
     - loop bench of hushspur, extracted, behavioural oscillator and divider
   * - Transistor run's feedback count, least
     - 29
     - 29
     - 29
     - loop bench of hushspur, extracted
   * - Transistor run's feedback count, most
     - 29
     - 29
     - 29
     - loop bench of hushspur, extracted
   * - Transistor run corrects with the right sign (1)
     - 1
     - 1
     - 1
     - loop bench of hushspur, extracted
   * - Transistor run against the settling run, largest (ps)
     - 101.3
     - 104.2
     - 112.9
     - loop bench of hushspur, extracted
   * - Loop bench CPU time (s)
     - 1,599
     - 1,539
     - 1,695
     - loop bench of hushspur, extracted
   * - VCO bench's band at 5.8 GHz
     - 2
     - 2
     - 2
     - vco bench of hushspur, schematic
   * - VCO bench's tuning voltage at 5.8 GHz (V)
     - 0.5918
     - 0.4878
     - 0.7888
     - vco bench of hushspur, schematic
   * - VCO bench's K_VCO at 5.8 GHz (MHz/V)
     - 346.4
     - 421.7
     - 403.9
     - vco bench of hushspur, schematic
   * - VCO bench's band at 5.6 GHz
     - 4
     - 4
     - 3
     - vco bench of hushspur, schematic
   * - VCO bench's tuning voltage at 5.6 GHz (V)
     - 0.7158
     - 0.668
     - 0.4811
     - vco bench of hushspur, schematic
   * - Tuning port's load at 0.3 V (pF)
     - 0.7034
     - 0.6663
     - 0.7402
     - vco bench of hushspur, schematic
   * - Tuning port's load at vdd/2 (pF)
     - 0.545
     - 0.5109
     - 0.5899
     - vco bench of hushspur, schematic
   * - Tuning port's load at vdd − 0.3 V (pF)
     - 0.3716
     - 0.3655
     - 0.3867
     - vco bench of hushspur, schematic
   * - LO duty cycle (%)
     - 51.16
     - 49.57
     - 51.49
     - vco bench of hushspur, schematic
   * - Oscillator power, own supply (mW)
     - 2.386
     - 2.101
     - 2.702
     - vco bench of hushspur, schematic
   * - LO buffer power, own supply (mW)
     - 5.804
     - 4.196
     - 7.028
     - vco bench of hushspur, schematic
   * - t_inv, drawn pair alone (ps)
     - 40.07
     - 57.14
     - 28.64
     - pump bench of pfd_cp, extracted, pfd and cp alone
   * - t_PFD, drawn pair alone (ps)
     - 198.6
     - 272.5
     - 147.6
     - pump bench of pfd_cp, extracted, pfd and cp alone
   * - Target Idn/Iup, drawn pair alone
     - 1.404
     - 1.419
     - 1.388
     - pump bench of pfd_cp, extracted, pfd and cp alone
   * - Spur by the Fourier-series analysis (dBc)
     - −56.42
     - −54.83
     - −55.02
     - pump bench of hushspur, extracted
   * - Analysis against the pump bench's spur (dB)
     - 0.3219
     - 1.356
     - 0.7155
     - pump bench of hushspur, extracted
   * - Spur of the conventional pump (Idn = Iup) (dBc)
     - −55.61
     - −53.18
     - −55.17
     - pump bench of hushspur, extracted
   * - Spur benefit of the ratioed pump (dB)
     - 0.485
     - 0.3012
     - 0.567
     - pump bench of hushspur, extracted
   * - Ripple from the recorded pump current (µV)
     - 1,539
     - 2,290
     - 1,573
     - pump bench of hushspur, extracted
   * - Ripple with the pump tristated (µV)
     - 0.2591
     - 0.506
     - 0.1491
     - pump bench of hushspur, extracted

.. list-table::
   :header-rows: 1
   :widths: 40 16 30

   * - Figure
     - Value
     - Source
   * - pfd area
     - 1,315 µm²
     - pfd_cp run, layout
   * - cp area
     - 14,753 µm²
     - pfd_cp run, layout
   * - pfd wiring capacitance
     - 201.7 fF
     - pfd_cp run, extraction
   * - cp wiring capacitance
     - 1,043 fF
     - pfd_cp run, extraction
   * - Controller's cell area
     - 100,356 µm²
     - flow bench of hushspur, routed layout
   * - Controller's cells
     - 6,408
     - flow bench of hushspur, routed layout
   * - Controller's core utilisation
     - 38 %
     - flow bench of hushspur, routed layout
   * - Controller's power by the flow's timer, default activity
     - 13.53 mW
     - flow bench of hushspur, routed layout
   * - Flow bench CPU time
     - 1,180 s
     - flow bench of hushspur, routed layout
   * - Logic bench CPU time
     - 22.8 s
     - logic bench of hushspur, model

Cases that the logic bench missed: ``trim_gate_phase_k153``, ``trim_gate_phase_k155``, ``trim_ss_cold_run_hot_5g8``, ``trim_ss_hot_run_cold_5g8``, ``trim_ss_cold_run_hot_5g6``, ``trim_ss_hot_run_cold_5g6``, ``trim_ff_cold_run_ss_hot_5g8``, ``trim_ff_cold_run_ss_hot_5g6``, ``trim_ss_hot_run_ff_cold_5g6``.

.. end generated figures

Power and area
--------------

Power by block
~~~~~~~~~~~~~~

The power bench (``benches/power.py``, ``make power``) runs the loop bench's
ten-cycle transistor run with the ``vdd`` pin of every block fed through a
0 V source of its own from the one supply. Every block is on transistors with
pfd and cp extracted, the oscillator runs on the band and at the pump code
that the loop bench picks for 5.8 GHz, the tuning line starts at its lock
value, and the LO buffer drives its mixer load. A block's power is vdd times
its mean supply current over the last five reference cycles. As in the loop
bench, the reference starts 200 ps late, so the loop is still correcting
that step in those cycles. The correction widens the pump's pulses by at
most 200 ps a cycle, which at its UP current of about 0.2 mA is about
0.01 mW on average.

The figures below come from ``make power CORNER=tt,ss_hot,ff_cold``
(``signoff sim benches/power.toml power``, which runs the bench through
signoff's header and netlist at each corner) at commit 027b8b0, in mW. That
run predates the widened oscillator pair and the prescaler's longer latch
loads, so the table gives the split between the blocks on the earlier design,
and the power row of the results gives the total of the current one. Budgets
are from the hushspur architecture, section Blocks.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Block
     - tt
     - ss_hot
     - ff_cold
     - Budget
   * - refbuf
     - 0.039
     - 0.035
     - 0.044
     - 0.3
   * - refdiv2
     - 0.013
     - 0.011
     - 0.014
     - 0.2
   * - pfd
     - 0.186
     - 0.166
     - 0.208
     - 0.8 with cp
   * - cp
     - 0.571
     - 0.465
     - 0.638
     - 0.6 at code 24
   * - lf
     - < 0.001
     - < 0.001
     - < 0.001
     -
   * - vco
     - 3.038
     - 1.920
     - 3.673
     - 5
   * - lobuf
     - 5.973
     - 4.119
     - 7.290
     - 9
   * - presc
     - 7.197
     - 4.977
     - 9.287
     - 7
   * - counters
     - 0.124
     - 0.115
     - 0.147
     - 2
   * - fcount
     - < 0.001
     - < 0.001
     - < 0.001
     - 0 in lock
   * - bias
     - 0.311
     - 0.276
     - 0.340
     - 0.8
   * - phmon
     - 0.091
     - 0.081
     - 0.100
     - 0.4
   * - Sum of the blocks
     - 17.544
     - 12.167
     - 21.741
     - 35 at tt (limit)
   * - Supply, as the loop bench measures it
     - 17.544
     - 12.167
     - 21.741
     -

The sum of the blocks equals the supply's own figure in the same run to
better than 0.0001 %, so no current reaches the core except through a block's
pin. The LO buffer, the prescaler and the oscillator draw 92 % of the total
at tt in that run, and the prescaler is over its budget at tt and ff_cold.
fcount draws nothing while its gate is closed, as in lock. The filter's
preset divider is off in lock, but it draws about 5.7 mA while
``lf_preset`` is high during calibration. The core's logic inputs come from
bench drivers on a supply of their own, so the controller's power is not in
these figures. The flow bench prints the controller's power by the flow's
timer at typical (1.2 V, 25 °C), with its default activity of 0.1 on every
input and the clocks at their full rate, ``fb_cnt`` at the 250 MHz of its
constraint, and the figures of the results carry it. That estimate is not a
simulation of the calibrated, locked controller, in which most registers are
idle. The VCO bench feeds vco and lobuf from supplies of their own and prints
their power, which the figures of the results carry too. The power bench took
1,215, 1,116 and 1,413 CPU s at tt, ss_hot and ff_cold.

Area
~~~~

The areas of pfd and cp are signoff's figures for the two drawn cells in the
run of ``signoff/pfd_cp.toml``, and the controller's come from the flow bench.

.. begin generated area (doc/results.py)

Generated by ``make results RUN=build/signoff COMMIT=7c25ac2`` (``doc/results.py``) from the whole ``signoff run`` of ``signoff/hushspur.toml`` and ``signoff/pfd_cp.toml`` at commit 7c25ac2 (hushspur SIGNOFF OPEN, pfd_cp SIGNOFF PASS). Do not edit by hand.

.. list-table::
   :header-rows: 1
   :widths: 40 16 30

   * - Figure
     - Value
     - Source
   * - pfd area
     - 1,315 µm²
     - pfd_cp run, layout
   * - cp area
     - 14,753 µm²
     - pfd_cp run, layout
   * - pfd wiring capacitance
     - 201.7 fF
     - pfd_cp run, extraction
   * - cp wiring capacitance
     - 1,043 fF
     - pfd_cp run, extraction
   * - Controller's cell area
     - 100,356 µm²
     - flow bench of hushspur, routed layout
   * - Controller's cells
     - 6,408
     - flow bench of hushspur, routed layout
   * - Controller's core utilisation
     - 38 %
     - flow bench of hushspur, routed layout

.. end generated area

pfd and cp are drawn by ``make layout`` (``layout/pfd_cp.py``). The
controller's die is sized by the flow from its cell count at 35 %
utilisation, which leaves room for routing, and ``doc/flow.rst`` gives the
floorplan. The other analog blocks are not drawn yet, so the area of the
whole IP is not known.

Plots
-----

.. figure:: tuning_curves.png

   Tuning curves of the eight bands at tt (VCO bench, schematic, ``make
   plots`` at commit 1ff980a, the widened oscillator). The dashed lines are the
   two channels.

.. figure:: lock_transient.png

   Reference-to-feedback edge offset in the loop bench's settling run at tt
   at the controller's code 32 from the shared calibration decks (``make
   lock`` on a clean clone at commit a743a52, drawn by
   ``benches/lock_plot.py``). The reference starts
   200 ps late, pfd and cp are extracted, lf, bias and the reference path are
   schematics, and the oscillator and divider are behavioural.

.. figure:: lock_from_reset.png

   Lock from reset on both channels (model on ``model/params/tt.txt``, the
   typical fits of ``make params`` at commit f50b238 with pfd and cp from
   their extraction, ``make lock-from-reset`` at commit 1ff980a). The band
   search, the trim at code 3 and lock at about 16 µs can be seen.

.. figure:: phase_noise.png

   Closed-loop phase noise at 5.8 GHz by source, seven sources and their
   total (model on the same typical fits, ``make noise-plot`` at commit
   1ff980a). It is an estimate from ``.noise`` and the oscillator's impulse
   sensitivity, as ``doc/noise.rst`` explains, and the oscillator's part is
   the least certain at tt (design notes, Oscillator noise estimate at tt on
   the widened oscillator).

.. figure:: layout_pfd_cp.png

   The drawn pfd and cp (``make layout-plot`` at commit 48651a9, from the GDS
   of ``make layout``).

.. figure:: layout_logic.png

   The controller placed and routed by the kit's stock OpenROAD flow
   (``flow/run.sh`` at commit 490bea0, drawn by ``flow/plot.py`` from its
   GDS), Metal1 to TopMetal2.

Not yet met
-----------

These items stand in ``signoff/pending``, each with its reason and its
recorded attempts, and CI prints each as open until it is met. An item that
the signoff run measures carries that run's figures. The others are run
outside CI or are parts not built yet.

.. begin generated open (doc/results.py)

Generated by ``make results RUN=build/signoff COMMIT=7c25ac2`` (``doc/results.py``) from the whole ``signoff run`` of ``signoff/hushspur.toml`` and ``signoff/pfd_cp.toml`` at commit 7c25ac2 (hushspur SIGNOFF OPEN, pfd_cp SIGNOFF PASS). Do not edit by hand.

.. list-table::
   :header-rows: 1
   :widths: 20 30 34 16

   * - Item
     - What
     - This run
     - Target
   * - ``hushspur:spec:logic_bench``
     - Logic bench failures
     - tt 9 (model)
     - ≤ 0 failures
   * - ``pfd_reset_width``
     - PFD reset width t_PFD
     - pump bench t_pfd_ps: tt 198.6, ss_hot 272.7, ff_cold 147.8
     - 150 to 250 ps (plan)
   * - ``presc_power``
     - Prescaler power in the loop
     - not measured by the signoff run
     - 7 mW (plan)
   * - ``model_bench_cpu``
     - Model bench CPU time, s
     - model bench cpu_s: tt 781.8, ss_hot 744.1, ff_cold 770.8
     - 600 s a corner
   * - ``vco_phase_noise``
     - Oscillator's free-running L(1 MHz), every source, an estimate
     - model bench vco_pn_1mhz_dbc: tt −99.88, ss_hot −100.7, ff_cold −103.9
     - −110 dBc/Hz (plan)
   * - ``pump_gain``
     - Pump's incremental gain near lock, share of Iup
     - pump bench pump_gain: tt 0.5478, ss_hot 0.6609, ff_cold 0.5004
     - within 10 % of Iup
   * - ``crossing_vco_ss_cold``
     - Oscillator start-up at the ss_cold crossing
     - not measured by the signoff run
     - ≤ 5 ns
   * - ``crossing_pump_ratio``
     - Pump ratio at the ff_hot and ss_bcs crossings
     - not measured by the signoff run
     - ≤ 5 %
   * - ``flow_drc_extra_rules``
     - The kit's extra DRC rules on the controller
     - not measured by the signoff run
     - in CI with the main rules
   * - ``pump_gain_agreement``
     - The pump bench's gain against the model bench's pump_gain_fit
     - pump bench pump_gain: tt 0.5478, ss_hot 0.6609, ff_cold 0.5004; model bench pump_gain_fit: tt 0.5622, ss_hot 0.7152, ff_cold 0.5653
     - within 5 %
   * - ``hushspur:spec:pump_centred``
     - Locked width difference inside 2·t_inv ± 20 ps, margin
     - tt 16.99, ss_hot 1.434, ff_cold −9.007 (extracted)
     - ≥ 0 ps
   * - ``noise_prescaler``
     - The prescaler's CML stages in the jitter sum
     - not measured by the signoff run
     - in the sum
   * - ``noise_bank_bias``
     - The bank switches' bias resistors in the noise sum
     - not measured by the signoff run
     - in the sum
   * - ``params_ss_cold``
     - Parameter set at the ss_cold crossing
     - not measured by the signoff run
     - fitted and committed
   * - ``crossings_rerun``
     - Each block's bench at the crossings on the current oscillator
     - not measured by the signoff run
     - run
   * - ``hushspur:spec:spur_ratio_benefit``
     - Spur of a conventional copy less the ratioed pump's
     - tt 0.485, ss_hot 0.3012, ff_cold 0.567 (extracted)
     - ≥ 6 dB

.. end generated open
