Controller registers
====================

The controller (``hushspur_ctrl``) is an APB3 slave with an 8-bit byte
address and 16-bit data. Registers sit on word addresses (multiples of 4),
every transfer completes without wait states, and a write takes effect at the
end of its access phase. An access to an address outside the map returns
``pslverr`` and reads zero. Bits not listed read zero and ignore writes.

After reset the controller calibrates by itself on the reset channel
(5.8 GHz). Software normally writes ``CHANNEL`` and then waits for
``STATUS.LOCKED`` or the lock interrupt.

Map
---

.. list-table::
   :header-rows: 1
   :widths: 8 16 10 8 10 48

   * - Address
     - Register
     - Field
     - Access
     - Reset
     - Meaning
   * - 0x00
     - CONTROL
     - [0] START
     - W
     - 0
     - Writing 1 restarts calibration from the band search, clears
       ``FAIL`` and the relock history. Reads 0.
   * -
     -
     - [1] NO_RESTART
     - RW
     - 0
     - 1 keeps the loop closed on its band and code after a loss of lock,
       instead of calibrating again.
   * -
     -
     - [2] MANUAL
     - RW
     - 0
     - 1 stops the sequencer and drives the analog controls from ``MANUAL``,
       ``BAND_OVERRIDE`` and ``CODE_OVERRIDE``. Clearing it starts a
       calibration.
   * -
     -
     - [3] COUNT
     - W
     - 0
     - In manual mode, writing 1 takes one 1.28 µs fcount count into
       ``COUNT``. Reads 0.
   * -
     -
     - [8] IRQ_LOCK
     - RW
     - 0
     - Interrupt on ``LOCK_FLAG``.
   * -
     -
     - [9] IRQ_LOSS
     - RW
     - 0
     - Interrupt on ``LOSS_FLAG``.
   * -
     -
     - [10] IRQ_FAIL
     - RW
     - 0
     - Interrupt while in the fail state.
   * - 0x04
     - CHANNEL
     - [0] CH_5G8
     - RW
     - 1
     - 1 selects 5.8 GHz (N = 29, ``s`` high), 0 selects 5.6 GHz (N = 28).
       Every write restarts calibration and clears the relock history.
   * - 0x08
     - STATUS
     - [0] LOCKED
     - R
     - 0
     - Lock is declared now (the ``locked`` pin).
   * -
     -
     - [1] LOCK_FLAG
     - R/W1C
     - 0
     - Set each time lock is declared.
   * -
     -
     - [2] LOSS_FLAG
     - R/W1C
     - 0
     - Set at every loss of lock.
   * -
     -
     - [3] FAIL
     - R
     - 0
     - The sequencer is in the fail state and the pump is tristated.
   * -
     -
     - [4] BUSY
     - R
     - 1
     - Calibration is running (states 0 to 9).
   * -
     -
     - [7:5] FAIL_CODE
     - R
     - 0
     - Why calibration failed (table below).
   * -
     -
     - [11:8] STATE
     - R
     - 0
     - Sequencer state (table below).
   * - 0x0C
     - BAND
     - [2:0] BAND
     - R
     - 4
     - Capacitor bank code in use. A higher code is a lower frequency.
   * - 0x10
     - CODE
     - [5:0] ICP_CODE
     - R
     - 24
     - Pump DAC code in use, 12.5 µA of Iup a step.
   * - 0x14
     - BAND_OVERRIDE
     - [2:0] VALUE
     - RW
     - 4
     - Band used when the override is enabled, and in manual mode.
   * -
     -
     - [15] ENABLE
     - RW
     - 0
     - 1 skips the band search.
   * - 0x18
     - CODE_OVERRIDE
     - [5:0] VALUE
     - RW
     - 24
     - Pump code used when the override is enabled, and in manual mode.
   * -
     -
     - [15] ENABLE
     - RW
     - 0
     - 1 skips the loop-gain trim.
   * - 0x1C
     - MANUAL
     - [0] CP_EN
     - RW
     - 0
     - ``cp_en`` in manual mode.
   * -
     -
     - [1] UP_TEST
     - RW
     - 0
     - ``up_test`` in manual mode.
   * -
     -
     - [2] LF_PRESET
     - RW
     - 1
     - ``lf_preset`` in manual mode.
   * -
     -
     - [4:3] VPRESET_SEL
     - RW
     - 0
     - ``vpreset_sel`` in manual mode.
   * - 0x20
     - G0
     - [15:0] G0
     - RW
     - 3530
     - Trim constant. The trimmed code is round(G0/DELTA).
   * - 0x24
     - TIMING
     - [7:0] LOCK_CYCLES
     - RW
     - 64
     - Consecutive clk samples inside the lock window needed for lock.
   * -
     -
     - [12:8] LOSS_CYCLES
     - RW
     - 16
     - Consecutive clk samples outside the lock window that mean loss of
       lock. Must not be 0.
   * - 0x28
     - COUNT
     - [13:0] COUNT
     - R
     - 0
     - Result of the last fcount count.
   * - 0x2C
     - BAND_ERROR
     - [15:0] ERROR
     - R
     - 0
     - Count of the chosen band at vdd/2 minus 1792, two's complement.
   * - 0x30
     - DELTA
     - [15:0] DELTA
     - R
     - 0
     - Trim count difference B − A, two's complement.
   * - 0x34
     - FB_COUNT
     - [11:0] EDGES
     - R
     - 0
     - Feedback edges (both) in the last 1.28 µs window of lock detection.
   * - 0x38
     - RELOCKS
     - [7:0] RELOCKS
     - R
     - 0
     - Relocks since the last start or channel write, saturating at 255.
   * - 0x40
     - FMON_CONTROL
     - [0] START
     - W
     - 0
     - Writing 1 starts a frequency monitor window, restarting one that is
       running. Reads 0.
   * -
     -
     - [1] CONTINUOUS
     - RW
     - 0
     - 1 starts the next window as each one ends. Cleared, the running window
       finishes and the monitor stops.
   * - 0x44
     - FMON_STATUS
     - [0] VALID
     - R
     - 0
     - A window has ended since reset.
   * -
     -
     - [1] UPDATED
     - R/W1C
     - 0
     - Set at the end of every window.
   * -
     -
     - [2] BUSY
     - R
     - 0
     - A window is running, or its result is being written. The result
       lands one clk cycle after the window ends, when ``UPDATED`` is set.
   * -
     -
     - [3] SATURATED
     - R
     - 0
     - ``PPM`` of the last window is clipped at ±32767.
   * - 0x48
     - FMON_PPM
     - [15:0] PPM
     - R
     - 0
     - Frequency error of the last window in ppm of the reference, two's
       complement, (COUNT − 2^18)·10^6/2^18 rounded to the nearest ppm.
   * - 0x4C
     - FMON_COUNT_LOW
     - [15:0] COUNT
     - R
     - 0
     - Bits 15 to 0 of the last window's count of both feedback edges. A
       read also holds bits 18 to 16 of the same count for ``FMON_COUNT_HIGH``.
   * - 0x50
     - FMON_COUNT_HIGH
     - [2:0] COUNT
     - R
     - 0
     - Bits 18 to 16 of the count, as held by the last read of
       ``FMON_COUNT_LOW``.
   * - 0x54 to 0x5C
     - reserved
     -
     -
     -
     - Kept for the frequency monitor.
   * - 0x60
     - PMON_CONTROL
     - [0] START
     - W
     - 0
     - Writing 1 starts a phase monitor window, restarting one that is
       running. Reads 0.
   * -
     -
     - [1] CONTINUOUS
     - RW
     - 0
     - 1 starts the next window as each one ends.
   * -
     -
     - [2] IRQ_OUTSIDE
     - RW
     - 0
     - Interrupt on ``OUTSIDE``.
   * - 0x64
     - PMON_WINDOW
     - [15:0] SAMPLES
     - RW
     - 1024
     - Window length in clk samples, one reference cycle's flags a sample.
       0 counts as 1.
   * - 0x68
     - PMON_STATUS
     - [0] VALID
     - R
     - 0
     - A window has ended since reset.
   * -
     -
     - [1] UPDATED
     - R/W1C
     - 0
     - Set at the end of every window.
   * -
     -
     - [2] BUSY
     - R
     - 0
     - A window is running.
   * -
     -
     - [3] EARLY
     - R
     - 0
     - The last window saw the width difference below the monitor window
       (``PMON_EARLY`` is not zero).
   * -
     -
     - [4] LATE
     - R
     - 0
     - The last window saw it above the monitor window (``PMON_LATE`` is not
       zero).
   * -
     -
     - [5] OUTSIDE
     - R/W1C
     - 0
     - Set at the end of any window that saw an early or late sample.
   * - 0x6C
     - PMON_EARLY
     - [15:0] COUNT
     - R
     - 0
     - Samples with ``mon_early`` in the last window.
   * - 0x70
     - PMON_LATE
     - [15:0] COUNT
     - R
     - 0
     - Samples with ``mon_late`` in the last window.
   * - 0x74 to 0x7C
     - reserved
     -
     -
     -
     - Kept for the phase monitor.

