Design notes
============

Each entry is a failure met while designing, with its cause and the fix. The
run that showed it is named where it matters. Figures come from a simulation
of the schematic unless an entry says extracted: the PFD and the pump are
drawn (Layout below), and every other block is still a schematic. A hand
run is named by its bench or command, its corner and the commit at which
its figures were recorded here. Its command line is given where it is
known, and an entry says so where the commit is not known.

Loop
----

Behavioural loop locked 240 ps off
  The first behavioural loop (``make loop-behavioural``) settled with the
  feedback 240 ps behind the reference, where charge balance with
  Idn/Iup = 1.2 and t_PFD = 200 ps puts it about 40 ps behind. The XSPICE
  flip-flops of the behavioural PFD kept their default output delays of 1 ns,
  so the reset pulse was 1.2 ns wide. Setting ``rise_delay`` and
  ``fall_delay`` of the ``d_dff`` model explicitly gave a locked offset of
  35 ps.

Whole transistor loop too slow for one run a corner
  The first transistor closed loop, every block on transistors at a step of at
  most 3.4 ps, ran at about 15 CPU seconds a simulated nanosecond at typical
  (the loop bench's whole-core run at tt, recorded at commit 5fca34e: 928 s
  for 60 ns), so 0.8 µs would take over three hours a corner. The PSP model's
  load dominates (about 10 ms an iteration for the roughly 1,000 devices of
  the core). The loop bench therefore takes the specification's two-run
  replacement: a settling run of 0.8 µs with a behavioural oscillator and
  divider fitted at the same corner, and ten reference cycles with every block
  on transistors.

Operating point of the whole loop did not converge
  gmin and source stepping failed and the transient operating point stopped
  on a NaN inside the swallow flip-flop. The divider has no stable DC state
  of its own: the prescaler's latches sit at their metastable point with a
  balanced clock and the TSPC Johnson counter is a loop of inversions. The
  loop decks now give the divider a legal state (``.ic`` on the latch
  outputs and the counter's state nodes), a 1 GΩ shunt on every node and
  looser gmin and iteration limits. The shunt leaks at most 1.2 nA, which
  moves the 22 pF filter by well under a millivolt in a run.

First offset of the settling run was 15 ps, not 100 ps late
  The settling run placed its first reference edge from the reference path's
  delay (299 ps, measured in the open transistor run) and an assumed 30 ps for
  the feedback driver. The driver into the PFD and 60 fF of wire takes about
  115 ps, so ``step_ps`` read 70 ps. The estimate is now 115 ps, measured at
  typical. Both runs print the first offset that the PFD actually saw.

Correction judged the wrong way at ff_cold
  The transistor run at ff_cold first judged its correction by the edge
  offset, which moved from −100 ps to −113 ps in ten cycles. The tuning line
  had risen 30 mV from its preset (0.713 V) while the oscillator started, so
  the oscillator began fast and the offset kept drifting for four cycles
  while the DN pulses pulled the line down by 120 mV. The bench now judges the
  correction by the tuning line's move against the sign of the first offset,
  and prints both. The same start-up shift is 15 mV at typical. It comes from
  the varactors' charge under oscillation, which C3 and C_port share before
  C2 takes it up.

Oscillator
----------

First tank ran at 7.9 GHz
  The capacitance needed was underestimated (0.8 pF a side against 1.48 pF).
  Larger varactors and a fixed MIM capacitor across the tank fixed it.

Band overlap too small
  The varactors covered only 1.33 to 1.46 band steps, so adjacent bands
  overlapped by 0.41 to 0.46 of a spacing. The varactor was widened from 44
  to 54 µm with the coupling capacitors and the bank's least bit rescaled.

Varactor orientation gave a negative K_VCO
  With the varactor gate on the tuning line, frequency fell as vtune rose,
  which the pump's polarity cannot use. Source and drain now sit on vtune and
  the gate faces the tank through the coupling capacitor.

LO buffer outputs latched to the rails
  A cross-coupled latch between the two inverter chains won over the first
  stage, which swung only 0.3 V at 5.8 GHz. The latch was removed and the CML
  stage AC-coupled and biased at 0.75 vdd, which also brought the duty cycle
  from 44 to 62 % back to 49 to 52 %.

LO buffer duty cycle 18 % at ss_hot
  The 3/6, 6/12, 12/24 µm inverter chain was too slow at the slow corner. A
  resized chain gives 51.5 %.

Tail is not a true current source
  At 1.2 V the VCO's tail sits near 0.1 V in oscillation, so the swing sets
  the current. The mirror ratio was cut from 40 to 30 so that it caps the
  current at tt and ff_cold. VCO power is 2 to 3.5 mW.

Real prescaler lowered every band by 2.2 %
  Its 290 fF input coupling drives about 75 fF of clock gates. The fixed tank
  capacitor was trimmed from 263 to 231 fF.

Oscillator close-in noise 1.4 dB over its budget after the tail low-pass
  With the tail low-pass in, the model bench read L(1 MHz) = −108.6 dBc/Hz at
  typical (whole CI run at 7e55570). About two thirds of it came from a slow
  tail of the impulse response (19.6 ns): an amplitude change moves the
  varactor gates' mean voltage, which relaxes through their 19 kΩ feeds. Three
  attempts, each a hand run of a copy of the noise bench
  (``benches/noise.py``) at tt on the schematic, recorded at commit 78102b8.
  The PMOS pair at twice minimum length gave −99.4 dBc/Hz, because its
  capacitance doubled the impulse sensitivity. The feeds cut to 4.9 kΩ gave
  −111.4. The same feeds with a 975 kΩ and 4 pF low-pass behind the low
  varactors' bias divider, shorted while the start-up timer runs, gave −111.0
  from the bench, and the varactor gates' voltage noise that the frozen-point
  estimate cannot see adds −117.7, so −110.1 dBc/Hz in all. Feeds at 2.4 kΩ
  cost swing and gave −110.6. The third attempt was taken out again: with the
  4.9 kΩ feeds the tank's swing at ss_hot fell from 0.89 V to 0.75 V (band 6
  at 0.67 V), and the model bench's oscillator ramps, which start from a kick
  of about the old swing, no longer settled within 3 ns (hand runs of the
  model bench's fits at ss_hot, recorded at commit 78102b8). The oscillator is
  back at −108.6 dBc/Hz, and the next try must keep the swing at ss_hot, for
  example lower flicker in the PMOS pair without attempt 1's capacitance.

Noise estimate blind to the varactor gates' bias noise
  The frozen-point estimate holds the tank nodes and freezes the varactors, so
  voltage noise on the varactor gates never reaches it. A separate estimate
  (oscillator at rest, ``.noise`` of the four gate voltages weighted by their
  measured gains of 233 and 183 MHz/V) puts it at −109.7 dBc/Hz at 1 MHz on
  the present oscillator, mostly the varactor bias divider's 12 nV/√Hz against
  its 0.6 pF bypass (hand runs at tt on the schematic, recorded at commit
  78102b8; their command is not recorded). Together with the bench's −108.6
  dBc/Hz the oscillator sits near −106 dBc/Hz. The estimate also takes the
  devices as one cyclostationary source, so the pair's two halves cancel in
  part; summed one by one they give −104.9 dBc/Hz. Neither is in the noise
  bench yet.

Divider
-------

First prescaler never divided cleanly
  Latch outputs swung 40 to 180 mV. The latch gain was about 1, a clock buffer
  gave only 0.17 V into 100 fF, and tail, clock and data transistors stacked
  three deep had no headroom at 1.14 V. The clock transistors are now the
  latch tails, the data pairs run at gm/ID about 9 for a gain of 2, and the
  loads are 740 Ω.

Gated latch never forced low
  The force current's mirror gate sat on a node that nothing sourced current
  into, so the prescaler stuck at divide by 4. The gate now ties to the ibias
  diode.

CML-to-CMOS converter too slow at ss_hot
  About 250 ps, so the prescaler output reached only 0.8 V at 7 GHz and
  corrupted the modulus control. A 0.4 mA tail, a 6 µm PMOS, one 5/10 µm
  inverter and an input taken from the first master latch fixed it.

Modulus-control loop too slow
  mc passed through three inverters. It now comes straight from the swallow
  flip-flop, sized to drive the line, to the prescaler's run switch.

Division ratio read 28.004 and 29.003
  The clock lines' DC level settled over about 4 ns through 10 kΩ. A separate
  150 µA clock-bias diode, 1.5 kΩ bias resistors and a 380 fF decoupling
  capacitor settle it within one fb period. The narrower diode then had to be
  set back to 0.686 V to keep 7.5 GHz at ss_hot.

Pump, PFD and filter
--------------------

First PFD reset pulse was 520 ps
  Gates in this kit take 60 to 90 ps at the fanouts involved, so the reset
  delay chain was removed and the clear path upsized (reset NAND 4x, output
  NAND 2x). t_PFD is now 164 ps at tt, 223 ps at ss_hot and 124 ps at
  ff_cold, the last below the 150 ps aim (open).

Cascode bias left N3 at 20 mV
  The first wide-swing bias starved the mirror reference and Idn/Iup swung
  ±20 % over the window. The two bias diodes were resized from a DC sweep.

Finger width changed the mirror ratio
  N1 drawn as 32 fingers of 7.4 µm gave Idn/Iup of 1.70 where 1.48 was meant.
  Every mirror device now uses 5 µm fingers.

Ratio error 5.3 % at ss_hot (open)
  At code 63 with the output at 0.3 V the DN cascode runs out of headroom and
  Idn falls 4.8 %, and at vdd − 0.3 V Iup falls 3.3 %. The pump bench reads
  ratio_error_pct 3.87 at tt, 5.29 at ss_hot and 4.25 at ff_cold. Longer
  cascodes flattened the window to about 2 % but slowed turn-on to 1 ns. The
  fix in view is a cascode bias that follows the code.

Pump turn-on slower than t_PFD (open)
  With source switching, the cascode's source node recharges at every turn-on,
  which takes 390 to 610 ps. UP and DN are similarly slow, so the spur still
  meets its limit by about 17 dB, but the ratio's premise of a current that
  follows the switch within t_inv does not hold yet.

Preset divider sagged 20 mV
  The first preset string moved 18 to 23 mV under 100 µA of test current and
  its C2 switch was 134 Ω at ss_hot. A 210 Ω string and wider switches give
  9 to 11 mV and 42 to 62 Ω.

Pump switching slower than the reset pulse
  The first pump took 390 to 610 ps from its input edge to half its current,
  longer than t_PFD at every corner, so the loop saw an incremental gain of
  0.88 of Iup at typical. The drain nodes p1d and n1d were recharged by the
  source's own current at each turn-on and drained into the output after
  turn-off, and the mirror gate lines dipped. Each cascode gate is now kicked
  off through a MIM capacitor from its switch gate and held at its bias while
  the source is on; a source settles 19 to 66 ps after its switch gate's edge
  (hand runs of the pump bench at tt, ss_hot and ff_cold on the schematic,
  recorded at commit 29fbf09).

PFD reset width depended on the reference's lead
  Near lock the later pulse got about 0.3 ps shorter for each picosecond of
  reference lead below about 60 ps, because the reset NAND saw both inputs
  mid-swing, and that showed up in the pump's gain. The reset NAND is now
  driven through two-inverter edge buffers.

Pump bench's in-phase run was not in phase
  Only the reference went through refbuf, so the feedback arrived 184 ps
  early in the deck that measures t_PFD and the pulse charges. The feedback
  now passes a copy of the reference path.

Pump bench ran each transient twice
  A ``.tran`` line together with ``run`` in the control block doubled the
  bench's CPU time. The bench now takes 216 to 280 CPU s a run, against
  511 s before.

I_test read 0.002 µA
  The hold logic of the kicked cascodes ignored up_test, so the UP source
  stayed off in the trim mode. An AOI21 hold gate now takes up_test.

Keepers loaded vcn at low codes
  With 1.2 µA on vcn at code 8, the always-on keepers pulled it down. They are
  now gated off while the hold switches conduct.

Pump gain fell to 0.75 with the first resized filter
  With the filter of the first resize, which left out the C1 plate and relied
  on the pump's own output capacitance (about 0.25 pF on the new pump), the
  gain read 0.75 to 0.77 of Iup at every corner against 0.97 (tt) and 0.93
  (ss_hot) with the old filter. The cause is not confirmed; 0.6 pF added at
  the pump's output did not restore it in one run (0.71). The filter has its
  C1 plate (0.5 pF) back, and the pump bench prints the gain at every corner.

Phase margin 46° at typical with the first filter
  The exact linear loop (``sizing/loop_filter.py``) gave 45.9° at typical and
  42.7° at ss_hot for the first filter, which explains the settling run's
  36 % overshoot. The shunt capacitance at the pump's node was about 2.5 pF
  against the 1 pF planned: the C1 plate, the old pump's output (0.55 to
  1.1 pF), the C3 plate, the wires and the varactors. The filter is now C1
  0.5 pF, R2 7 kΩ, C2 26.4 pF, R3 2 kΩ with no C3 plate, for 62.4° at
  typical (``python3 sizing/loop_filter.py --run RUN --out
  sizing/loop_filter.csv``, whose table was committed at 48e9460).

One-run tone measurement of C_port off by up to 90 %
  The varactor gate feeds settle over about 15 ns and push more current into
  the port than a 10 mV tone does, so a single run read 0.41 to 0.96 pF at one
  point. Each point now runs twice with opposite tones and only the
  difference is used.

Spur 11 dB worse with no C1 plate
  The first resize left out the C1 plate and set R3 to 1 kΩ, and the spur at
  typical fell to −55.5 dBc with the old pump. Once the new pump's output was
  down to 0.25 pF, C1 came back at 0.5 pF and R3 went to 2 kΩ (−68.2 dBc at
  typical, hand run of the pump bench at tt, recorded at commit 29fbf09).

