Noise estimate
==============

ngspice has no periodic noise analysis, and its devices are silent in a
transient run. Every phase-noise and jitter figure of hushspur is therefore an
estimate, made from sensitivities that transients measure and from device noise
that ``.noise`` gives with the circuit frozen at points of its cycle. The noise
bench (``benches/noise.py``) makes the seven noise keys of the model's
parameter file, and the model shapes each source by its own loop transfer and
integrates the jitter. The model bench runs it at every corner, as two jobs of
its worker pool beside the other fits: the oscillator and the pump at the
controller's own band, code and lock voltage once the trim is known, and the
reference buffer and the divider, which need no other fit, from the start.
The arithmetic lives in ``hushspur/noise.py`` and has its own tests.

Oscillator
----------

We follow Hajimiri and Lee's method (A General Theory of Phase Noise in
Electrical Oscillators, IEEE Journal of Solid-State Circuits, 1998). The
oscillator runs at its 5.8 GHz point (band and tuning voltage from the model
bench's tables, the tuning line held stiff), biased by the bias block and
loaded by the prescaler at divide by 4, the LO buffer and its mixer loads.

Impulse sensitivity
  Two transients get the same 20 triangular charge kicks of 20 fC, 2 ps wide,
  five cycles apart, taking turns between outp and outn and visiting the
  phases of the cycle out of order. The second run's kicks have the opposite
  sign. Half the difference of the two runs' zero crossings is then the
  response to the kicks alone, and the oscillator's own slow start-up cancels.
  Each kick's response is fitted as a lasting phase step, an amplitude
  transient that fades in two to three cycles, and a slow tail shared by all
  kicks. Crossings within a cycle after a kick, or inside its pulse, are left
  out. The steps of the outn kicks are those of outp kicks half a cycle
  later, since the pair is symmetric, so the 20 kicks give 20 samples of
  outp's sensitivity, to which a Fourier series of five harmonics is fitted.
  Kicks of 10 and 20 fC left the same step to within 0.1 fs, so the response
  is linear at this size.

Slow tail
  After a kick the phase keeps drifting for 10 ns and more. The time constant
  fits the varactors' AC-coupled gates: a change of amplitude moves their mean
  voltage, which relaxes through the 19 kΩ feeds. The tail has nearly the same
  size at every phase, so it adds to the mean of the common-mode sensitivity
  and acts on slow noise only, below about 1/(2π·τ). A DC current into both
  tank nodes checks it. Two runs with ±20 µA at 0.591 V differed in frequency
  by 0.70, 0.91 and 1.11 MHz at 10, 16 and 23 ns, still rising slowly, where a
  kick fit at the same voltage predicts 1.11 MHz once settled. The bench
  observes 20 cycles after the last kick so that the tail's time constant is
  fitted at all.

Device noise
  The cycle just before the middle kick is sampled at 16 equally spaced
  points. At each point, outp and outn are held by voltage sources at their
  values there, and ``.noise`` gives the differential and common-mode noise
  current into them from 1 kHz to 100 GHz. Nodes behind AC couplings (the
  varactor gates, the prescaler and LO buffer inputs) sit at their rest bias
  in these points. ``.noise`` runs on the default sparse solver, because KLU
  gives wrong results there. The same points give the varactor gates' noise
  (below).

Sum
  For each of the two currents, the sensitivity at each point is multiplied
  by the square root of the noise density there, and the product is expanded
  in harmonics of the carrier. Harmonic n takes the density at n·f0, and
  harmonic 0 the density at the offset itself, so flicker noise reaches the
  phase through the sensitivity's mean. The slow tail enters with a
  first-order roll-off at its time constant. Then
  :math:`L(\Delta f) = \sum_n |c_n|^2 / (2 (2\pi \Delta f)^2)`.

The ISF rms printed by the bench is the differential sensitivity normalized to
the tank's differential charge swing, that is the capacitance a kick sees
times the differential amplitude. An ideal LC tank gives 0.707.

Varactor bias
-------------

The varactors' gates face the tank through coupling capacitors and are biased
through 19 kΩ feeds, the high pair from vdd and the low pair from a divider at
0.7 vdd with its bypass capacitor. A voltage on a gate moves its varactor's
capacitance as the tuning line does, so the feeds' and the divider's thermal
noise is frequency noise, which the frozen points above cannot see because
they hold the tank nodes.

Tuning gain of each gate
  The bench finds the gates in the oscillator's netlist (the gate of every
  device with ``rfmode=1``), so a changed oscillator is measured as it is.
  Two runs at the lock point drive 3 µA into each gate in turn, 10 cycles a
  gate, the second run with the opposite sign. Half the difference of the
  runs' zero crossings is the phase that the currents caused, and half the
  difference of each gate's mean voltage over every cycle is what caused it.
  A least-squares fit of :math:`\Delta\phi = 2\pi \sum_k K_k \int
  \Delta v_k\,dt` gives each gate's gain :math:`K_k` in Hz/V. Since every
  gate's own voltage is read, the fit needs no settling and the current's
  share that leaks to the other gates is accounted for.