Sequencer states
----------------

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - STATE
     - Name
     - What happens
   * - 0
     - POWER_UP
     - 1.0 µs wait after reset with the pump tristated, the filter preset to
       vdd/2, band 4 and code 24.
   * - 1
     - SEARCH_START
     - One cycle that clears the search record.
   * - 2
     - SEARCH
     - A band count at the vdd/2 preset (0.3 µs settle, 1.28 µs count).
   * - 3
     - BRACKET
     - Picks the next band to count, or the nearer band of the final
       bracket.
   * - 4
     - RANGE
     - Counts an end band at vdd/3 (band 7) or 2·vdd/3 (band 0).
   * - 5
     - BAND_CHOSEN
     - Checks the relock history.
   * - 6
     - TRIM_LOW
     - Count A, 3.84 µs, C2 node preset to vdd/3, pump tristated, code 3.
   * - 7
     - TRIM_HIGH
     - Count B, 3.84 µs, with ``up_test`` high.
   * - 8
     - DIVIDE
     - round(G0/DELTA), eight cycles.
   * - 9
     - CLOSE
     - 0.3 µs at the vdd/2 preset with the new code, then the loop closes.
   * - 10
     - ACQUIRE
     - Loop closed, waiting for lock.
   * - 11
     - LOCKED
     - Lock declared, watching for loss of lock.
   * - 12
     - FAIL
     - Pump tristated, filter preset to vdd/2.
   * - 13
     - MANUAL
     - Analog controls from the registers.