Pump gain 0.87 of Iup at ss_hot
  The pump bench read pump_gain 0.868 at ss_hot (hand run, recorded at commit
  78102b8). With 0 V probes on both cascode drains the UP charge rose 1.10 Iup
  for each picosecond of offset and the DN charge rose 0.22 Iup with it, while
  the PFD's widths followed the offset one to one. Neither source sits at its
  DC current during a pulse. The UP current peaks at 440 to 525 µA and decays
  to 260 µA (209 µA at DC), because p1d charges towards p1s through the
  conducting mirror while the source is off and the kick brings it only part
  way back. The DN current runs near 450 µA (298 µA at DC), because the
  unbypassed ibias line rises 20 to 26 mV in every DN pulse. The DN charge
  then grows with the time that the UP source runs alone. A bypass on ibias
  alone (0.5 to 6 pF) raised the gain to 0.92 to 1.18 but moved the locked UP
  − DN width far below 2·t_inv, so the UP excess and the DN excess must be cut
  together. The pump now has 1 pF of MIM on ibias and a 36 fF MIM kick to p1d
  from a small inverter of its own on up_on: 0.927, 0.996 and 1.073 at ss_hot,
  tt and ff_cold, with ratio error 4.61, 3.46 and 4.03 % (hand runs of the
  pump bench at the three corners, recorded at commit 78102b8). A larger kick
  (78 fF with 2 pF on ibias) reached 0.99 at ss_hot but starved short UP
  pulses when cold (7 fC in phase at ff_cold against 92 fC for DN). Drain
  holds starved the UP source (40 µA), and kicks from the switch nodes drove
  n1d below ground (DN up to 594 µA).

Bias
----

PTAT mirror far off
  icp came out at 55 µA for 37.5 because the PTAT mirror's drain sat at 0.7 V
  against 0.19 V on its reference, and weak-inversion DIBL turned 2.4:1 into
  4.2:1. A cascode holds the drain at the reference's voltage.

Supply sensitivity 3.5 %
  The beta multiplier's second branch followed vdd through DIBL. A cascode
  pair brought the current's spread over 1.14 to 1.26 V to 0.5 %.

Start-up slowed to 0.4 µs
  Longer output mirrors doubled the gate capacitance on the reference line.
  A 16-unit master diode carrying 25 µA brought start-up back to 0.23 µs.

Measurement code
----------------

Two wrdata layouts confused
  A file of two vectors in ngspice's paired layout has the same width as one
  of three vectors with a single scale, so a garbled input passed silently.
  The layout is now an explicit argument, checked against a header line when
  one is present.

Reference path and monitors
---------------------------

fcount read 101 for 100 at typical
  The gate synchroniser's flip-flops had no clear and came up high at the
  operating point. clear now resets them.

fcount read 101 for 100 at ss_hot
  The falling-edge flop at the end of the gate synchroniser gave the second
  stage half a clock period to settle. At ss_hot that stage falls slowly
  (245 ps after the clock rises), so at gate close the flop missed its setup
  and one extra whole pulse reached bit 0. The guess written here first, a
  partial pulse at the opening edge, was wrong: the waveforms showed 101 whole
  pulses, the extra one at the closing end. A latch open while the clock is
  low now takes the flop's place, which gives a whole period (sync falls
  180 ps before the next clock rise at ss_hot). A first latch of four stages
  counted right but left only 90 ps, so the closing path was cut to two
  stages. Hand runs of ``benches/fcount_short.py`` at ss_hot read 101 before
  and 100 after; ``benches/fcount_long.spice`` read 5568 for 5568 at ff,
  125 °C, 1.26 V and at ss_hot, twice 200 ns apart (schematic; 70 and 56 CPU
  minutes). These runs were recorded at commit cf71d17.

phmon flags never changed
  A plain RC low-pass filtered the 170 ps DN pulse away. The rppd now slows
  only the falling edge, with a PMOS reset and a smaller capacitor.

phmon edges moved with the sampler's setup time
  TSPC samplers had 40 to 80 ps of setup and hold that depended on the data
  edge and broke the order of the four window edges. A cross-coupled NAND
  arbiter with an SR latch decides which edge came first.

phmon window centre off by 16 ps
  The centre replicates the pump's t_inv inverter and its load. When the
  pump's inverter changed, the replica load was re-trimmed from 2 to 1.25 µm.

Lock window missed the locked offset with Idn/Iup 10 % off
  With Idn/Iup 10 % high the model locked with the reference 113.8 ps ahead at
  tt, above the lock window of 24.4 to 101.1 ps, so lock was never declared
  (hand run of the logic bench on the committed sets, recorded at commit
  78102b8). The window was 2·t_inv ± 40 ps with its centre tracking t_inv, but
  the pump locks where its charges balance, which follows t_PFD and the pump's
  switching and moves 30 to 44 ps for a 10 % ratio change. At ss_hot the lower
  edge (50.8 ps) also lay above the −10 % offset. The lock branches' UP
  resistors are now 2 µm (lower edge, was 6.45 µm) and 26.5 µm (upper edge,
  was 19.65 µm), sized on the model's locked offsets at Idn/Iup 0.9, 1.0 and
  1.1 at every corner: edges 4.5 to 140.9 ps (tt), 20.9 to 181.7 ps (ss_hot)
  and −2.0 to 106.4 ps (ff_cold) in offset, at least 14.6 ps outside the ±10 %
  offsets (hand runs at the three corners, recorded at commit 78102b8; their
  command is not recorded). A first try at 3 µm and 25.5 µm left 9.1 ps at
  ss_hot. The monitor window is unchanged. The model bench's offset sweep now
  runs from 2·t_inv − 110 ps to 2·t_inv + 80 ps, since the old sweep no longer
  crossed the edges and the fit stopped.

Locked offset moves with temperature
  Parameter sets fitted at tt and 1.2 V at 125 °C and −40 °C (hand runs of the
  model bench, recorded at commit 78102b8; the sets are not committed) put the
  pump's locked offset at 44.7 ps and 118.9 ps against 76.8 ps at 27 °C, while
  t_inv and t_PFD barely move. The lock window holds the nominal ratio at both
  temperatures, but Idn/Iup −10 % at 125 °C and +10 % at −40 °C fall outside
  it. Those sets are not committed, so no case of the logic bench runs them
  yet.

Loop model
----------

Matrix exponential took 95 % of the model's CPU
  The first lock runs spent almost all their time in the matrix exponential
  of the filter's state between events (a profile of the model program on the
  hand-written test parameters). With the pump currents carried in amperes
  beside voltages, the matrix norm was about 1,000, so each call needed twelve
  squarings. The currents are now carried as the voltage rate they give on
  C1 (volts a nanosecond) and the exponential is a Padé-13 form, which cut a
  lock run on both channels from 0.62 to 0.23 CPU s.

Tuning line driven through the rails when the loop closed
  The model took the pump's level once, at turn-on, so the first pulse after
  the trim, which can last a whole reference period, drove the tuning line to
  −0.05 V and 1.1 V. Each current now falls to zero at its rail and is
  sampled again every 20 ps outside the window that the pump bench measured.

Model and settling run on different oscillators
  In the whole CI run at ss_hot the loop bench read ``model_error_pct``
  62.6 %. The model ran on the model bench's oscillator table, which puts
  5.8 GHz at 0.4132 V, while the settling run's behavioural oscillator puts
  it at 0.4252 V (1,104 ppm apart at the preset), with C_port 0.588 pF
  against 0.711 pF and a divider delay of 632 ps against the settling run's
  158 ps feedback driver. The loop bench now hands the settling run's own
  oscillator, C_port and feedback delay to the model, which starts from the
  same preset. Attempt 1, this change alone, offline on the ss_hot settling
  run that the CI run saved: 63.2 %, so the oscillator was not the cause
  (recorded at commit 78102b8; its command is not recorded).

Model's pump balanced 27 ps late
  The model's pulse windows came from each source alone at code 24 and
  vdd/2, and at the step's code 14 and 0.425 V it balanced at 72.5 ps
  against the settling run's 45.7 ps, with no first-pulse effect, while the
  transistor pump's first two pulses after enable carry 42 and 20 fC more UP
  charge than a steady one. The model now takes an optional table of net
  charge against offset at one code and the extra charge of the first pulses
  after enable, and fits each cycle's window to it. Attempt 2, a table from a
  deck like the model bench's gain fit (pump into a voltage source): 47.8 %,
  because that deck gave −32 fC a cycle at −56 ps where the settling run's
  own pump gave about −19 fC. Attempt 3, a table from the settling run's own
  pump, filter and reference path with the oscillator held at 5.8 GHz and
  its phase stepped (20 offsets): 28.8 %. Attempt 4, the same deck with
  six held cycles and ten offsets, as committed: 24.7 % offline, and 24.75 %
  in a whole loop bench run at ss_hot (2,393 CPU s, recorded at commit
  78102b8).
  Offline at tt the committed deck reads 21.4 % against 29.5 % before.

Pump balance drifts for a microsecond after enable
  With the charge table, the model follows the settling run within 3 ps to
  cycle 40 at ss_hot and then locks at 20.6 ps, while the settling run
  creeps to 45.7 ps by cycle 160 with its tuning line within 0.5 mV of
  lock. Filter leakage (24 nA) is too small to explain it. Held at +31 ps,
  the pump's net charge falls by 0.077 fC a cycle and is still falling at
  cycle 30: the bias lines take up the kicked cascodes' charge over several
  hundred nanoseconds after enable, so the balance moves by about 0.4 ps a
  cycle, and the table holds the balance of the cycles in which it was
  measured. Measuring the drift to its end needs about 160 held cycles
  (about 750 CPU s a corner), beyond the loop bench's budget. The row stays
  open with four recorded attempts.

Charge deck stopped on a time step at a reference breakpoint
  Held-offset variants of the pump charge deck stopped with "Timestep too
  small" at the reference source's breakpoints (127.77 ns and 157.77 ns),
  with or without the current-sense source and with minbreak set. The
  committed sweep deck runs through at ss_hot and tt; the bench fails if the
  stop meets it at another corner.

Noise estimate
--------------

Every figure here is an estimate from kick-measured sensitivities and
``.noise`` at frozen bias points on the schematic, from hand runs of
``benches/noise.py`` at tt while the bench was built (recorded at commit
ce448d0), since ngspice has no periodic noise analysis.

A kick across a zero crossing spoiled the sensitivity fit
  The ISF read 2.35 rms instead of 0.55. A 2 ps kick that overlapped a zero
  crossing had the crossing counted before the kick, and phases visited in
  order made the fit ill-conditioned. Crossings inside a kick are now left
  out and the phases are visited out of order.

Solver timing noise swamped the reference buffer's edge sensitivity
  Separate decks for the positive and negative kicks differed by 30 to 150 fs
  from the solver's own time grid, against responses of a few hundred
  femtoseconds. Both copies of the buffer now sit in one deck and share one
  time grid, so the solver's error cancels.

A short kick at the buffer output turned its edge back
  A −4 fC, 1 ps kick gave one copy 34 crossings and the other 33. The kicks
  are now 2 fC and 5 ps wide, and only the first crossing after each source
  edge is used.

Every frozen operating point needed gmin stepping
  48 frozen points took 33 s. With ``noopiter`` and 16 points instead of 24
  the result moved by under 0.01 dB.

Kick responses over a few cycles missed the slow tail
  A kick goes on moving the oscillator's phase for 10 ns or more through the
  tail's common-mode current, which carries most of the flicker up-conversion.
  The tail is now fitted with 20 cycles watched after the last kick, and a DC
  current of 20 µA into both tank nodes moved the frequency by 1.11 MHz, as
  the fitted kicks predict.

Oscillator close-in noise 10 dB over its budget
  The first estimate gave L(1 MHz) = −99.4 dBc/Hz against the plan's
  −110 dBc/Hz for the oscillator. About 81 % of the slow common-mode current
  at 100 kHz came from the bias block's beta multiplier through the 30:1
  tail mirror. The tail mirror's gate is now fed through an rppd and
  cap_cmim low-pass, shorted by a timed switch at power-up so that the
  oscillator still starts inside the bias budget.

Logic
-----

Both-edge feedback count wrapped
  Two 12-bit counters of the feedback's edges, added into a 13-bit total,
  wrapped inconsistently. The total is now kept modulo 2^12 on both sides of
  the Gray hand-off. Found by reading the code before the first simulation.

Reset test read unknown outputs at 1 ns
  A reset asserted through the variable's initial value makes no edge, so 11
  outputs read unknown. The testbench now asserts reset after time zero.

Lock declared from a stale count
  Under NO_RESTART, a 1.28 µs count taken before a loss of lock could declare
  lock again. The count now restarts at a loss of lock.

G0 too high
  A trim constant of 3600 gave 5.3 MHz on the hand-written test parameters
  and 6.3 to 6.6 MHz on the first typical fit. G0 now comes from the model's
  trim constant on the typical parameter set (``g0_model``).

Bandwidth 1.6 MHz after a trim at ss_hot and a run at ff_cold
  Trimmed on the ss_hot set and run on the ff_cold set at 5.8 GHz, the kept
  band 4 holds the channel only at 0.333 V, where K_VCO is 250 MHz/V, and
  the trimmed code 13 gives 1.60 MHz (logic case ``trim_hot_run_cold_5g8``).
  Three attempts, each with the same swap in the model (hand runs of the
  logic bench, recorded at commit 78102b8). Keeping band and code gave
  1.60 MHz. A retrim on the kept band gave code 19 and 2.16 MHz, because the
  trim measures K_VCO between vdd/3 and I_test·R2 above it, where band 4
  averages 400 MHz/V. A whole calibration again chose band 5 and code 20 and
  gave 3.55 MHz, but nothing in the controller starts it, since no input
  tells the logic where the tuning line sits in lock and the locked offset
  moves only 7 ps. Choosing another band at ss_hot does not help, because
  the swap moves the lock point down by about 0.39 V. The case changes
  process as well as temperature, which a chip does not do after its trim;
  with one process (tt sets fitted at 125 °C and −40 °C, not committed) all
  four trim-and-run cases hold 4.03 to 4.34 MHz. What would hold it is a
  comparator pair on the tuning line that restarts calibration as a loss of
  lock does, which needs two new controller inputs. The case stays a listed
  miss.

Model bench
-----------

Oscillator barely starts at ss_hot
  From a 5 mV start, band 4 at 0.28 V needs about 13 ns to reach full swing,
  and from a kick at 0.2 V bands 4 and 7 decay. The bench starts each
  tuning ramp at its top from a charge kick. The oscillator itself is not
  mended yet, and the item is listed.

A large ``.ic`` across the tank left 63 mA in the coil
  The swing overshot to 1.35 V and the varactor feeds moved 40 mV off bias
  for tens of nanoseconds. A charge kick replaced it.

Varactor feeds lag a tuning ramp
  At 75 mV/ns the varactor gate feeds lag by about 0.1 V, which the fit now
  removes with each cycle's mean gate voltage. The varactors' own model
  states also drift the frequency by about 25 MHz over 40 ns, so short fit
  windows read about 0.3 % low; that drift is not corrected.

Switching bands inside one transient
  The bank's nodes were disturbed for several nanoseconds after each switch,
  so each band now runs alone.

Divider drive doubled
  The differential swing was applied to each side of the prescaler's input.