Noise
  At each frozen point a chain of controlled sources forms
  :math:`\sum_k K_k v_k`, and ``.noise`` of that node gives the frequency
  noise density :math:`S_f` in Hz²/Hz, with the correlation of the two low
  gates through their shared divider kept. The 16 points are averaged, and
  :math:`L(\Delta f) = S_f / (2 \Delta f^2)` becomes the key
  ``noise_varactor_dbc``. The oscillator's free-running figure
  ``vco_pn_1mhz_dbc`` is the sum of this curve and the tank's
  (``vco_pn_tank_1mhz_dbc``).

Charge pump
-----------

The pump is frozen in four states at the lock voltage and at the controller's
code, with its bias block: UP on, DN on, both on and both off. ``.noise`` gives the
output noise current of each. In lock the UP source is on for
t_PFD + 2·t_inv and the DN source for the last t_PFD of that, once every
5 ns. Each gated source folds its noise from every harmonic of the reference
onto the baseband, and its slow noise reaches the baseband with its duty
squared. The UP and DN currents share the bias, so their noise is
correlated. The correlation follows from the state with both on, and the
ratioed pump cancels most of the shared slow noise, since
Idn·t_PFD equals Iup·(t_PFD + 2·t_inv). The baseband density from 1 kHz to
20 MHz is fitted as a white floor with a flicker corner, which gives
``noise_cp`` and ``noise_cp_corner``.

Reference buffer
----------------

The buffer is driven as in the loop (a bench driver, 100 fF of wire and 50 Ω
of pad) and loaded by the PFD and the reference divider. Charge kicks at its
inner node and at its output, at 10 instants spread over the rising edge, give
the shift of the output's crossing per unit charge. Two copies of the circuit
in one deck take the kicks with opposite signs, so they share one time grid
and the solver's timing error cancels in their difference. At the same
instants of an unkicked edge, the input and both nodes are held, and
``.noise`` gives the two nodes' noise currents weighted by their
sensitivities. Half the integral of that density over the edge is the
variance of the edge time, and with one independent edge a reference period
the floor is :math:`(2\pi f_{ref} \sigma)^2 / f_{ref}`. The reference source's
own noise is left out.

Divider
-------

