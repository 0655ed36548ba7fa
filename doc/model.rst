Loop model
==========

The model (``model/``) is an event-driven C++ simulator of the loop around the
Verilated controller (``rtl/``). Its block parameters come from the model
bench, which fits every block on transistors at the corner and writes one
parameter file. The logic bench reads the committed parameter sets in
``model/params/``, which ``make params`` writes from the model bench's fits.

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
     - corner of the fits (tt, ss_hot, ff_cold)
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
     - incremental gain near lock: slope of net charge a cycle against the
       reference-to-feedback offset over ±20 ps, as a share of Iup
   * - ``up_delay``, ``dn_delay``
     - 1 each
     - PFD input edge to the start of each source's current (s)
   * - ``tau_up_on``, ``tau_up_off``, ``tau_dn_on``, ``tau_dn_off``
     - 1 each
     - first-order time constants of each source's rise and fall (s)
   * - ``q_up_pulse``, ``q_dn_pulse``
     - 1 each
     - charge that each source delivers in one reset pulse, reference and
       feedback in phase (C)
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
     - UP − DN width differences at which the early and late flags of the
       monitor and lock windows change (s)
   * - ``noise_offset_hz``, ``noise_vco_dbc``
     - j each
     - free-running oscillator phase noise at each offset (typical only)
   * - ``noise_cp``, ``noise_cp_corner``
     - 1 each
     - pump output noise current density at the locked duty (A²/Hz) and its
       flicker corner (Hz) (typical only)
   * - ``noise_ref_dbc``
     - 1
     - reference buffer phase-noise floor at the PFD input (dBc/Hz) (typical
       only)