R2 is not fully lumped
  A lumped fit of the filter missed by 4.4 % at 300 MHz because of R2's
  spread capacitance, so the two-port fit stops at 30 MHz (about 1 %).

Model and settling run locked 32 ps apart
  The first comparison at typical read ``model_error_pct`` 23.3 %: the model
  locked at 86.5 ps, the settling run at 54.4 ps (hand run of the loop bench
  at tt, recorded at commit 29fbf09). The model's balance comes from pulse
  charges measured with each source in its own pump, in phase, at code 24; a
  sweep of the joint pump at the step's code and voltage balances at 70.5 ps.
  The transistor pump's first pulse after enable is also weak (25 fC against
  the model's 42 fC), and its DN source sinks 5 to 14 µA for several
  nanoseconds after each pulse. Scaling the model's DN pulse charge by 0.96
  and 0.92 gave 12.5 % and 17.7 % in model-only runs, which shows where the
  gap lies but is no fit. The fix in view is to fit the pulse windows to the
  joint pump's charge against offset at the step's code.

Model bench over its CPU budget
  The model bench took 974, 672 and 811 CPU s at tt, ss_hot and ff_cold in the
  whole CI run against 600 s a corner. Attempt 1 cut what costs time without
  moving a fitted key: the port deck's ten static pins share one high and one
  low driver (port 239 to 151 CPU s at tt, C_port within 0.03 %), the divider
  runs at 14 steps a cycle of its top rung (87 to 43 CPU s, delay within 0.1
  %), and the reference buffer takes 10 kicks and the frozen sweeps 5 points a
  decade (reference part 32 to 21 CPU s, floor within 0.1 dB). The bench then
  took 732 CPU s at tt and 615 at ff_cold against 847 and 673 unchanged, side
  by side on a loaded machine (hand runs of the model bench at tt and ff_cold,
  recorded at commit 78102b8). Attempt 2, KLU: no gain above the 10 to 20 %
  scatter of side-by-side runs, and oscillator band 0 failed its operating
  point at typical without dynamic gmin stepping. Attempt 3, coarser steps and
  shorter runs: the port at 6.8 ps took as long under error control, a port
  window shorter than 50 ns or a single run of the pair moved C_port by 4 % or
  more, the pump sweep at 40 ps moved the balance by 8 ps, kicks at 50 steps a
  cycle moved L(1 MHz) by 3.5 dB, and 8 ns tuning ramps moved K_VCO by up to 5
  % at ss_hot. None of these was kept. The full C_port set at three voltages
  and two frequencies moved to ``make cport``; the bench keeps the 20 MHz and
  60 MHz figures at the lock point. What is left at tt (oscillator ramps about
  200 s, port 150, kicks 115, pump gain 75, pump codes 50) is at its accuracy
  limit as tested; the next step would put both runs of each pair into one
  deck on one time grid.

Whole CI run
------------

Pulse fits failed on the reworked pump
  The model bench's first-order rise fit stopped with "the current does not
  rise" at every corner (``make params``, recorded at commit 9fef078). The
  kicked cascodes put a glitch on the pump's output at each switching event,
  down to −0.8 mA for about 20 ps before the current rises, so the samples
  between 5 % and the peak ran through negative values. The rise is now the
  last unbroken run above 5 % that ends at the peak, a rise faster than the
  saved step is taken as half a step long, and the fall is measured from the
  settled level rather than the glitch's peak. The glitch's charge stays in
  the measured pulse charges.

Lock window's early edge not crossed at ss_hot
  The model bench's offset sweep ran from 62 ps below 2·t_inv, and at ss_hot
  the lock flag's early edge lay below it once t_PFD had grown to 275 ps. The
  sweep now starts 85 ps below 2·t_inv.

Model locked outside the lock window at ff_cold
  With pulse charges taken from each source alone, the model locked with the
  reference 75.8 ps ahead at ff_cold, past the fitted window's 72.5 ps edge,
  while the joint pump balances at 63.5 ps, so lock was never declared. The
  DN pulse charge in the parameter file is now the one that balances the UP
  pulse at the joint pump's measured offset.

Mismatch samples stopped on the pump bench's in-phase check
  Six of eight samples stopped because the reference path and its copy
  differed by up to 17 ps against a bound of 0.1·t_inv (4 ps). t_PFD is the
  pulses' overlap and t_inv the inverter's own delay, so the bound is now a
  quarter of t_PFD, and the skew is printed (``in_phase_skew_ps``).

Loop bench timed out at tt and ff_cold
  With the model comparison's fits beside its two runs, and the machine also
  running parameter fits, the loop bench had not finished after 40 minutes.
  It is now allowed 60.

Layout
------

pSD short of the PMOS gates
  The kit's deck reported 58 of pSD.i (pSD must enclose a PMOS gate by
  0.30 µm) on the first pfd. The pSD was drawn 0.18 µm around the active, the
  rule for plain diffusion. It now covers each PMOS island by 0.30 µm.

Metal areas under the minimum
  M2.d (0.144 µm²) fell on the tracks of nets with one terminal in a row, and
  M1.d (0.09 µm²) on a drain column of a 0.5 µm device. Tracks are lengthened
  to the minimum area and columns to at least 0.48 µm.

Contacts read as contact bars
  744 CntB.h1 errors on cp: contacts of 0.16 × 0.155 µm, which the deck takes
  for bars. On the 2.855 µm fingers of N1c the contact centres fell off the
  5 nm grid, and each edge was snapped alone. Centres are snapped first now.

Supplies shorted through two capacitor trunks
  LVS stopped with vdd and vss shorted. The bottom plates of the bypass
  capacitors above and below the rows dropped their trunks at the same x, and
  the two trunks met over the rows. The script now refuses any two trunks of
  different nets in one column, and each plate's tab slides along its side
  until its trunk has a free column.

Dummies counted as devices
  LVS found two NMOS and four PMOS more in the layout than in the schematic.
  The end dummies had their gate on the off rail and both diffusions on the
  mirror's source net, which is not a shorted device. A dummy's gate now sits
  on the same net as its diffusions, so it is off and dropped.

Via stack against a trunk
  M3.b (0.21 µm) between the Metal3 pad of a capacitor's via stack (0.4 µm
  wide) and a trunk one column away. The pad is now as narrow as a trunk.

Switch gates loaded by the routing
  On the first cp, sw_n carried 76.5 fF and sw_p 71.6 fF of extracted wiring
  against the 20 fF each that the schematic had estimated, with 17.4 fF from
  sw_n to p1d_kick and 13.9 fF to sw_p. The NMOS and PMOS of the control
  gates sat nine rows apart and the kick capacitors above the cell, so these
  nets ran the cell's height. At tt the DN switch gate rose 179 ps after the
  DN pulse began, only 0.85 V at its peak (0.49 V at ss_hot), and the
  in-phase DN charge was 7.1 fC against 73 fC on the schematic (pump bench,
  extracted pfd and cp). The rows now put the switches beside the control
  gates with the outputs at the outer edges, and the kick capacitors beside
  the gates that drive them: sw_n 57.8 fF, sw_p 62.5 fF, cell 76 × 159 µm
  instead of 87 × 190 µm.

Ratio missed on the extracted pair
  The pump bench on the extracted PFD and pump alone gave pump_ratio_drawn
  11.7 %, 15.1 % and 10.5 % at tt, ss_hot and ff_cold. Three causes: the
  extracted reset pulse was 156 ps at tt (117 ps at ff_cold) against 200 ps on
  the schematic with its estimated loads, since the drawn junctions and wiring
  came out lighter than the schematic's estimates, so the target
  2·t_inv/t_PFD + 1 rose to 1.49 to 1.57; t_inv grew from 38.8 to 40.3 ps with
  sw_p's wiring; and N1 in 4.76 µm fingers gave 2 % less current than in
  5.08 µm ones. Three attempts are recorded, all on the
  extracted pair: a t_inv inverter twice as wide (t_inv 35.0 ps at tt, error
  7.6 to 10.6 %); the UP cascode's kick from its own inverter, so that sw_p
  no longer drives the MIM capacitor (t_inv 33.4 ps, 5.4 to 8.9 %); and the
  reset NAND's pull-down cut from 3.5 µm to 2.5 µm, which brings t_PFD back
  to 200, 272 and 147 ps and the target to 1.391 to 1.421 (4.1 to 6.0 %). The
  last one was kept, with N1 in fingers of 4.81 µm (N1/N3 = 1.443):
  4.72 %, 4.81 % and 4.79 % (``signoff sim signoff/pfd_cp.toml pump`` at each
  corner). The rest is the pump's own spread: Idn/Iup moves by −3 to +4.5 %
  over the tuning window and the codes, so the margin is thin.

Extracted PFD faster on the reference side
  With the ratio met, the pump bench's lock search on the whole extracted
  loop found the pump balanced with the reference lagging (−41 ps at tt) and
  equal UP and DN widths, and an incremental gain of 2.07 of Iup. In phase,
  the PFD's UP output rose 30 ps before DN and stayed 20 ps longer, because
  the reset NAND sat among the feedback side's rows: qup_sharp and clear_n
  crossed the cell, and qdn carried 14.6 fF against 8.1 fF on qup. The reset
  NAND is now split between the halves, each taking the devices of its own
  input. Its pull-down went back up to 3 µm to keep t_PFD at 198, 272 and
  147 ps, and pump_ratio_drawn reads 4.37 %, 4.89 % and 4.80 %.

Multi-finger devices against single fingers
  Magic writes every finger as its own transistor, so the extracted pump has
  525 transistors against the schematic's 54, and the pump bench's in-phase
  deck took 73 CPU s against 23 s with the fingers merged. The kit's PSP model
  gives a multi-finger device about 7 % less gate capacitance than the same
  fingers as separate devices (an 20 µm NMOS: 83.1 fF against 89.1 fF at
  1 GHz), so the two forms differ: at tt the pair gave t_inv 40.3 against
  46.5 ps and t_PFD 156.5 against 177.9 ps, and the ratio error 11.7 %
  against 12.2 %. The benches simulate the merged form, which is how the kit
  and the schematics write a multi-finger device.

Pump's charge in lock moved by the drawn p1d
  With the PFD symmetric, the extracted pump still balanced with UP and DN
  about as wide as each other (−2.0 ps at tt, −5.2 ps at ff_cold) and an
  incremental gain of 1.74 and 1.67 of Iup, where the schematic pump had
  balanced at a width difference of 62 ps with a gain of 1.01. In phase the
  UP source gave 88 fC against 68 fC on the schematic for a switch pulse only
  6.5 ps wider: the drawn p1d carries 130 fF of wiring (47 fF of it to p1s)
  besides its junctions, so the surplus that P1 leaves on it while the source
  is off, and that drains into out at turn-on, is larger than the 36 fF kick
  was set for. The kick is now 108 fF: gain 0.80, 0.67 and 1.06 of Iup and
  width difference 26.8, 68.0 and 11.9 ps at tt, ss_hot and ff_cold (pump
  bench, extracted pfd and cp). 72 fF gave 1.12 and 1.37 at tt and ff_cold.
  The gain stays more than 10 % below Iup at tt and ss_hot, which is listed.

Lock-window sweep short of the late edge at ss_hot
  The model bench stopped at ss_hot with "phase monitor, lock_late: the flag
  changes 0 times over the sweep". With the drawn PFD, the lock window's late
  edge sat at 2·t_inv + 78 ps, at the end of the sweep (2·t_inv + 80 ps). The
  sweep now runs to 2·t_inv + 120 ps.

Settling run's step under 100 ps
  The loop bench at tt with pfd and cp extracted gave step_start 93.5 ps: the
  run starts with the reference 100 ps late, and the drawn pump locks with the
  edges 1.75 ps apart where the schematic pump locked 45 ps apart. At 150 ps
  late the whole CI run gave 80.0 ps at ss_hot, where the settling run's first
  offset comes out about 50 ps short of the start (the feedback driver is
  slower than its typical delay), and the loop bench stopped at tt and ff_cold
  because its charge sweep (38 ps ahead to 196 ps behind the first offset) no
  longer crossed the charge balance. The run now starts 200 ps late and the
  sweep runs 352 ps past the first offset: steps of 193.8, 129.6 and 229.0 ps
  in the whole CI run at 3e3dd8c. The first run above, 100 ps late, gave
  model_agreement 103.4 % against 21.2 % on the schematic pump (hand run of
  ``signoff sim signoff/hushspur.toml loop --corner tt``, recorded at commit
  c81d4a4).

Monitors
--------

Phase sweep stopped on its first reading
  The model's phase-monitor sweep stopped with "width difference step beyond
  1 ns". With the pump off and the oscillator held, the first cycles after
  reset sit wherever the divider's phase left the feedback edge, up to a
  whole reference period from the reference. The sweep now sets the width
  difference in up to four kicks of the reference, and a kick that moves it
  earlier is limited to 2 ns, so that the next reference edge never falls
  before the model's present time.

Frequency monitor runs took 88 CPU s a corner
  Twelve windows of 2^16 clk cycles on the typical set took 88 CPU s of the
  model's run (``build/model/hushspur_model model/params/tt.txt``), because
  every interval between events took a matrix exponential even with the
  filter preset and the pump off. In that state the currents only decay, so
  the state is now stepped in closed form. The whole run took 6.1 CPU s, and
  the lock runs' waveforms came out identical.

Phase-monitor edges on the wrong basis
  Read against 2·t_inv ± 20 ps, the parameter file's ``phmon_mon`` at tt
  (41.9 and 77.1 ps, with t_inv 39.1 ps) would put the monitor 16 and 21 ps
  low. Those edges are input offsets, which the model needs for its own
  flags, while the detector and the window are stated on the UP − DN width
  difference at the PFD outputs, which the drawn PFD puts a skew away from
  the offset. The model bench now maps the model's flag changes to width
  differences through the gain deck's own cycles before it compares them
  (Loop model, What the phase monitor measures).

