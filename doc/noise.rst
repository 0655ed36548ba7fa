Noise estimate
==============

ngspice has no periodic noise analysis, and its devices are silent in a
transient run. Every phase-noise and jitter figure of hushspur is therefore an
estimate, made from sensitivities that transients measure and from device noise
that ``.noise`` gives with the circuit frozen at points of its cycle. The noise
bench (``benches/noise.py``) makes the five noise keys of the model's parameter
file at typical, and the model shapes each source by its loop transfer and
integrates the jitter. The arithmetic lives in ``hushspur/noise.py`` and has
its own tests.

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
  gives wrong results there.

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

Charge pump
-----------

The pump is frozen in four states at the lock voltage and at the given code,
with its bias block: UP on, DN on, both on and both off. ``.noise`` gives the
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

Results at typical
------------------

Schematic, hand run of ``python3 benches/noise.py --corner tt --run RUN
--t-pfd-ps 164.5 --t-inv-ps 39.3 --band 4 --vtune 0.555`` (t_PFD and t_inv
from the pump bench at typical, pump code 24), 166 CPU seconds, at commit
722f667, which added the bench. All figures are estimates.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Oscillator frequency in the kick runs
     - 5.799 GHz
   * - ISF rms (differential, normalized)
     - 0.55
   * - Slow tail time constant
     - 9.9 ns
   * - Frequency moved by DC current into both tank nodes
     - 29.8 kHz/µA
   * - L(100 kHz), L(1 MHz), L(10 MHz)
     - −76.5, −99.4, −129.6 dBc/Hz
   * - Common-mode share of L(1 MHz)
     - 0.96
   * - Pump noise current, white
     - 3.12 pA/√Hz
   * - Pump flicker corner
     - 98.5 kHz
   * - Reference buffer edge jitter
     - 83 fs rms
   * - Reference floor at the PFD
     - −162.6 dBc/Hz

Up to about 10 MHz the oscillator is dominated by slow common-mode current.
At 100 kHz about four fifths of it comes from the bias block's beta
multiplier, which the 30:1 tail mirror passes on, and the rest from the tail
mirror's own diode and the PMOS pair. The common-mode sensitivity turns it
into frequency, so L(1 MHz) lies about 10 dB above the oscillator's
−110 dBc/Hz budget. A low-pass filter on the tail mirror's gate line would
cut most of it above its corner. The loop suppresses the oscillator below its
4 MHz bandwidth, so the jitter suffers far less than L(1 MHz).

Limits of the estimate
----------------------

The kick runs take 80 steps a cycle. A kick's response measured at 100 and
at 200 steps a cycle differed by 1.4 %, so the sensitivity reads about 3 %
low here, or about 0.3 dB. The slow tail is fitted with one time constant over
about 20 ns, while the DC check settles more slowly, so offsets below 1 MHz
are the least certain part (L(1 MHz) moved by 0.7 dB between runs at 100 and
at 80 steps a cycle, with 30 and 20 cycles after the last kick).

The frozen points hold the tank nodes and the varactors' capacitance, so
voltage noise on the varactor gates does not reach the estimate. A separate
``.noise`` run of the four gate voltages, weighted by their measured tuning
gains, puts that part at about −109.7 dBc/Hz at 1 MHz at typical, mostly the
varactor bias divider against its bypass (hand runs recorded at commit
78102b8; their command is not recorded). The devices are also taken as one
cyclostationary source, so the two halves of the pair cancel in part; summed
one by one they read about 4 dB higher at 1 MHz. Both are left out of the
figures above, so the oscillator's L(1 MHz) is nearer −106 dBc/Hz than the
−108.6 dBc/Hz that the bench prints. The jitter row keeps a wide margin
either way.