Lock and relock
---------------

Lock is declared when the lock window flags have been clear for
``LOCK_CYCLES`` consecutive clk samples and the last 1.28 µs count of both
feedback edges was within 2 of 512. Each sample sees the flags of a fresh
reference cycle, so the default of 64 samples spans 128 reference cycles.
While locked, ``LOSS_CYCLES`` consecutive samples outside the window, or a
5.12 µs count more than 4 away from 2048, mean loss of lock. A one-count
wander of the Gray hand-off moves either count by at most 2.

A loss of lock sets ``LOSS_FLAG`` and starts a relock, which is a whole
calibration from the band search. The loop also relocks when lock is not
declared within 20 µs of closing. A relock that starts within 100 µs of the
previous relock and ends its band search on the same band goes to the fail
state, because the band cannot hold the target. Relocks further apart never
fail this way. The relock history is cleared after 1 ms of continuous lock,
by ``START`` and by a write to ``CHANNEL``. With ``NO_RESTART`` set, the loop
stays closed after a loss of lock and lock is declared again once the
conditions above hold.

Fail codes
----------

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - FAIL_CODE
     - Cause
   * - 0
     - No failure.
   * - 1
     - Target above every band. Band 0 counts below 1792 with the tuning line
       preset to 2·vdd/3.
   * - 2
     - Target below every band. Band 7 counts above 1792 with the tuning line
       preset to vdd/3.
   * - 3
     - The trimmed code would be below 8.
   * - 4
     - The trimmed code would be above 63, or DELTA is not positive.
   * - 5
     - Two relocks within 100 µs of each other ended on the same band.

Frequency monitor
-----------------

The frequency monitor counts both edges of ``fb_cnt`` over 2^16 clk cycles
(655.36 µs). On frequency the feedback runs at f_ref and clk at f_ref/2, so a
window holds 2^18 edges, and each count is 10^6/2^18 = 3.81 ppm of the
reference. The count runs in the feedback domain on the counter that lock
detection also uses, 19 bits wide, and crosses to clk in Gray code through
two flops. The monitor takes a snapshot of the total at the start and the end
of the window, so continuous windows follow each other without losing an
edge. The count fits 19 bits for any error above −100 %, and ``PPM`` clips at
±32767 ppm (±8589 counts) with ``SATURATED`` set.

For one reading, write ``FMON_CONTROL`` = 0x1, wait for ``UPDATED``, then read
``FMON_PPM``. With ``CONTINUOUS`` set, clear ``UPDATED`` after each reading
and wait for it again. For the raw count, read ``FMON_COUNT_LOW`` before
``FMON_COUNT_HIGH``, so that both halves come from the same window.

A window opened by a ``START`` written in the access phase at clk edge w
holds the feedback edges from about two clk cycles before w to 2^16 cycles
after that, because the Gray total is two flops old when it is sampled. The
model measures the true count over exactly this window.

Phase monitor
-------------

The phase monitor counts the ``mon_early`` and ``mon_late`` flags of
``phmon``. The detector sets ``mon_early`` when the UP − DN width difference
of a reference cycle lies below 2·t_inv − 20 ps and ``mon_late`` when it lies
above 2·t_inv + 20 ps, and holds each decision until the next cycle decides.
The monitor synchronises both flags through two flops and samples them at
every clk edge, which sees one reference cycle in two. A window is
``PMON_WINDOW`` samples long (1024, or 10.24 µs, after reset). At its end
``PMON_EARLY`` and ``PMON_LATE`` take the two counts, ``EARLY`` and ``LATE``
say whether either is not zero, and ``OUTSIDE`` is set until it is cleared,
so software can leave the monitor running continuously and poll or take the
interrupt on ``OUTSIDE``.

The locked width difference follows the tuning voltage, so in lock the
counts stay at zero only where the pump balances inside 2·t_inv ± 20 ps. The
lock window bench finds that in the lower part of the tuning line at tt and
ff_cold and in its upper part at ss_hot. Elsewhere the loop still locks and
lock is declared, but one count runs near the window length, as on band 2 at
ss_hot, where the pump locks far below 2·t_inv. A count of a few samples
points to jitter near a window edge.