Phase monitor off its window in width difference
  The model bench gives ``phasemon_edge_error_ps`` 10.25, 20.83 and
  12.58 ps at tt, ss_hot and ff_cold against 10 ps (``signoff sim
  signoff/hushspur.toml model`` at each corner, commits f16b6cb at tt and
  ed9a2e7 at the other two, pfd and cp extracted). The flags change at width
  differences of 72.2 and 109.9 ps against 62.0 and 102.0 ps designed at tt,
  111.6 and 156.8 against 96.0 and 136.0 ps at ss_hot, and 51.4 and 82.2
  against 38.8 and 78.8 ps at ff_cold, so the window sits high at every
  corner. phmon times the rising edges of UP and DN, and its branches were
  trimmed in the phmon bench, which runs the schematic PFD. On the drawn PFD,
  UP falls 27.3 and 14.9 ps after DN at the charge balance at ss_hot and
  ff_cold (``pfd_fall_skew_at_balance_ps``), and about 21 ps at tt and 26 to
  30 ps around the monitor window there (the tt run's gain deck, read by a
  hand script before the bench printed the figure). The skew adds to every
  width difference but not to the rise difference that phmon sees. The phmon
  bench at tt (``benches/phmon.spice`` run by hand, recorded at commit
  443fcee, 449 and 486 CPU s) puts
  the monitor edges at 51.45 and 90.05 ps with the schematic pfd and cp
  (t_inv 38.75 ps, centre 6.75 ps below 2·t_inv) and at 73.65 and 113.0 ps
  with their extraction included instead (t_inv 41.65 ps, centre 10.0 ps
  above), so the drawn pair moved the window up by about 21 ps. The rise-basis edges are 71.1 and 112.2 ps at
  ss_hot and 33.2 and 61.3 ps at ff_cold. Not repaired here: either the PFD's
  outputs fall together again, or phmon's monitor branches are trimmed on the
  extracted PFD, where the skew's spread over the corners (about 12 ps at the
  balance) takes most of the ±10 ps.

Lock window placed at one lock voltage
  At ss_hot the band search can keep band 2 for 5.8 GHz, where the tuning
  line locks near 0.41 V, while the pump, loop and model benches all locked
  on band 3 near 0.71 V, where the lock window held. The lock window bench
  (``signoff sim signoff/hushspur.toml lock_window --corner ss_hot`` at
  d58bb28, pfd and cp extracted) puts the pump's balance at an UP − DN width
  difference of 24.4 ps at 0.3 V, 48.0 ps on band 2 at 0.406 V and 95.2 ps
  on band 3, against phmon's lock_lo edge at 52.1 ps. lock_early was
  therefore high in every locked cycle at the low end of the tuning line, and
  the controller never declared lock. The slope comes from the pump: in a
  locked pulse both sources are still turning on, and their turn-on charge
  depends on the voltage across them, so the balance rises by about 16 ps for
  every 100 mV at ss_hot, 12 ps at tt and 8 ps at ff_cold. lock_lo had been
  placed around the locked offsets at Idn/Iup ±10 % at one lock voltage.

  Its DN reference branch was lengthened from 15 to 23 µm first, which moves
  lock_lo by 8 to 10 ps a µm and gave margins of 40.2, 54.4 and 16.2 ps at
  tt, ss_hot and ff_cold (phmon at 433db7d); walks of the edges alone at 22
  and 27 µm at ss_hot gave −20.8 and −71.9 ps. At the crossings (``signoff
  sim crossings/hushspur.toml lock_window`` at f96b284 with phmon at
  433db7d) that left 7.8 ps at ff_hot, where the balance at 0.3 V is
  −15.4 ps, and 0.2 ps at ff_wcs, where the balance at vdd − 0.3 V reaches
  lock_hi at 144.5 ps. lock_lo's branch went to 26 µm and lock_hi's from
  26.5 to 31 µm, and the same bench at 8d071f8 gives 64.4, 83.9 and 37.2 ps
  at tt, ss_hot and ff_cold, and 102.7, 28.2, 56.8 and 27.4 ps at ss_cold,
  ff_hot, ss_bcs and ff_wcs. The monitor window did not move, so the phase
  monitor still counts a lock that sits far from 2·t_inv, such as band 2 at
  ss_hot.

Loop bench stopped on the balance table
  CI's whole run at 823bb14 stopped the loop bench at every corner with
  ``KeyError: 'balance'``. The loop bench writes its step parameters through
  the model bench's ``parameter_file``, and its fit at the loop's own lock
  point has no sweep across the tuning line. That set now carries no balance
  table (fa35619); in CI's run at c3c3556 the loop bench ran to its end at
  all three corners. The same run at 823bb14 also stopped the model bench at
  tt after its 30 minutes: with the gain sweep from −110 ps to 2·t_inv +
  170 ps, the balance runs and the fine passes at the far lock edges it took
  1,803 and 1,815 CPU s at ff_cold and ss_hot, and the whole run 6,502 s.
  The loop bench's step set now takes phmon's edges from the gain deck's
  brackets, since its step run holds every controller pin (c3c3556: 2,409 to
  2,464 s a corner against about 3,300 s). The model bench's pool starts the
  chain that ends in the gain deck first (e974fd7), and a mismatch sample of
  the pump bench, where only the spur row is judged, leaves out the
  conventional copy, the tristated hold, the filter's transfer and the spur
  analysis (e974fd7). CI's run at e974fd7 took 5,429 s: the spec check
  3,490 s (model bench 1,462 to 1,551 s a corner, pump samples 372 to 487
  CPU s against 619 to 720), and the fault r2_tenth stopped the model bench
  at ff_cold in its balance sweep at 0.3 V, where the railed code 63 put the
  balance between the two sweeps allowed; later sweeps now go between the
  nearest cycles of opposite charge, up to four (dbc4064, unit tests only).

Fine runs of the monitor's flags alone
  To save time the model bench refined only mon_early and mon_late, taking
  the lock edges from the gain deck's brackets (c3c3556). At ff_cold
  mon_early's span never closed: held at 29.1 ps from enable the flag read
  late, and reached from 20.5 ps it read early at the same 29.1 ps and the
  same width difference, so each pass moved the span back (CI's run at
  c3c3556). Ten warm-up cycles in place of two changed no reading (hand run
  of the model bench at ff_cold on the same commit with that change). phmon's
  decision near its edge hangs on the offsets of the cycles before it. The
  fine runs take the four flags in turn again, lock_early's cycles first, as
  at 823bb14, where every span closed at the three corners.

Power by block
--------------

Prescaler over its power budget in the loop
  The power bench reads the prescaler at 7.20 mW at tt and 9.29 mW at
  ff_cold against its budget of 7 mW (``make power`` at 027b8b0, every block
  on transistors, pfd and cp extracted). The pending list had 7.23 mW at
  ff_cold from an earlier run that it does not name. The divider bench feeds
  the prescaler an ideal 50 µA bias and a 0.8 V peak-to-peak sine through
  100 Ω, while in the core it takes the bias block's ipresc and the
  oscillator's own swing, and its latches have no tail transistor, so the
  clock swing steers their current. Which of the two raises it has not been
  measured, and nothing is mended yet.