The PFD sees the feedback edge through the counters' retiming flip-flop
(clocked by the prescaler's output) and three inverters. A bench driver at the
prescaler's mean output rate, seven cycles a feedback edge, clocks the
counters, which drive the PFD with its reference input held low and carry
their other loads. Charge kicks at the flip-flop's output and the three
inverter outputs, at 8 instants from 40 ps before the clock edge to 40 ps
after the feedback edge, give each node's sensitivity, with two copies in one
deck as for the reference buffer. At the same instants of an unkicked edge
every inner node of the counters is held at its level, because the
flip-flops' dynamic nodes have no DC solution of their own, except the kicked
nodes and those that reach them through a transistor's channel, so that every
device driving a kicked node stays free. The weighted density then gives the
edge's variance as for the reference buffer, and ``noise_div_dbc`` is the
floor of one independent edge a reference period.

The flip-flop's output floats from the clock's fall until the edge, so its
sensitivity is already large when the window opens. Its noise in that phase
is taken at the first point's density for half a clock period and added, and
the bench fails if it exceeds a tenth of the variance. The prescaler's CML
stages are left out, since the bench driver stands in for them.

Sum
---

The model adds seven sources, each shaped by its own transfer to the output
phase (:math:`L` is the open loop, :math:`N` the modulus, :math:`Z` the
filter's transimpedance).

.. list-table::
   :header-rows: 1

   * - Source
     - Key
     - Transfer
   * - oscillator tank
     - ``noise_vco_dbc``
     - :math:`1/(1+L)`
   * - varactor bias
     - ``noise_varactor_dbc``
     - :math:`1/(1+L)`
   * - charge pump
     - ``noise_cp``, ``noise_cp_corner``
     - :math:`Z \cdot 2\pi K_v/s \cdot 1/(1+L)`
   * - reference buffer
     - ``noise_ref_dbc``
     - :math:`N L/(1+L)`
   * - divider
     - ``noise_div_dbc``
     - :math:`N L/(1+L)`
   * - R2, R3
     - (the filter's own values)
     - their transfers to the tuning line times :math:`2\pi K_v/s \cdot 1/(1+L)`

Results at typical
------------------

From the model bench, ``signoff sim signoff/hushspur.toml model --corner tt
--samples 0 -j 2`` at commit 63b1ed5: the noise fits on the schematic of the
oscillator, bias, divider and reference buffer, with pfd and cp from their
extraction, at the controller's band 4, code 31 and 0.538 V, and then the
model on that run's fits. All figures are estimates.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Oscillator frequency in the kick runs
     - 5.794 GHz
   * - ISF rms (differential, normalized)
     - 0.564
   * - Slow tail time constant
     - 22.0 ns
   * - Frequency moved by DC current into both tank nodes
     - 48.3 kHz/µA
   * - Gate tuning gains, high pair (outp, outn)
     - −99.5, −44.6 MHz/V
   * - Gate tuning gains, low pair (outp, outn)
     - −118.4, −130.2 MHz/V
   * - Sum of the gate gains, against K_VCO at the lock point
     - −392.7 against 453.4 MHz/V
   * - Free-running L(100 kHz), L(1 MHz), L(10 MHz), every source
     - −78.0, −105.8, −130.2 dBc/Hz
   * - of which the tank's sources
     - −78.4, −108.1, −132.1 dBc/Hz
   * - of which the varactor bias
     - −89.3, −109.6, −134.8 dBc/Hz
   * - Pump noise current, white, and its flicker corner
     - 3.48 pA/√Hz, 72.2 kHz
   * - Reference buffer edge jitter and floor at the PFD
     - 82.5 fs rms, −162.7 dBc/Hz
   * - Divider edge jitter and floor at the PFD
     - 222.5 fs rms, −154.1 dBc/Hz
   * - Jitter, 10 kHz to 100 MHz
     - 0.278 ps
   * - CPU time of the noise fits
     - 188.1 s (oscillator and pump) and 165.8 s (reference and divider)

Each source's part of the closed-loop phase noise at 5.8 GHz
(``phase_noise.csv`` of the same run, in dBc/Hz) and its share of the
jitter's variance:

.. list-table::
   :header-rows: 1

   * - Source
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - Jitter share
   * - oscillator tank
     - −128.7
     - −120.9
     - −130.2
     - 0.100
   * - varactor bias
     - −139.7
     - −122.4
     - −132.9
     - 0.072
   * - charge pump
     - −111.8
     - −112.7
     - −122.2
     - 0.640
   * - reference buffer
     - −133.4
     - −132.2
     - −141.5
     - 0.007
   * - divider
     - −124.8
     - −123.6
     - −132.9
     - 0.052
   * - R2
     - −140.0
     - −122.5
     - −129.3
     - 0.097
   * - R3
     - −145.2
     - −127.7
     - −134.1
     - 0.031
   * - total
     - −111.5
     - −111.0
     - −120.2
     - 1

The varactor bias adds as much as the tank at 1 MHz, so the free-running
oscillator lies at −105.8 dBc/Hz, about 4 dB above its −110 dBc/Hz budget.
Inside the 3.8 MHz bandwidth the loop suppresses it, and the pump's noise
current sets two thirds of the jitter's variance. The divider's edge carries about 2.7
times the reference buffer's jitter, because its small flip-flop and
inverters switch smaller nodes, and both stay minor.

At ss_hot
---------

The same bench at ss_hot (``signoff sim signoff/hushspur.toml model --corner
ss_hot --samples 0 -j 2`` at commit 63b1ed5, band 4, code 24, 0.720 V) gives
a free-running L(1 MHz) of −106.9 dBc/Hz (tank −111.4, varactor bias
−108.8 dBc/Hz) and 0.342 ps of jitter. The pump sets 62 % of the variance and
the divider 12 %, its edge jitter being 430.6 fs against the reference
buffer's 149.5 fs. The specification holds the jitter at typical only, so
the other corners are printed, not judged.

On the widened oscillator
-------------------------

The figures above are on the oscillator before its pairs were widened for
start-up. On the widened one, ``make params`` at commit f50b238 (the model
bench at each corner, pfd and cp extracted, the rest schematic) gives these
estimates at the controller's own lock points:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Lock point (band, tuning voltage, code)
     - 2, 0.463 V, 32
     - 3, 0.708 V, 27
     - 2, 0.625 V, 40
   * - Free-running L(1 MHz), every source
     - −90.2 dBc/Hz
     - −92.0 dBc/Hz
     - −103.9 dBc/Hz
   * - of which the varactor bias
     - −109.8 dBc/Hz
     - −109.0 dBc/Hz
     - −111.9 dBc/Hz
   * - ISF rms, and the kick fit's residual
     - 1.21, 3.3e-5 rad/fC
     - 0.63, 1.6e-6 rad/fC
     - 0.72, 9.7e-7 rad/fC
   * - Jitter, 10 kHz to 100 MHz
     - 0.904 ps
     - 0.514 ps
     - 0.225 ps
   * - The oscillator's share of the jitter's variance
     - 0.92
     - 0.65
     - 0.28

The tank's differential noise now sets the oscillator at tt and ss_hot. At tt
the kick fit is poor, with a residual 30 times that of the other corners and
an amplitude transient of 4.4 cycles, so that figure is the least certain of
the three. The jitter row still holds at tt with 0.6 ps to spare.

Limits of the estimate
----------------------

The kick runs take 80 steps a cycle. A kick's response measured at 100 and
at 200 steps a cycle differed by 1.4 %, so the sensitivity reads about 3 %
low here, or about 0.3 dB. The slow tail is fitted with one time constant over
about 20 ns, while the DC check settles more slowly, so offsets below 1 MHz
are the least certain part (L(1 MHz) moved by 0.7 dB between runs at 100 and
at 80 steps a cycle, with 30 and 20 cycles after the last kick).

The gates are driven in netlist order, and the symmetric high pair reads
unequal gains (−99.5 and −44.6 MHz/V at typical), and at ss_hot the low
pair does (−16.9 and −59.0 MHz/V) while the sum stays near the typical one
(−390.2 MHz/V). The second gate's turn
starts while the first is still relaxing, and we take it that the
frequency's slow response through the amplitude is then shared out unevenly
(not yet checked by a run in the reverse order). The varactor curve
is steadier: with turns of 16 and 10 cycles its part of L(1 MHz) read −109.47
and −109.50 dBc/Hz (hand runs of ``python3 benches/noise.py --corner tt
--t-pfd-ps 198.6 --t-inv-ps 40.0 --band 4 --vtune 0.555``, schematic, with the
bench's changes not yet committed on top of commit 71b8bd2). The sum of the
gains is about 87 % of K_VCO, since part of K_VCO does not pass through the
gates (the varactors' junctions on the tuning line, for one). If a pair's
true split is even, an uneven fit leaves the shared divider's part as it is,
since that goes with the pair's sum, and overstates the feeds' part, which
goes with the sum of the squares. The bias
resistors of the capacitor bank's switches are not in the estimate.

The devices are taken as one cyclostationary source, so the two halves of
the pair cancel in part; summed one by one they read about 4 dB higher at
1 MHz (hand runs recorded at commit 78102b8, their command not recorded).

The divider's estimate starts at the prescaler's output, which a bench driver
stands in for, so the prescaler's CML latches and its CML-to-CMOS stage are
left out.