Committed parameter sets fitted on the schematic pump
  The model program on the committed sets (``model/params/*.txt``, fitted at
  cc6bf0b) gives 3.44 to 3.50, 2.98 to 3.49 and 3.60 to 3.68 MHz after trim
  at tt, ss_hot and ff_cold, where the model bench of the CI run at 3e3dd8c
  gave 4.58 to 4.66, 4.10 to 4.79 and 4.47 to 4.58 MHz on its own fits. The
  ss_hot set is under 3 MHz at 5.8 GHz. A fresh ``--params-only`` fit at
  ss_hot matched the committed set in every line but the first, which names
  the command. ``make params`` runs the model bench by hand, and a hand run's
  netlist is every leaf of ``analog/``, so its pfd and cp are the
  schematics, while CI's model bench takes them from the merged extraction.
  The fix is a hand-run netlist that takes the extracted pair as signoff
  does, and the sets fitted again. Neither is done here.

Phase monitor on the drawn PFD
------------------------------

The monitor window in width difference sat 8 to 21 ps high at every corner
(Monitors, Phase monitor off its window in width difference). Because the
fall skew that lifts it follows gate delay, we moved the window with a delay
of the same kind rather than with the rppd lengths. The runs below used the
model bench's gain deck (pfd and cp extracted) run alone by hand at each
corner, with t_inv taken from the model bench, and then the model bench
itself.

Baseline in the gain deck alone
  At commit 443fcee the gain deck alone gave the monitor's flag changes at
  width differences of 72.25 and 109.93 ps at tt, 111.55 and 156.81 ps at
  ss_hot, and 51.36 and 82.17 ps at ff_cold, the model bench's own figures
  within 0.05 ps, at about 150 CPU s a corner. The deck steps the offset by
  7 ps and fits each flag change half-way between two cycles, so every edge
  that the row reads carries up to 3.5 ps of that step.

Sensitivities
  Five phmon instances on one extracted pfd and cp, the offset stepped by
  2.5 ps, compared on the rise difference that phmon times. A 1.25 µm pmos
  switch replica on the output of each monitor DN reference branch
  (``dn_mon_lo_d``, ``dn_mon_hi_d``) moved the two edges by −12.3 and
  −12.7 ps at tt, −15.1 and −14.9 ps at ss_hot and −9.7 and −9.9 ps at
  ff_cold, and two such replicas by about twice that. Shortening both
  monitor UP rppd by 2 µm moved them by −12.3 and −10.3, −12.6 and −12.5,
  and −9.7 and −9.9 ps. Within the deck's step the two kinds of correction
  spread alike over the corners, so the rppd trim alone would also have
  served. We took the replica because it follows gate delay as the fall
  skew does, and it leaves the rppd branches that set the half widths as
  they were. The extra inputs loaded UP and DN, so this deck's width
  differences sat about 5 ps above the single instance's and were only used
  for the shifts.

Attempt 1, a switch-replica load on each monitor DN reference (held)
  A pmos of 1.1 µm, gate on ``dn_mon_lo_d`` and on ``dn_mon_hi_d``, source,
  drain and bulk on vdd. Scaled from the sensitivities, 1.1 µm gave the
  smallest estimated edge error over the three corners, about 6 ps, because
  the window is wider than 40 ps at ss_hot and narrower at ff_cold, so no
  centre can cancel both ends there. The model bench (``signoff sim
  signoff/hushspur.toml model --corner tt,ss_hot,ff_cold``, commit ddfde8f,
  pfd and cp extracted, 930, 718 and 776 CPU s) gives:

  ========================================  ===============  ===============  ===============
  Figure                                    tt               ss_hot           ff_cold
  ========================================  ===============  ===============  ===============
  t_inv (ps)                                40.99            57.99            29.40
  flag changes, width difference (ps)       64.38 / 102.20   95.17 / 141.76   43.42 / 74.49
  designed edges 2·t_inv ± 20 (ps)          61.97 / 101.97   95.97 / 135.97   38.79 / 78.79
  ``phasemon_edge_error_ps`` (limit 10)     2.40             5.79             4.62
  monitor edges, rise difference (ps)       38.49 / 72.10    57.14 / 98.19    26.28 / 54.21
  lock window, input offset (ps)            24.86 / 157.62   51.53 / 205.61   8.48 / 120.36
  ========================================  ===============  ===============  ===============

  The lock window is the one the gain deck gave at commit 443fcee at every
  corner, since the loads hang on the monitor branches alone. With the gain
  deck alone at 2.5 ps steps the flag changes fall at 58.83 and 100.30 ps at
  tt, 95.50 and 142.49 ps at ss_hot, and 39.24 and 72.58 ps at ff_cold, so
  the finer figure is 3.15, 6.51 and 6.22 ps from the designed edges. What
  is left is the half width, which follows the rppd branches and the fall
  skew's growth with the width difference: 20.7, 23.5 and 16.7 ps at tt,
  ss_hot and ff_cold. In lock the model now reads 0 early and 0 late samples
  of 1024 at 5.6 GHz at ff_cold, where it locks at a width difference of
  44.0 ps, just inside the lower edge. Every other lock reading is still
  1024 early, as the pump locks below the window at those corners.

The phmon bench after attempt 1
  ``benches/phmon.spice`` run by hand at tt (commit ddfde8f) still
  includes the schematic pfd and cp, on which the window now sits low: the
  monitor edges fall at 40.05 and 77.80 ps with t_inv 38.75 ps, the centre
  18.6 ps below 2·t_inv (453 CPU s). With the extracted pfd and cp included
  in its place they fall at 59.65 and 100.10 ps with t_inv 41.65 ps, the
  centre 3.4 ps below 2·t_inv and the half width 20.2 ps (about 540 CPU s),
  close to the gain deck's figures at tt above. The lock edges read 6.55 and
  150.60 ps on the schematic pair and 24.05 and 173.95 ps on the extracted
  one. The bench should include the extracted pair, as the model bench does,
  before it is used to trim phmon again.

Crossings
---------

Entries from ``make crossings`` at commit 741670c (``doc/crossings.rst``)
and the hand runs behind them, recorded at commit d243f80, pfd and cp
extracted and every other block a schematic.

Block decks ran at 27 °C at every crossing
  signoff refused the refbuf deck at ss_cold with "the deck ran at 27 C, not
  -40 C": the divider, fcount, phmon and refbuf decks carried ``.temp 27``
  for hand runs, which overrode the corner's temperature. The line is gone,
  so a hand run takes ngspice's default of 27 °C and a signoff run its
  corner's.

Oscillator stops at ss_cold
  The VCO bench printed no figures at ss_cold (ss, 1.14 V, −40 °C, wcs),
  because the LO buffer never switched in the duty run. A 20 ns run of the
  same deck at band 4 and 0.57 V shows the tank ringing down from its start to
  4 mV peak-to-peak by 10 ns with 0.38 mA in the core, and the tail node at
  17 mV: cold ss thresholds leave the stacked NMOS and PMOS pairs too little
  of 1.14 V. At 125 °C the same run oscillates at 1.15 V with 1.75 mA. The
  oscillator is not changed here, since its start-up is being reworked, and
  the case is listed.

Pump ratio 6.4 and 6.8 % at ff_hot and ss_bcs
  The worst point is code 63 at vdd − 0.3 V, where the bcs rppd has raised
  the bias current (as meant, to hold Icp·R2), so 1.26 to 1.39 mA of DN
  current runs through N1c. Idn rises 5 to 6 % and Iup falls 4 to 5 % from
  0.3 V to 0.84 V. pfd and cp are drawn, so no fix is made in the netlist
  alone, and the case is listed.

Prescaler miscounted at ss_bcs
  At ss, 1.14 V, 125 °C with bcs passives the divider deck read N = 26.91
  and 27.39 at 5.8 GHz, though it divided by 29 at 7.0 to 8.0 GHz. 59.78 µA
  into the bias pin (what the bias block gives there) did not help, and the
  same corner with wcs rppd divided right, so the 2.6 µm latch loads were too
  low in resistance with bcs rppd for the latches to hold a state through a
  5.8 GHz cycle. Loads of 2.9 µm divided right but lowered the deck's highest
  input at ss_hot from 7.5 to 7.0 GHz. 2.75 µm divides right at ss_bcs and
  keeps 7.5 GHz at ss_hot, with the modulus-control loop at 173.3 ps against
  150.4 ps (hand runs of the crossing deck, recorded at commit d243f80).

Logic through the OpenROAD flow
-------------------------------

Reset into the feedback domain short by 2.3 ns
  The first hand run of ``flow/run.sh``, made before the flow was first
  committed, gave a worst setup slack of −2.33 ns at slow, on the
  recovery of ``fb_count.fb_reset.rst_sync_n`` from ``rst_n``. ``rst_n`` was
  then budgeted like the APB inputs (4 ns of input delay against ``clk``) and
  bounded to 2 ns into the ``fb_cnt`` domain, and the bound counts from the
  input delay, so it could never be met. ``rst_n`` is asynchronous to both
  clocks and only enters the two reset synchronisers, so it now sits with the
  phmon flags: no input budget, 2 ns from the port to the first flop, no hold
  check.

APB read path short by 0.24 ns at slow
  With 4 ns of input and 4 ns of output budget, ``paddr`` to ``prdata`` had
  1.8 ns left for the address decode and the read mux, and missed by 0.24 ns
  at slow after repair in the same run. The read data is combinational by
  design (no wait states), so the budgets are now 3 ns on each side, which
  leaves the read path 3.8 ns with the setup uncertainty.

Detailed routing time
  In that first run (35 % utilisation, placement density 0.55, 2 threads)
  the cells gathered in the middle of a 431 um die, the detailed router
  started from 1,102 violations, mostly Metal2 shorts and spacing, and took
  685 s of the flow's 16 minutes. A denser floorplan (50 % and 0.62,
  ``signoff sim signoff/hushspur.toml flow`` at commit 0a7e821) made it
  slower, not faster: it started from 1,178 violations, each of its first
  three passes took about 3.5 minutes against 2.5, one Metal3 spacing
  violation stayed for nine passes, and it took 1,009 s before it ended
  clean. The floorplan was set back to 35 % and 0.55.

KLayout DRC split by rule table
  ``run_drc.py`` with ``--mp=2`` starts one KLayout process for each of its
  46 rule tables, each deriving the layers again (10 to 55 s a table), and
  ran the extra rules beside them; 13 tables had finished after 6 minutes. It
  also asks for 8 threads unless ``--density_thr`` is given. With ``--mp=1``
  the whole main deck ran in one process in 298 s on 2 threads with no
  marker. The extra rules ran for over 7 minutes after that without
  finishing and were stopped. On the GDS of ``make flow`` at commit bbc547e
  a hand run took 273 s for the main rules and 1,050 s for the extra rules,
  both without a marker. With the extra rules run after the main rules in
  the bench, the whole CI run at 490bea0 started the flow bench 32 minutes
  in, the flow took 24 minutes and the main rules 393 s, and the extra rules
  on the larger controller were still running past the 80th minute, with the
  faults and the pair's configuration still to come, so the run was heading
  past CI's 100 minutes. The bench runs the main rules again, and
  ``make flow-drc-extra`` runs the whole deck by hand (listed in
  ``signoff/pending``).

Feedback counter's carry short at slow with the monitors
  With the frequency monitor the feedback counters grew from 12 to 19 bits,
  and the synthesised controller from 3,602 to 6,739 cells. A hand run of
  ``flow/run.sh`` on 4 threads (commit 6ed23ad) reported a worst setup slack
  of −0.01 ns at slow after global routing, on the 4 ns path from
  ``rise_count[1]`` to ``rise_count[18]``: the increment and its Gray copy
  rippled through every bit in one fb cycle. Each count is now split after
  its sixth bit, the upper bits stepping on a carry that a flop flags one
  edge ahead, and the Gray copy is taken from the count one edge later. The
  logic bench gave the same 62 cases and 2 listed misses on the change, with
  every frequency-monitor count equal to the true count.

Frequency monitor's scaling short at slow
  The next hand run (commit 56d0a57, 4 threads) reported −0.04 ns
  at slow after global routing on the clk path from the feedback total
  through the window's subtraction, the multiplication by 15625, the
  rounding and the clipping into ``ppm``, all in one 10 ns cycle. The count
  is now captured at the window's end and scaled in the next cycle, and
  ``BUSY`` stays set until the result is written.

README commands and run names
-----------------------------

make lock failed on a fresh clone
  ``make lock`` stopped after about 50 s on a fresh clone, because the loop
  bench found no extracted pfd. The target built the model alone, which was
  enough until pfd and cp were simulated from their extraction. A dry run of
  every make command of the README in a fresh clone (``tests/test_readme.py``)
  found two more: ``make pump`` built no extraction either, and ``make
  flow-drc-extra`` stopped when no ``make flow`` had run. ``make lock`` now
  builds the model and the extraction, ``make pump`` the extraction, and
  ``make flow-drc-extra`` runs the flow when its GDS is missing. The test
  failed on those three targets before the fix and passes after it.

Hand runs named by folders
  The README and the documents under ``doc/`` named many hand runs by the
  run folder on the machine that made them, which no reader can open. Each
  is now named by its bench or command, its corner and the commit at which
  its figures were added, found with ``git log -S`` and ``git blame`` on the
  text. The history gives only that commit, not the commit the run was made
  on, so the text says "recorded at commit". Where the command line was not
  known, the text says so.

A later edit moved a figure onto the wrong run
  In "Settling run's step under 100 ps" the sentence on the whole CI run at
  3e3dd8c was inserted before "The same run gave model_agreement 103.4 %",
  so the figure read as that CI run's. The history shows that it came from
  the hand run at tt with the reference 100 ps late, and the entry now says
  so.

Stacked pump layout
-------------------

Entries from drawing the pump's mirrors and cascodes as stacks, each checked by
``make extract`` and ``signoff run signoff/pfd_cp.toml`` on the extracted cp.

Cascode outputs left off their tracks
  The first stacked cp extracted with 133 nets against the schematic's 44.
  The row put its source and drain tracks under the top of its tallest
  island, as every other row does, but the cascodes' output columns end at
  the narrower cascode width, below those tracks, so out and vgp reached no
  track. A stack row now deals its tracks out from the top, the nets whose
  columns end highest first, each track under the shortest column of its net.

Two spines in one row
  LVS then found n3d, n5d and n1d joined in one net. The N3 rows held both the
  n3d and the n5d drains on spines, and both spines lay at the same height.
  N5's drains now keep full contact columns, so a row carries one spine.

Spine pads short of the via endcap
  The kit's deck reported 208 of V1.c1 on the spine contacts: the Metal1 pad
  was drawn from the contact's edge and gave Via1 only 0.035 µm of endcap. The
  pad now starts 0.05 µm below the via.

p1d at 35.7 fF on the first stacked cp
  With the stacks alone p1d carried 35.7 fF and n1d 31.7 fF. The holders sat in
  the switch rows, so p1d ran a track beside p3d there and a trunk beside the
  trunk of out, the spine lay 0.87 µm from the Metal2 of the tap rail, and every
  source and output column reached under the spine. Holders in the middle of
  the first mirror row and a 2 µm tap gap gave 24.6 and 20.5 fF, the lowest
  contacts 0.55 µm clear of the spine 21.3 and 18.4 fF, the quiet trunks three
  pitches from all others 19.8 and 15.3 fF, and the cascodes aligned at the top
  of the stack 17.5 and 14.3 fF.

Kicked gates and sw_p heavier on the stacked rows
  Each P1c finger had its own gate pad 2.75 µm below the gate track, and the two
  P1 rows carried g1p's track where one cascode row had, so g1p rose from 56.5
  to 91.5 fF and g1n from 61.6 to 86.1 fF. The top-aligned cascodes and gate
  tracks at twice the pitch brought them to 64.8 and 67.7 fF. The UP kick
  capacitor's sw_p trunk ran 0.56 µm from the DN kick capacitor's sw_n trunk
  for about 34 µm (12.2 fF between them); with the UP capacitor moved 3.5 µm
  aside and the DN capacitor off the N3 row, g1p carries 55.1 fF, g1n 47.7 fF,
  sw_p 56.5 fF and sw_n 51.9 fF.

Pump ratio off its target with the lighter sw_p
  The pump bench on the drawn pair at commit dbddec0 reads t_inv 39.19, 56.05
  and 28.02 ps at tt, ss_hot and ff_cold, about 1 ps below the 40.18, 57.34 and
  28.73 ps of the layout on which N1/N3 was sized (commit 6736b26), and
  pump_ratio_drawn misses 5 % with 5.23, 5.31 and 5.66 %, worst at code 63 at
  vdd − 0.3 V. The pump's DC currents are the same in both layouts, since the
  extraction carries capacitance only. From those currents and the measured
  t_PFD, the ratio stays within 5 % for t_inv of 39.50 to 42.38 ps at tt,
  56.62 to 57.76 ps at ss_hot and 28.66 to 31.29 ps at ff_cold. With the old
  layout and the new holders and clamps, t_inv was 59.6 ps at ss_hot (5.30 to
  5.70 %), so the new schematic had already moved it out of that window. The
  layout is not used to trim t_inv, and the ratio is left to the pump's sizing.

Pump bench on the settled pump
------------------------------

Ripple ramp taken out by a straight line
  The pump bench took the tuning line's residual ramp out of its three ripple
  cycles with a least-squares line. Over whole cycles a ripple correlates
  with time unless it is in cosine phase at the window's start, so the line
  took part of the ripple with it. On a test signal of a 50 µV tone at f_ref
  and a ramp of 2 µV a cycle, the line read the ramp as −1.3 or 12.1 µV a
  cycle and the tone as 49.7 or 47.0 µV, with the tone in sine or cosine
  phase. The ramp is now the move of the cycle mean from the first ripple
  cycle to the last, which a periodic ripple of any shape leaves alone, and
  the same signals read 2.0 µV and 50.0 µV (``tests/test_pump.py``).

Lock search remembers the held offset
  With every reading moved to cycle 10 and later, the lock search's result
  depends on the offset held before it. At tt the first run held 224.3 ps
  (the old first guess, 1.5 t_inv past the path skews) for nine cycles and
  read 7.7, 10.3 and 14.4 fC at 204.3, 224.3 and 244.3 ps, whose line
  crosses zero near 160 ps. The second run held 164.3 ps and read −11.5,
  −4.6 and 0.6 fC at 144.3, 164.3 and 184.3 ps, so the same pump balanced at
  181.5 ps, and at 184.3 ps it gave 3.5 fC less than the first run's line.
  That search's slope, 301 µA, was 1.7 times the slope of the early, late and
  early steps at cycles 41 to 46 (a pump gain of 0.81 of Iup). The rising
  ladder carries each step's history into the next, which the early, late
  and early order cancels to first order; the split has not been measured
  further. Both come from the pump's memory of its own history (the design
  review's first finding on the drawn pair), not from the bench (commit
  db6bd56). The settled pump locked 0.44, 0.91 and 0.08 t_inv past the path
  skews at tt, ss_hot and ff_cold, so the search now starts 0.5 t_inv past
  them. At tt it is then bracketed in one run, balances at 179.0 ps with a
  slope of 214 µA against a gain of 0.83 of Iup, and the bench takes 441
  CPU s instead of 506 s on the shared machine (commit 83aa97c). The figures
  are from ``signoff sim signoff/hushspur.toml pump --corner tt --samples 0
  -j 1`` (the t_inv shares from the same command at ss_hot and ff_cold at
  db6bd56), pfd and cp extracted.

Pump gain at the controller's code
----------------------------------

Time-domain gain read low on the held loop
  The model's own gain, measured on the time-domain loop with the oscillator
  held, read 0.789 of Iup on the hand-written typical set against 0.805 from
  the windows' arithmetic (``model_test pump_gain_time_domain`` at commit
  fad6235 while it was written). Two things caused it. C_port's charge was
  counted as C(v)·v, which is wrong for a capacitance that moves with the
  tuning line, and over four counted cycles the C1 node drifted by a few
  millivolts, which moves the pump's balance through the current shapes,
  because the net charge is the small difference of two pulses of about
  90 fC. The measurement now counts C_port's charge as the integral of its
  capacitance and reads one cycle from the lock voltage. It gives 0.804, and
  a set whose ``pump_gain`` is 0.3 or 1.6 reads 0.299 and 1.599.

The settled pump locks below the lock window at tt
  With the gain deck at the controller's code (16), into the filter at the
  lock voltage (0.538 V) and read from the tenth cycle after enable, the
  model bench at tt (``signoff sim signoff/hushspur.toml model --corner tt``
  at commit d7b73dd, pfd and cp extracted) found the balance at an input
  offset of 21.8 ps and a gain of 1.251 of Iup. The lock window's early edge
  lies at 24.9 ps in the same deck, so the model's loop, which now locks at
  21.8 ps as the transistors do, never asserts ``locked``: both channels ran
  the whole 50 µs, the controller recalibrated after its lock timeout, and
  ``hold_5g6_ps`` read 3.56 ps in the middle of that. The old deck (code 24,
  output held at vdd/2, two warm-up cycles) balanced at about 43 ps, inside
  the window. Nothing in the model was changed for it, since the pump's lock
  offset is the fault (Design review of the drawn pair and the model, DR23).
  The same deck shows that the net charge against offset is not straight
  near the balance: from the tenth cycle on its slope is about 1.9 of Iup
  below zero offset, 1.25 between 2 and 42 ps and 0.91 from 50 to 150 ps. A
  balance in that bend makes the gain depend on where the pump balances.

Charge table from the tenth cycle after enable
  The loop bench at tt (``signoff sim signoff/hushspur.toml loop --corner
  tt`` at commit b9e7a70, pfd and cp extracted) held the offset at
  −195.3 ps up to the tenth cycle after enable and read the table from
  there. The table balanced at 89.6 ps with a slope of 1.06 of Iup, while
  the settling run locked at −2.06 ps, so the model locked at 90.44 ps and
  missed the settling run by 92.9 ps at cycle 155, 48.0 % of the 193.6 ps
  step (51.5 % with the table from cycle 6). The enable pulses against the
  tenth cycle's charge ran +6.8, −24.6, −33.4, −44.0, −32.6, −13.1, −5.0,
  −2.1 and −0.8 fC. The gain deck of the same run, at the same code (17)
  and the settling fit's lock voltage (0.565 V) but reached along a sweep
  from −98 ps, balanced at 25.6 ps. The two decks differ above all in the
  pump's history since enable (ten cycles held at −195 ps against a sweep
  from −98 ps in 7 ps steps, also made with another feedback path), which
  points to a pump that is not yet periodic by the tenth cycle (Design
  review of the drawn pair and the model, DR21). The model cannot agree
  with the settling run until it is.

Gain and pulse decks' CPU time
  Reading from the tenth cycle and driving the filter made the model bench's
  two pump decks longer. The decks that the model bench wrote at tt at
  commit d7b73dd, and copies of them edited back to the old settings (code
  24, output held at vdd/2, two warm-up cycles), were each run alone through
  ngspice on one thread: the gain deck took 191.1 CPU s against 139.4 s, and
  the pulse deck 65.2 s against 33.9 s, 83 s more a corner in all.

Parameter sets refitted with the new gain deck
  The three sets were refitted as ``make params`` fits them, one corner at a
  time (``python3 benches/model.py --corner CORNER --params-only`` at commit
  aa23a7c, pfd and cp from their schematics), and the logic bench was run on
  them (``python3 benches/logic.py --part bench --params`` with the three new
  sets). The settled schematic pump at the controller's code balanced at
  115.6, 205.2 and 85.3 ps at tt, ss_hot and ff_cold, with gains of 0.756,
  1.070 and 0.774 of Iup (codes 16, 13 and 19). At ss_hot the balance lies
  above the lock window's late edge (186.5 ps), so no ss_hot case locked, and
  at tt the lower gain trims to about 2.7 MHz with the controller's G0 of
  1847, which was set on a gain of 1.01. The bench missed 23 of its 62 cases
  (44.3 CPU s), against the 2 listed misses on the committed sets, so the new
  sets were not committed. They wait for the pump that locks at its designed
  offset and for a G0 set again on the typical set.

Periodic pump
-------------

Kicked gates and pump drains left to drift
  On the drawn pump, g1p sat above vdd while the UP source was off, held only by
  a weak keeper, and relaxed through the whole settling run, so the pump did not
  repeat itself from cycle to cycle (see the design review's DR21). Each kicked
  cascode gate now has a clamp to its rail while its hold switch is open, and
  p1d and n1d are tied to p3d and n3d, the same nodes of their diode branches,
  while their own source is off. Each holder is keyed to its source's switch
  path (up_on and dn_gate_n), not to en, so it is off in the trim's UP-only
  state: itest reads 40.06, 38.70 and 41.62 µA at tt, ss_hot and ff_cold both
  before the change (pump bench at commit 83aa97c) and after it (commit
  03550e7). Before, the pump bench read balance_drift_ps 0.83, 3.46 and
  2.41 ps between cycles 10 and 40; after, 0.49, 1.30 and 0.58 ps at the
  codes of G0 1847 (commit 03550e7), and g1p, g1n, p1d and n1d take the same
  off-state level at cycles 10 and 40 to within 1 mV. With the pmos kick and
  G0 1847 the typical pump read 2.58 ps: its settled charge moved 0.25 fC over
  the 30 cycles, read through a slope of 97 µA at code 17, while vcn, which
  carries about 1 µA, still settled by 0.3 mV between cycles 10 and 20 (held
  run by hand). At the code of G0 3530 (32) the same bench reads 0.14 ps
  (``signoff sim signoff/hushspur.toml pump --corner tt`` at commit 31276fd).

Locked width difference short of 2 t_inv
  With the holders and no p1d kick, the drawn pump locked with an UP − DN
  width difference of 58.1, 53.6 and 25.2 ps against 2 t_inv of 78.7, 112.4
  and 56.3 ps at tt, ss_hot and ff_cold (``signoff sim signoff/hushspur.toml
  pump`` at commit 03550e7, at the controller's codes 17, 13 and 21). In the
  in-phase run the UP source gives 6 ps and the DN source 35 ps worth of their
  DC current in a 199 ps reset pulse at tt (pump pair bench, code 24), so both
  sources are still turning on when the pulse ends, and the lock point rests
  on their turn-on transients as much as on the ratio. The attempts, each
  with held-offset runs of the pump, its filter and the still oscillator by
  hand (16 cycles a delay) before the bench:

  - Holders alone, on the old drawing's extraction edited by hand to the new
    schematic (p1d 138 fF of wiring): −48.0 ps at tt with the old pump bench.
    On the same extraction with p1d and n1d set to 15 fF the typical pump
    locked near +21 ps, so the drawing's p1d wiring was part of the error.
  - n1d tied to n3s instead of n3d, so that every DN pulse starts from a lower
    n1d: the net charge fell by about 70 fC a cycle at tt, far past the 20 fC
    that was wanted. The hold level is far too sharp a knob.
  - P3c at half its width, to lower p3d: p3d rose by 35 mV instead, the wrong
    way, and added 18 fC a cycle.
  - A MIM kick on p1d from up_on through a minimum inverter. On the
    hand-edited extraction 12 fF moved tt from −58 to +4 ps of 2 t_inv,
    ss_hot from −162 to −114 ps and ff_cold from −6 to +36 ps. On the stacked
    drawing the kit's smallest MIM capacitor that passes TM1.a (2.6 µm, about
    10 fF) gave +27 ps at tt and +85 ps at ff_cold, and a 6 µm nmos overlap
    capacitor +6.6 and +64 ps, against −21.5 and +25 ps with no kick (codes
    17 and 30). Both move the fast cold pump two to three times as far as the
    typical one.
  - A pmos gate on p1d (source and drain on p1d, gate from up_on through the
    minimum inverter), whose channel forms from p1d at each turn-on. At
    2.5 µm it moved the lock by 18, 18 and 12 ps at tt, ss_hot and ff_cold
    (codes 17, 13 and 21), nearly alike. At 5 µm the pump bench reads 80.96,
    74.07 and 41.88 ps against 80.23, 114.52 and 57.29 ps
    (``signoff sim signoff/hushspur.toml pump`` at commit b6a086c), inside the
    phase monitor's window at tt and ff_cold and 0.45 ps outside it at ss_hot,
    where the lock window (2 t_inv ± 40 ps) holds. At the codes that G0 3530
    trims (32, 25 and 41) the sources' fixed turn-on charge weighs less, and
    the same bench reads 93.9, 98.3 and 67.3 ps against 80.0, 114.3 and
    57.2 ps, inside the window at every corner (commit 19a0e54).

Drawn ratio at the edge after the holders
  Taking out the old p1d kick's driver lightened up_on and moved t_inv down
  by about 1 ps, and pump_ratio_drawn went to 5.23, 5.31 and 5.66 % at tt,
  ss_hot and ff_cold, since the slow hot pump's low end (code 8 at 0.3 V) and
  the fast cold pump's high end (code 63 at vdd − 0.3 V) are 9.6 to 10 %
  apart and leave a window of about 0.2 % for N1/N3. The pmos kick's driver
  put the load back and t_inv rose to 40.07, 57.14 and 28.64 ps; N1 in
  4.805 µm fingers gives 4.46, 4.83 and 4.92 % (``signoff run
  signoff/pfd_cp.toml`` at commit b6a086c), and the pump bench reads 4.44,
  4.86 and 4.95 %. The ratio holds with a margin of 0.05 % at ff_cold.

G0 set again on the measured gain
  With the gain measured on the settled pump at the controller's code, the
  model's trimmed bandwidth at G0 1847 fell to 1.75 to 1.78, 2.17 to 2.53 and
  1.63 to 1.66 MHz at tt, ss_hot and ff_cold (model bench at commit b6a086c),
  since 1847 had been set on a gain of 1.01. Those corners span 1.56 to 1,
  inside the 1.67 to 1 of 3 to 5 MHz, so G0 is now set to centre them rather
  than from the typical set alone: 3530, which trims codes 31, 24 and 37 and
  gives 3.74 to 3.80, 3.57 to 4.17 and 3.58 to 3.66 MHz with phase margins of
  60.6, 61.3 and 60.1° (``make params`` at commit 31276fd). At those codes the
  gains also lie closer together (0.58, 0.69 and 0.52 of Iup against 0.47,
  0.73 and 0.39), since the sources' fixed turn-on charge weighs less at a
  higher current.

Phase monitor's late edge after the pump's repair
  With the periodic pump and G0 3530 the model bench read phasemon_edge_error
  10.56 ps at ff_cold, its late edge 10.6 ps inside 2 t_inv + 20 ps (limit
  10 ps), since t_inv rose by about 0.6 ps with the kick's driver. The edge is
  read to the gain deck's 7 ps sweep step, so a small trim either leaves it in
  the same step or moves it a whole step: the late branch's rppd at 16.25 µm
  gave the same 10.56 ps, and at 16.5 µm 2.97 ps at ff_cold but 11.10 ps at
  ss_hot (``make params`` at commits e649072 and 9a4d613). 16.375 µm is what
  is drawn now.

160-cycle holds of the periodic pump
  One hand run a corner held the pump, its filter and the still oscillator at
  the lock delay for 160 reference cycles (pfd and cp extracted at 19a0e54,
  the controller's codes 32, 25 and 41, one ngspice thread, maximum step
  50 ps; a deck of the pump bench's loop-deck form with g1p, p1d, g1n, n1d and
  the bias lines saved). At tt the net charge of cycles 10 to 159 stayed at
  −0.05 fC and the off-state levels of g1p, p1d, g1n and n1d at 1.1988, 0.9713,
  0.0000 and 0.2252 V to within 0.1 mV. At ss_hot the charge stayed between
  −0.16 and +0.04 fC (g1p 1.1398 to 1.1399 V, p1d 0.9432 to 0.9437 V, n1d
  0.2517 to 0.2523 V), and at ff_cold between 0.11 and 0.19 fC (g1p 1.2596,
  p1d 1.0178, n1d 0.2113 V throughout). Before the repair g1p relaxed from
  1.310 to 1.216 V over the same 160 cycles at tt (the design review's DR21).

Noise budget
------------

Hand runs at tt on the schematic while the varactor and divider sources were
added on top of commit 71b8bd2: ``benches/noise.py`` whole (``--t-pfd-ps
198.6 --t-inv-ps 40.0 --band 4 --vtune 0.555``), or its gate-gain and divider
steps alone through a short script at the same point.

Gate currents of 4 µA moved the two runs too far apart
  With 4 µA into each varactor gate in turn for 24 cycles, the runs' crossings
  drifted 25.7 ps apart, past the eighth of a period within which the bench
  pairs them. The currents were cut to 1.5 µA and later, with 10-cycle turns,
  raised to 3 µA. The fit's residual stays near 0.03 mrad.

The gains of a symmetric pair came out unequal
  The high varactors of outp and outn read −107 and −68 MHz/V with 24-cycle
  turns, −105 and −68 MHz/V with 16-cycle turns after 24 cycles of settling,
  −106 and −61 MHz/V with 16-cycle turns after 8, and
  −104 and −53 MHz/V with 10-cycle turns, while the low pair stayed within
  13 % of each other. The gates are driven in netlist order, so the high_n
  turn starts while the high_p gate is still relaxing. We take it that the
  frequency's slow response through the amplitude is then shared out
  unevenly; a run in the reverse order would check that and was not made. The sum of the
  four gains moved less (−420 to −404 MHz/V, against 456 MHz/V of K_VCO on
  band 4 at 0.55 V in the committed typical set), and the varactor curve at
  1 MHz moved by 0.03 dB between the 16 and 10-cycle turns, so the split was
  left as measured and is listed in Noise estimate, Limits of the estimate.

The divider's frozen points had no operating point
  With only the clock and the path's nodes held, ``.noise`` at the third
  point (clock at 0.90 V) failed gmin and source stepping and then the
  transient start, after 2 minutes of trying: the counters' dynamic nodes
  have no DC solution of their own. Every inner node of the counters is now
  held at its level on the unkicked edge, except the kicked nodes and those
  that reach them through a channel (the retiming flip-flop's stack node),
  and the deck runs in about 4 s.

The retiming flip-flop's output read as uncovered by the kick window
  A 0.25 fC kick there moved the feedback edge by 3.2 ps when the window
  opened 40 ps before the clock edge, since the node floats while the clock
  is low. Rather than widen the window for every node, the noise of that phase is taken at
  the first point's density for half a clock period and added; it is 0.7 %
  of the variance at typical, and the bench fails above 10 %.

Trim across temperature
-----------------------

Model bench stopped at ff_hot on the DN pulse's fall
  The first model bench at the ff_hot crossing (``signoff sim
  crossings/hushspur.toml model --corner ff_hot --samples 0 -j 2`` at commit
  71b8bd2) stopped after its C_port fit with "only 3 samples on the fall". At
  that crossing the DN source's reset-width pulse in the pulse deck peaks at
  377 µA, its fall from the settled level cannot be fitted, and from the peak
  it passes 90 to 10 % in three saved points of the 20 ps step. The fit from
  the peak now takes three points, as the fit from the settled level already
  did (commit d3de9b8). The same run then wrote the ff_hot set with
  tau_dn_off 29.4 ps (732 CPU s in the bench).

No ss_cold set, since the oscillator does not start
  The model bench at the ss_cold crossing (the same command with ``--corner
  ss_cold``, commit d3de9b8) stopped after 2 minutes: "band 2: the swing
  has not settled 3 ns after the kick", with bands 0 and 1 fitted. No
  ss_cold set is committed, so the four ss cases of the logic bench miss with
  "cannot open the parameter file" until ``make params`` runs on the mended
  oscillator.
  To exercise them we ran the logic bench with ``--params`` on a stand-in
  ss_cold set that is not committed: the ss_hot set with the pump currents of
  every code from the attempt's own pump deck, the filter, presets, test
  current and leakage from the model bench's own fits run by hand at ss_cold
  (R2 7.615 kΩ, I_test 39.57 µA), and every band scaled by band 0's
  cold-to-hot ratio (1.0016 to 1.0063 over the tuning window). The four ss
  cases passed at 3.55 to 4.30 MHz and 61.2 to 62.5° (code 24 at both ends),
  but the stand-in's oscillator is a guess, so this shows only that the
  cases run.

Bandwidth 2.76 MHz after a trim at ff_hot and a run at ff_cold
  Trimmed on the ff_hot set and run on the ff_cold set with band and code
  kept, the loop holds 2.86 MHz at 5.8 GHz (band 5, code 28) and 2.76 MHz at
  5.6 GHz (band 7, code 29), with 58.9 and 58.6° of phase margin
  (``python3 benches/logic.py`` at commit f111217, model). Two effects add up.
  The trim at ff_hot lands low, at 3.16 and 3.07 MHz against 3.66 MHz for the
  trim at ff_cold, because the pump's DAC at ff_hot conducts 6.93 µA UP and
  9.27 µA DN at code 0, where the other sets have 0.01 to 0.45 µA UP. The
  trim's test current at code 3 is then 50.16 µA, 3.45 times the DAC's mean
  step at code 24, against 3.09 at ff_cold and 3.10 to 3.14 in tt and ss_hot,
  so the count difference comes out about 12 % too large and the code about
  12 % too small. The pump's gain, which the trim does not measure, is also
  lowest at ff_hot (0.488 against 0.524 at ff_cold). Then, from 125 °C to
  −40 °C at code 28, K_VCO at the lock point falls from 466 to 424 MHz/V and
  Iup·R2 from 2.589 to 2.358 V while the gain rises by 7 %, which takes the
  bandwidth down by 9.5 %. The other way round, trimmed at ff_cold and run
  at ff_hot, the loop rises from 3.66 to 4.02 and 4.05 MHz. Three attempts,
  each on the committed sets with the stand-in ss_cold set:

  - The DAC's code-0 current taken out of every code and out of I_test in the
    ff_hot set (a hand change of the set, not committed): the ff_hot trim
    gives codes 32 and 35 and 3.49 and 3.57 MHz, and the run at ff_cold
    3.22 and 3.26 MHz, so all four ff cases pass (logic bench with
    ``--params`` at commit f111217).
  - G0 3880 instead of 3530 in a copy of the tree at commit f111217: all
    eight cases pass, from 3.01 MHz (trimmed at ff_hot, run at ff_cold,
    5.6 GHz) to 4.78 MHz (the stand-in ss_cold at 5.6 GHz), too near 3 MHz.
  - G0 3970 in a copy of the same tree: all eight cases pass, from 3.09 to
    4.78 MHz, and trimmed at ff_cold and run at ff_hot 4.48 and 4.49 MHz.
    The pump bench on a copy of the tree at commit d3de9b8 with G0 3970
    (``signoff sim signoff/hushspur.toml pump --corner
    tt,ss_hot,ff_cold --samples 0``, pfd and cp extracted) trims codes 36,
    29 and 46 and meets its four rows: spur −53.99, −51.50 and −62.26 dBc,
    pump_ratio 4.44, 4.92 and 4.92 %, pump_centred margin 7.29, 5.55 and
    9.80 ps, balance_drift at most 0.41 ps. The model bench on the same copy
    (``signoff sim signoff/hushspur.toml model --corner tt,ss_hot,ff_cold
    --samples 0 -j 1``) fits a higher pump gain at the higher codes, 0.598,
    0.721 and 0.557 at codes 35, 27 and 42 against 0.576, 0.687 and 0.524 in
    the committed sets, and reads 4.28 to 4.37, 4.14 to 4.83 and 4.21 to
    4.32 MHz at tt, ss_hot and ff_cold. Sets refitted at G0 3970 would
    therefore lift every case by another 4 to 6 %, and the ss cases at
    5.6 GHz, 4.78 MHz on the stand-in, would come to about 5 MHz.

  What would mend it at its cause is a DAC that conducts nothing at code 0 at
  the fast hot end, in the bias block and the pump, which is not part of the
  logic. A trim that takes its first count with the test path on at code 0
  instead of the preset alone would cancel the offset in the count
  difference, but the controller's trim is emulated in the model and in the
  benches' own code, so that change reaches beyond the controller. G0 alone
  has too little room: the eight cases span 2.76 to 4.30 MHz on today's sets
  and the stand-in (1.56 to 1, against 1.67 to 1 for 3 to 5 MHz), and the
  pump's gain rises with the code. The two cases stay listed misses.

Process swap trimmed at ss_hot now misses the phase margin too
  With the phase margin checked beside the bandwidth, the swap trimmed on
  ss_hot and run on ff_cold at 5.8 GHz (trim_ss_hot_run_ff_cold_5g8) reads
  1.64 MHz and 50.8°, since the kept band 4 holds the channel only at
  0.332 V, where K_VCO is 249 MHz/V. The three attempts on the swap are under
  Bandwidth 1.6 MHz after a trim at ss_hot and a run at ff_cold, above.

Oscillator start-up
-------------------

Hand runs of a start-up sweep, one ngspice thread each: every band, the
tuning line at 0 V, vdd/2 and vdd, at the three corners and the four
crossings, the oscillator loaded as in the VCO bench (prescaler at divide by
4, LO buffer with its mixer loads, wires). Each run starts at the operating
point and kicks the tank with a 2 ps differential charge scaled to 10 mV,
then reads the time to 90 % of the final differential swing. The sweep decks
came from a generator script kept outside the repository, on the oscillator
at commit 71b8bd2 (10 ns runs) and on that of commit cc8675d (8 ns runs).
The whole table is in Crossings of the specification's ranges, Oscillator
start-up.

A voltage kick across the coil started far above 10 mV
  The first sweep set 10 mV across the tank with ``.ic``. The initial
  operating point then carries that voltage across the coil's 3.15 Ω, so
  about 3 mA flows in the coil at t = 0, and the tank starts with far more
  energy than a 10 mV kick. Band 0 at 0 V at tt read 1.08 ns this way
  against 2.25 ns from a charge kick. The sweep and the VCO bench now kick
  with charge from the operating point, so the coil starts with no current,
  and a 10 ps run at 1 mA scales the charge to exactly 10 mV.

Oscillator decays at ss_cold and on the high bands at ss_hot
  On the old pair (NMOS 40 µm, PMOS 80 µm) the tank decayed from the kick at
  ss_cold in every case but band 0 at vdd, which had grown to only 0.10 V
  after 10 ns, and at ss_hot on bands 5 to 7 at 0 V. Band 7 at 0 V was the
  slowest case everywhere and band 6 at 0 V the next. At tt band 7 at 0 V
  took 3.98 ns. At ss_cold the supply current at the operating point was
  0.38 mA with the tail at 10 mV: the tail is in triode, and the pair's own
  Vgs_n + Vsg_p of 1.14 V sets the current, so the mirror's 3 mA never
  reaches the core. A small-signal check (AC current across the tank at the
  operating point, net conductance where the susceptance crosses zero) read
  +1.92 mS at ss_cold and +0.30 mS at ss_hot on band 7 at 0 V, where a
  negative figure is needed. Widening only the NMOS or only the PMOS pair
  twice gave +0.82 and +0.84 mS at ss_cold, both pairs 1.5 times +0.55 mS,
  twice −0.70 mS, 2.5 times −2.21 mS and three times −2.90 mS. Both pairs
  are now 2.5 times as wide (NMOS 100 µm, PMOS 200 µm, 5 µm fingers). With
  the tail at 20 units (next entries) the operating-point current at ss_cold
  is 0.71 mA at gm/ID about 20, the net conductance −1.58 mS, and band 7 at
  0 V starts there in 6.34 ns to 0.94 V (a 14 ns hand run). Three times the
  width would have lowered the small-signal resonance of band 4 at vdd/2 at
  tt by 5 % even with the fixed capacitor at 0.5 µm. For the first trials
  the fixed capacitor went from 12.35 µm to 2 µm a side.

Band overlap at ss_hot 0.24 with the wider pair
  With the pair 2.5 times as wide and the tail still at 30 units (3 mA), the
  VCO bench read overlap_min 0.242 at ss_hot and 0.293 at tt, against 0.494
  and 0.604 before (``signoff sim signoff/hushspur.toml vco`` at ss_hot and
  tt on a working copy, not committed, with the new pair, the tail at 30
  units and the fixed capacitor at 2 µm). At ss_hot the core now draws what
  the tail allows, and the larger swing averages the varactors' C-V curve,
  so band 4 tuned over 194 MHz from 0.3 to 0.84 V against 248 MHz on the old
  oscillator (both from the VCO bench). The tail was cut to 22 and then 20
  units, which gives up some swing for range: hand runs at ss_hot read band
  4's range as 227 MHz at 22 units and 254 MHz at 18 units. Start-up at
  ss_cold pays for it, since the tail sits in triode there: band 7 at 0 V
  started in 5.16 ns at 22 units and 6.12 ns at 18 units (8 ns runs, the
  fixed capacitor at 2 µm).

Lowest band too high at the ss_bcs crossing
  At 22 units band 4 at 0.3 V at ss_hot sat 169 MHz above the old
  oscillator's, whose swing there had been small (VCO bench at ss_hot,
  stopped after part of the tuning table). The ss_bcs crossing already read
  5.556 GHz for the lowest band, so a like shift would have taken it past
  5.6 GHz (an estimate, not run). The fixed capacitor was brought back to
  6.7 µm a side to lower every band.

Oscillator phase noise worse with the wider pair
  The noise bench (``python3 benches/noise.py --corner tt --t-pfd-ps 198
  --t-inv-ps 40`` with the 5.8 GHz lock point that the VCO bench printed)
  read L(1 MHz) = −111.99 dBc/Hz on the old oscillator (band 4, 0.5744 V,
  commit 71b8bd2) and −104.42 dBc/Hz on the new one (band 3, 0.7643 V,
  commit cc8675d), with L(100 kHz) at −81.79 and −71.64 dBc/Hz. The
  differential swing fell from 0.852 to 0.730 V, which accounts for 1.3 dB.
  Most of the rest is common-mode: the bench's common-mode pushing rose from
  31.9 to 127.6 kHz/µA and the common-mode share of L(1 MHz) from 0.47 to
  0.61. Two causes are likely and were not separated: the wider pair's
  capacitance turns a change in the core current into a change of frequency
  more strongly, and the tail at 20 units sits at 0.17 V at the operating
  point at tt against 0.06 V before, nearer saturation, so more of its noise
  reaches the core. The lock point also moved from band 4 to band 3 near the
  top of the window, but that is not the cause: the same bench on band 4 at
  0.58 V read −103.09 dBc/Hz with 141.3 kHz/µA. This is not mended here, and
  a tail capacitor or a tail filter that keeps the tail's noise out of the
  core is the next thing to try.

Power and start-up before and after
  The VCO bench's vco_power_mw went from 3.039, 1.995 and 3.608 mW to 2.387,
  2.105 and 2.704 mW at tt, ss_hot and ff_cold (``signoff sim
  signoff/hushspur.toml vco --corner C --samples 0`` at commits 71b8bd2 and
  cc8675d). Its new startup_ns reads 1.96, 3.35 and 1.56 ns. On the old
  oscillator the worse of the same two cases in the sweep's decks took 3.98
  ns at tt and 1.86 ns at ff_cold, and both decayed at ss_hot.

LO duty at the edge of its budget at ss_hot
  With the new oscillator the VCO bench read lobuf_duty_pct 44.97 % at
  ss_hot (lo_n, 51.24 % before), against the LO buffer's 45 to 55 %, and
  50.59 and 51.14 % at tt and ff_cold. A hand run of the bench's own ss_hot
  deck (band 4, 0.57 V, the same start, steps of 2.8 and 3.42 ps) read 50.18
  and 49.35 % for lo_p and lo_n at 5.5 ns and 52.01 and 51.97 % at 12 ns,
  with a steady swing of 1.23 V. Why the bench reads 5 % less at the same
  point was not found, and the figure is not mended here.

Pump bench at tt with the new oscillator
  The pump bench (``signoff sim signoff/hushspur.toml pump --corner tt
  --samples 0`` at commit b83ee9e, pfd and cp extracted, 653.6 CPU s) still
  locks, now on band 3 at 0.756 V with K_VCO 432.3 MHz/V and the
  controller's code 38 (band 4 and code 32 before). It meets spur (−52.0
  dBc), pump_ratio (4.44 %) and balance_drift (0.14 ps), but misses
  pump_centred: the locked UP − DN width difference is 109.5 ps against
  2·t_inv of 80.0 ps, a margin of −9.49 ps (93.9 ps and +6.1 ps before). The
  higher lock voltage and code move the pump's balance, and this is not
  mended here. Recentring the 5.8 GHz lock point near vdd/2 with the fixed
  capacitor is the first thing to try, within the ss_bcs crossing's margin
  on the lowest band.

5.8 GHz at the top of band 3 with the fixed capacitor at 6.7 µm
  With the fixed capacitor at 6.7 µm a side, 5.8 GHz fell on band 3 at
  0.764 V at tt, about halfway between two bands' centres, and the pump
  bench missed pump_centred there (above). The VCO bench at tt (``signoff
  sim signoff/hushspur.toml vco --corner tt --samples 0`` on commit 14ea7bd
  with the capacitor changed by hand) put 5.8 GHz on band 2 at 0.592 V with
  7.4 µm, at 0.658 V with 7.7 µm and at 0.724 V with 8.0 µm, with the lowest
  band at 5.164, 5.145 and 5.126 GHz and the overlap at 0.506, 0.511 and
  0.516. The capacitor is now 7.4 µm, which puts the lock point near vdd/2
  and lowers every band, so the ss_bcs crossing's lowest band moves further
  under 5.6 GHz.

Pump off centre at ff_cold on the widened oscillator
  The wider pair lowered K_VCO by about 15 % (the pump bench reads 377 MHz/V
  at the tt lock point against 429 MHz/V before), so the controller trims to
  higher codes, and the lock points moved. With the fixed capacitor at
  7.4 µm the pump bench (``signoff sim signoff/hushspur.toml pump --corner
  C --samples 0`` at commit 14ea7bd with the capacitor of f50b238, pfd and
  cp extracted) locks at tt on band 2 at 0.580 V with code 38 and holds
  pump_centred with 6.3 ps, at ss_hot on band 3 at 0.820 V with code 31 and
  18.0 ps, but at ff_cold on band 2 at 0.776 V with code 53 the UP − DN
  width difference is 90.3 ps against 2·t_inv of 57.1 ps, −13.2 ps. Idn/Iup
  is 2 % above its target at code 53 (pump bench), so more UP width is
  needed to balance. Varactors of 64 µm with 22.1 µm couplings and the
  fixed capacitor at 6.5 µm brought K_VCO back to 423 MHz/V in the VCO bench
  at tt, but the pump bench then locked on band 3 at 0.831 V with code 33
  and read −23.0 ps, so the balance also moves with the lock voltage. That
  trial was not kept. The pump's balance over the tuning window and at high
  codes is still to be mended, and the row stands in the pending list.

LO duty read too early on the widened oscillator
  The VCO bench read the LO buffer's duty 5.5 ns after the start of its band
  4 run, where the wider pair's larger start left the buffer's input
  couplings still moving (44.97 % at ss_hot). The run is now 12 ns and the
  duty is read from 11.2 ns, which gives 51.2, 49.6 and 51.5 % at tt,
  ss_hot and ff_cold (VCO bench at 14ea7bd with the capacitor of f50b238).

Model bench without an operating point at ss_cold
  The first fit at the ss_cold crossing on the new oscillator (``make
  params`` at f50b238) stopped in the pump pulse deck, whose transient found
  no operating point ("timestep too small", trouble at a bench driver's
  inner node). Every deck of the model bench had gmin stepping turned off,
  which left source stepping alone after a failed Newton start. The same
  deck with gmin stepping on ran to its end, so the option is gone, and
  decks that converged before take the same operating point.

Oscillator noise estimate at tt on the widened oscillator
  The model bench at tt on the new oscillator (``make params`` at f50b238)
  gives a free-running L(1 MHz) of −90.2 dBc/Hz, 96 % of it from
  differential noise, and a jitter of 0.904 ps. Its kick fit reads an ISF
  rms of 1.21, against 0.63 and 0.72 at ss_hot and ff_cold, with a residual
  of 3.3e-5 rad/fC against 1.6e-6 and 9.7e-7, and an amplitude transient of
  4.4 cycles. The fit is the least certain at tt, and the figure is kept as
  printed. The noise bench at band 3 on the 6.7 µm capacitor read −104.4
  dBc/Hz (above), so the lock point on band 2 at 0.463 V may matter.

Noise bench's divider decks at ss_cold
  After the pump pulse deck was mended, the model bench at ss_cold (``signoff
  sim crossings/hushspur.toml model --corner ss_cold --samples 0 -j 2`` at
  commit 996622f) stopped in the noise bench's divider kick deck: its
  operating point gave NaN at every node, with trouble at a bench driver's
  inner node. The counters' dynamic nodes have no DC path, and the deck
  lacked the 1 GΩ shunts and iteration limits that the other noise decks
  carry. With them the same deck ran (hand run of its netlist), and they are
  in since ca429c6. The next run (same command at ca429c6) then found two
  feedback edges in the window of one and a half edge periods, because the
  counters' state after the operating point sets where the first edge falls.
  The bench now takes the first edge after settling (4a649e4). The run after
  that (same command at 4a649e4) stopped in the model bench's own divider
  deck, again without an operating point at a bench driver, so the ss_cold
  set is not yet fitted and stands in the pending list as params_ss_cold.

Spur sources
------------

The analysis missed the bench by 22 to 35 dB
  The model's Fourier-series analysis predicted −77.7, −85.6 and −86.8 dBc
  where the pump bench read −55.1, −50.6 and −54.9 dBc at tt, ss_hot and
  ff_cold (model bench in ``make params`` at f50b238, pump bench at 14ea7bd,
  pfd and cp extracted), and its projected shares were large numbers of
  opposite sign. The pump bench now records the current into the filter over
  the settled locked cycles and passes its f_ref component through the
  filter's transimpedance from a short .ac deck at the same lock point. That
  product reproduces the measured ripple to 0.3 % at every corner (1,866.5
  against 1,870.8 µV at tt, 2,902.8 against 2,904.6 µV at ss_hot, 1,854.5
  against 1,858.5 µV at ff_cold), and the same lock point with the pump
  tristated leaves 0.27, 0.55 and 0.15 µV on the tuning line (``signoff sim
  signoff/hushspur.toml pump --corner C --samples 0`` at 9b48c10, extracted).
  So the whole ripple is the pump's output current, and no other path counts.

  The locked current is a charge pair made by the UP cascode's gate kick. At
  UP turn-on the kick capacitor pulls g1p from above vdd to about 0.5 V, and
  P1c (144 µm, 64 fingers at 0.13 µm) takes 16 to 25 fC from the filter
  through its gate-drain overlap and channel charge. At UP turn-off, 250 to
  415 ps later, g1p is kicked back and the charge returns. N1c's kick makes a
  smaller pair of the other sign at DN turn-on. The charge outside both
  source windows at UP turn-on is −19.3, −16.0 and −24.9 fC at tt, ss_hot and
  ff_cold (same runs), and alone it would make 4.4, 3.9 and 6.4 mV of ripple.
  A held-terminal deck of P1c alone gave 36 fC for a 0.7 V gate swing. The
  review had put this charge on p1d; the measurement puts it on P1c's gate.
  The sources' own currents add little, since in lock the UP source reaches
  half its current only 216 to 301 ps after its switch gate falls.

  The analysis now takes the charge outside the source windows per edge, read
  from that waveform, as a cause of its own, truncates its first-order pulses
  at their window ends so that a tail is counted once, and gives each cause
  alone on an ideal pump so shares cannot cancel. Fed from the pump bench's
  own delays, currents, edge rates, leakage, outside charges and
  transimpedance, it predicts −55.61, −52.10 and −54.87 dBc, within 0.53,
  1.47 and 0.02 dB of the bench (same runs; the project row
  ``spur_model_error`` holds it to 3 dB). The analysis locks at 110 to 118 ps
  where the bench locks at 56 to 64 ps, because its first-order pulses start
  from zero at the half-current window start, where the real source already
  carries half its current. The spur still agrees because the outside charges
  dominate it, so the analysis' lock geometry is the next thing to mend once
  the charge pair is gone.

Analysis in the mismatch samples
  In CI's whole signoff run at 7c25ac2 the analysis lands within 0.32, 1.36
  and 0.72 dB of the pump bench at tt, ss_hot and ff_cold, but in two of the
  eight mismatch samples at tt it misses by 3.07 and 3.71 dB (samples 1 and
  5; the other six lie within 0.06 to 0.63 dB). ``spur_model_error`` is a
  corner row without samples, so those two are printed and not judged. The
  analysis' own lock geometry, 110 to 118 ps against the bench's 56 to 64 ps
  (above), is the likely cause, since a sample that moves the balance moves
  the outside charges against the windows differently in the two. Since
  e974fd7 a mismatch sample runs its spur alone, so the analysis is no longer
  printed there.

The ratio bought 0.2 to 0.35 dB
  A copy of cp written in the bench's run folder with N1, N1c and N1sw scaled
  to Idn = Iup (0.757, 0.741 and 0.747 of their widths, with their junction
  areas and perimeters) and locked at the same code, lock point and K_VCO
  reads −54.72, −50.45 and −54.52 dBc, only 0.35, 0.18 and 0.34 dB above the
  ratioed pump (same runs), against the 6 dB that the project row
  ``spur_ratio_benefit`` asks. Both pumps carry the same UP side, so the P1c
  charge pair dominates both, and the cancellation of the switching delay
  that the ratio buys is below it: the analysis puts the ratioed pump with
  mismatch and switching alone at −60.5 dBc at tt against −60.6 dBc for the
  switching delay alone. Plain proportional scaling of the copy missed
  Idn = Iup by 8 %, since the narrower fingers carry relatively more current
  (Idn grows as W to the power 1.23 at tt), so the copy is sized in two dc
  decks along that power law.

Lock search bracket and the balance drift
  The pump bench's lock search started half a t_inv past the reference
  path's skew less the switch paths' difference and needed two runs at tt. It
  now starts 75 ps past it, where the settled pump locks at every corner, and
  brackets in one run (commit c2c1844). The held lock delay moved by 0.29 ps
  at tt, and balance_drift_ps went from 0.08 to 0.77 ps at tt and from −0.11
  to 0.44 ps at ss_hot (pump bench before and after c2c1844). The row holds,
  but a drift figure that moves by 0.7 ps for a 0.3 ps change of the held
  delay reads the settled charge near the resolution of the run's time step,
  so the row's margin is smaller than its figure suggests.

Lock pulses carry a tenth of their charge
  Read on copies of the pump bench's lock hold with a 5 ps step and
  zero-volt sense sources on P1c, N1c, P1, N1, both holders and both switches
  (cycle 13, pump bench decks at 41ee3cb, extracted), the sources never reach
  their current in a locked pulse. At ff_cold the UP window is worth 176.5 fC
  at its DC current and P1c delivers 18.4 fC net, and the DN window is worth
  159.7 fC where N1c delivers 19.1 fC (152.4 against 18.1 fC and 146.5
  against 18.3 fC at tt, 156.2 against 28.1 fC and 159.0 against 27.9 fC at
  ss_hot). The lock therefore rests on the difference of two turn-on losses
  of 130 to 160 fC each, not on Idn/Iup. At each turn-on p1s swings from 1.05
  to 1.24 V and n1s from 0.20 to 0.01 V, which lifts vgp by 28 mV and drops
  ibias by 22 mV through the mirror gates, and the g1p kick drags p1d from
  0.99 to 0.81 V, so P1 must recharge p1d before any current reaches the
  output. ff_cold is the worst corner because there P1's overdrive is lowest
  and the UP source loses about 18 fC more than the DN source. At ff_cold and
  0.776 V the locked width difference is 110.1, 98.1 and about 92 ps at codes
  30, 41 and 53, and at code 53 it is 74.5, 82.4 and 91.8 ps at 0.50, 0.63 and
  0.776 V, so the miss of ``pump_centred`` there grows with the lock voltage,
  where the holders' fixed p3d and n3d levels stop matching p1d and n1d, on
  top of a loss imbalance of about 17 ps. Idn/Iup itself is 1.430 against
  1.387 at that point (+3.1 %), which moves the lock by only about 1.5 ps.
  The ratio's benefit over a conventional copy is small for the same reason
  (Spur sources above).

  Three designs were tried on hand-edited copies of the extracted cp (new
  devices unextracted), each judged by held-offset lock searches at tt,
  ss_hot and ff_cold against 2 t_inv of 80.0, 114.2 and 57.1 ps, and each
  dropped before drawing:

  * Sources always on, with their current switched between P1c and N1c and a
    pair of dump cascodes. The pump repeated itself (0.07 fC from cycle 10
    to 40) and each pulse carried about 90 % of its DC charge, but the
    balance followed the dump node's voltage, since P1c runs near triode at
    0.78 to 0.82 V. The best sets gave width differences of 59.2, about 146
    and 64.5 ps, and 49.4, 120.5 and 57.1 ps, so neither fits all three
    corners, and the f_ref current was unchanged (2.57 µA at ff_cold)
    because the cascode gates' kick feedthrough stays. It also leaves the
    source-switched topology that the specification names.
  * A counter-kick capacitor on vgp from an enlarged kick driver. It cancels
    the vgp bump but moves every corner by about −25 ps: 70.5, 87.4 and
    70.1 ps with 8 µm, so ss_hot misses.
  * The same capacitor driven from sw_p. It raised t_inv by 17, 27 and 11 ps,
    which the ratio cannot follow, since ``pump_ratio`` has only 0.06 to
    0.09 % of margin at ss_hot and ff_cold.

  What would hold at every corner is a pump whose pulses reach their current,
  that is a reset pulse longer than the sources' turn-on (DR14 of the review
  table) or sources that stay on with their drain node held at the output's
  level by an amplifier. Both change the PFD, the ratio and the drawing, and
  neither is built yet.

One code a corner
-----------------

Three benches, three codes
  The loop bench trimmed to codes 38, 30 and 53, the pump bench to 38, 31 and
  53 and the model bench's fit to 32, 27 and 40 at tt, ss_hot and ff_cold, so
  the pump bench's gain and the model bench's pump_gain_fit came from
  different pumps. The model bench was right. The pump and loop benches
  started their oscillator decks from an initial condition of 0.2 V across
  the tank, which leaves 63 mA in the coil, so the swing overshot to 1.44 V
  and the varactor gate feeds sat 90 to 130 mV off their bias for tens of
  nanoseconds. At tt on band 2 the pump bench's deck read 5.7407 and
  5.8409 GHz 2 to 4 ns in (358 MHz/V, 92 counts, code 38), where the same
  oscillator settles to about 5.7787 and 5.8943 GHz (413 MHz/V, about 109
  counts, code 32) in 100 ns hand runs of that deck (41ee3cb). Every bench
  now calls one module, ``hushspur/calibration.py``, which runs the
  sequencer's band search and the trim from one operating-point deck of the
  filter's presets and short kick-started tuning ramps, each cycle read at
  the varactors' own voltage. Its frequencies lie within 1.2 MHz of the
  settled ones, and the three benches print codes 32, 27 and 42 (model, pump
  and loop benches at d2f8779). A cubic through one whole ramp missed by up
  to 5 MHz (a count difference of 112 for 109), so each level has its own
  short ramp.

Gain read two cycles after a step
  At one code the pump bench's gain is 0.547, 0.654 and 0.508 of Iup against
  the model bench's 0.562, 0.715 and 0.565 (d2f8779), 2.8, 8.5 and 10.2 %
  apart. The pump bench reads the second cycle after each 20 ps step of the
  held offset, while the pump's charge takes four to five cycles to settle
  after a step. Holding each step for six cycles in hand runs of the pump
  bench's loop deck (same code, lock voltage and delay, d2f8779) gives 0.562,
  0.712 and 0.522, within 0.02, 0.4 and 7.7 % of pump_gain_fit. The rest at
  ff_cold comes from the model bench's gain deck, whose filter has drifted
  about 30 mV below the lock voltage by the balance (the held steps there give
  0.530), and from the bend of the charge curve inside ±20 ps (a chord gives
  0.543, the fitted line 0.565). The pump bench's hold is to be lengthened to
  six cycles a step.

Phase monitor read to its sweep step
  ``phase_monitor`` read 11.10 ps at ss_hot against 10 ps because the gain
  deck steps the feedback offset by 7 ps, so each flag edge was known to a
  step. The gain deck's 20 ps time step also moves the detector's decisions
  by up to 1.6 ps from cycle to cycle (hand runs at tt, a84b858), while 5 ps
  and 2.5 ps steps agree to 0.06 ps. The model bench now runs short fine
  passes at a 5 ps step across each flag's bracketing step, filling in until
  the two cycles either side of each change lie within 1 ps both as offsets
  and as widths, and fails after four passes. The first try filled on the
  offset alone and stopped on a 1.19 ps bracket in width, since the width
  changes 1.3 to 1.46 times faster than the offset there, so the rule now
  checks both. The widest final brackets are 0.67, 0.62 and 0.74 ps in width,
  the passes cost 221 to 271 CPU s a corner, and ``phase_monitor`` reads
  4.67, 7.89 and 7.41 ps at tt, ss_hot and ff_cold (model bench at d2f8779).
  No window or resistor was moved.

Noise fit that follows the lock voltage
  Moving the typical lock voltage by 1.5 mV (0.4633 to 0.4618 V, the shared
  calibration decks) moved the kick fit's ISF rms from 1.21 to 0.66 and
  jitter_ps from 0.904 to 0.315 ps (model bench at d2f8779 against
  ``make params`` at f50b238). An estimate that moves by a factor of three
  for a shift far below the loop's own wander is not a measurement of the
  oscillator, so the typical jitter figure stands only as far as the kick
  fit's residual allows, and the noise bench's check against a seeded
  injected-noise transient is what will decide it.
