# hushspur

hushspur is an integer-N LO synthesizer IP for the RF transceiver of a wireless
chip. It makes 5.6 GHz and 5.8 GHz from a 200 MHz reference (N = 28 or 29,
built as 4·7 + S) in IHP SG13G2 1.2 V CMOS. The loop rests on a ratioed-current
charge pump: the down current is (2·t_inv/t_PFD) + 1 times the up current, so
that the UP switch's extra inverter delay leaves no ripple on the tuning line.
On the drawn pump this cancellation is not yet what sets the spur: a charge
pair from the UP cascode's gate kick dominates the ripple of the ratioed pump
and of a conventional copy alike (The reference spur, below).

```
ref 200 MHz ─► refbuf ─┬─► pfd ─UP/DN─► cp (ratioed) ─► lf (3rd order) ─vtune─► vco ─┬─► lobuf ─► mixer load
                       │    ▲                ▲ icp_code        ▲ preset      band[2:0] │
                       │    └─ fb ◄─ counters (TSPC) ◄─ presc (CML ÷4/5) ◄──────────────┘
                       │         │ fb_cnt    fcount ◄─────┤ (prescaler output, gated count)
                       │    phmon ◄─ UP/DN                ▲ mc
                       └─► refdiv2 ─ clk 100 MHz ─► logic (sequencer, band search, K_VCO trim,
                                                     lock detect, monitors, registers)
```

Every analog block is a hand-written SPICE subcircuit in `analog/`, one block a
file, sized from the gm/ID and gate-delay tables in `sizing/`.
`analog/pll_core.spice` joins them with estimated wire loads. The controller is
synthesisable SystemVerilog in `rtl/` (start-up sequencer, band search,
loop-gain trim, lock and loss-of-lock detection, relock history, the
frequency and phase-error monitors, APB3 registers; the map is in
`doc/registers.rst`), placed and routed on the kit's stock OpenROAD flow
(`flow/`, `doc/flow.rst`). The loop model in `model/` is an
event-driven C++ simulator around the Verilated controller, whose block
parameters the model bench fits on transistors at each corner
(`doc/model.rst`). The PFD and the pump are drawn (`layout/`, `doc/layout.rst`)
and simulated from their extraction. An integrator starts from the datasheet,
`doc/datasheet.rst`. Each block's shortest bench has been run at the
crossings of the specification's ranges (`make crossings`,
`doc/crossings.rst`).

## Results

The tables below are written by `make results` from one whole CI run:
`make test` on a clean clone, which ends in `signoff run` on each
configuration in `signoff/`. The script reads that run's folders and the
configurations and `signoff/pending` at the commit the run was made on, and
it refuses a run with a missing figure, a garbled file or files of another
commit. Each table says which commit and verdicts it comes from. Every other
figure in this file is a design value, a size, a limit or an approximate run
time.

The Simulated column says what a row simulates. The PFD and the pump are
drawn, so "extracted" means a simulation in which pfd and cp come from
Magic's capacitance-only extraction of their layout, with each device's
fingers merged (`make extract`), and every other block is a schematic, that
is a hand-written transistor netlist with junction areas and estimated wire
loads. "Extracted, pfd and cp alone" is the drawn pair with its own bias and
a 27 pF load (`signoff/pfd_cp.toml`), and "schematic" a simulation with no
drawn block in it. The loop bench's settling run has a behavioural
oscillator and divider fitted at the same corner. "Model" means the C++ loop
model fitted to the netlists at the same corner, and the logic bench runs the
Verilated controller around the model on the committed parameter sets. A row
is met, open (it misses and stands in `signoff/pending` with its reason), not
met (the run fails), or a stretch row, which gates nothing.

<!-- begin generated results (doc/results.py) -->

This block is written by `make results` from the next whole CI run.

<!-- end generated results -->

The figures below are not rows, but the sections that follow explain them:
the pump bench's delays, widths, codes and lock points, the other benches'
codes and fits, the oscillator's tuning, the drawn pair alone, and each
bench's CPU time.

<!-- begin generated figures (doc/results.py) -->

This block is written by `make results` from the next whole CI run.

<!-- end generated figures -->

### The ratioed pump in lock

The pump bench measures t_inv and t_PFD with the reference and feedback in
phase, and Idn/Iup = (2·t_inv/t_PFD) + 1 is sized from them on the extracted
pair (N1/N3 = 1.440 in `analog/cp.spice`). Every figure of the pump bench is
read from the tenth reference cycle after enable or later, at the code that
the controller's trim works out from the bench's own oscillator counts, and
the bench prints the net charge of cycles 1 to 9 as a table of their own. In
lock three different figures describe the pump's offset, and they are easy to
mix up. Each stands in the figures table at every corner.

| Figure | What it is |
|---|---|
| 2·t_inv | the UP path's extra delay, twice; what the technique cancels |
| UP − DN width difference in lock | the widths at the pump whose charges balance; the phase monitor's window is 2·t_inv ± 20 ps, and `pump_centred` is the margin to its nearer edge |
| reference-to-feedback edge offset in lock | the width difference less the skew between the reference path (refbuf) and the feedback path |

The pump repeats itself from cycle 10: each kicked cascode gate is clamped to
its rail while its hold switch is open, and p1d and n1d are tied to the same
nodes of their diode branches while their own source is off. A 5 µm pmos gate
on p1d, driven from up_on, takes back the charge that the UP source still
gives in excess at each turn-on, which pulls the locked width difference
toward 2·t_inv (the attempts are in the design notes, Periodic pump). Both
sources are still turning on when a reset-width pulse ends, so extra UP width
adds less than Iup, and the pump's incremental gain at its lock point is a
share of Iup below one (`pump_gain` in `signoff/pending`). G0 is set on
that measured gain, and the model carries the gain that the model bench
measures at its own lock point (`pump_gain_fit`). The row `pump_gain_model`
holds the model's own gain to that fit.

### The reference spur

The pump bench records the current into the filter over the settled locked
cycles and passes its f_ref component through the filter's transimpedance,
taken from a short AC deck at the same lock point. That product reproduces
the measured tuning-line ripple (`ripple_from_current_uv` against
`ripple_uv`), and the same lock point with the pump tristated leaves almost
nothing (`ripple_tristated_uv`), so the ripple is the pump's own output
current. The bench splits that current by time: the UP-only window, the
overlap, the DN-only window, and the charge that the pump gives outside both
windows at each edge (`outside_*`). The charge outside the windows dominates.
At UP turn-on the kick capacitor pulls the cascode gate g1p from above vdd to
about 0.5 V, and P1c takes a few tens of fC from the filter through its
gate-drain overlap and channel charge, which return at UP turn-off a few
hundred ps later. In lock each source delivers only about a tenth of its DC
charge, because the reset pulse is shorter than the sources' turn-on, so the
lock rests on the two sources' turn-on losses more than on Idn/Iup.

The model's analysis, fed with the bench's own delays, currents, edge rates,
leakage, outside charges and transimpedance, is held to the bench within
3 dB (`spur_model_error`). A copy of cp with Idn = Iup, written in the bench's
run folder and locked at the same code, lock point and K_VCO, gives
`spur_conventional_dbc` and the ratio's benefit `spur_ratio_benefit_db`,
which the project holds to 6 dB or more. Today the ratio buys well under a dB
(open in `signoff/pending`), for the reasons above, and the spur meets the
specification's −45 dBc with a margin but not the −70 dBc stretch row
(`spur_low`). Both figures stand in the generated tables. The pump designs
tried so far are in `doc/design_notes.rst` (Spur sources, and Lock pulses
carry a tenth of their charge).

### The drawn PFD and pump

The PFD and the pump are drawn by `layout/pfd_cp.py` (`make layout`; the
scheme and the matching are in `doc/layout.rst`), pass the kit's KLayout DRC
deck and LVS in `signoff/pfd_cp.toml`, and are simulated from Magic's
extraction (capacitance only) with each device's fingers merged, in both
configurations (`make extract`). `doc/layout_pfd_cp.png` shows the drawing.
`signoff/pfd_cp.toml` runs the pump bench on the pair alone, with its own bias
and a 27 pF load, and holds it to `pump_ratio_drawn`; its t_inv and t_PFD, the
cells' areas and their wiring capacitance stand in the figures table.

The ratio is sized on the extraction (N1/N3 = 1.440, and the reset NAND's
pull-down is 3 µm), and the rows `pump_ratio` and `pump_ratio_drawn` give its
margin to 5 % at each corner. The drawing stacks each
mirror finger on its cascode finger, which keeps the wiring on p1d and n1d
short (`doc/layout.rst`), and the holders, clamps and kick of the periodic
pump are drawn.

### Loop model

The model bench (`benches/model.py`) fits every block at the corner (the
oscillator on all eight bands, C_port small-signal at 20 and 60 MHz, the pump
at all 64 codes and over the tuning window, its pulse charges, delays, time
constants and incremental gain, the leakage, I_test at its own voltage, the
filter by a two-port AC fit, the divider's latency and highest counting
frequency, the phmon window edges, a short fcount check) and writes one
parameter file. The model then runs from reset on both channels through band
search, trim and lock detection. Bandwidth and phase margin come from the
fitted linear loop after trim, and the spur from the Fourier-series ripple
analysis of Reference Spurs in an Integer-N Phase-Locked Loop, Section 4,
with each cause alone on an ideal pump, so that no two causes cancel. The
pump bench feeds the same analysis with its own measured pump through
`hushspur_model --spur` (`doc/model.rst`). Jitter is an estimate: each noise source
(`doc/noise.rst`) is shaped by its transfer function and integrated from
10 kHz to 100 MHz. `doc/lock_from_reset.png` and `doc/phase_noise.png` are
drawn from the model on the committed typical fits (`make noise-plot` at
commit 1ff980a).

### Logic bench

`benches/logic.py` runs the Icarus reset test (every output of
`hushspur_ctrl` checked through reset, release, a read of every register,
40 µs of calibration and whole windows of both monitors) and then the logic
bench: the Verilated controller closed around the model with the committed
parameter sets (`model/params/`, generated by `make params`, which runs the
model bench through signoff at the three corners and at the ss_cold and
ff_hot crossings, so pfd and cp come from their extraction). Its cases are
lock on both channels at every corner, the four ways calibration can fail,
loss of lock and relock, three disturbances 250 µs apart, 18 targets across
band gaps, Icp·R2 at 1.33 times typical, the count gate's phase at three
K_VCO values, Idn/Iup 10 % high and low at every corner, 1 ms locked with no
false flag, the oscillator held 1,500 ppm off, the frequency monitor at ±20,
±100, ±1,000 and ±50,000 ppm and in lock, the phase monitor's flag changes at
each corner's detector edges, its flags and interrupt and its reading in
lock, register access, and the temperature and process cases. A temperature
case trims at one end of a process's temperature range and runs at the
other, on the sets of the crossings; a process swap trims at one process
corner and runs at the other, which changes process as well as temperature
and so goes beyond what a chip sees (the design notes give the attempts on
them). A case that misses stays in as a listed miss: the figures name the
run's misses, and `signoff/pending` gives their reasons.

### Simulation time

The whole transistor deck (about 1,000 devices) runs at about 15 CPU seconds a
simulated nanosecond at a step of at most 3.4 ps, so 0.8 µs would take over
three hours a corner. The loop bench therefore uses the specification's
two-run replacement: a settling run of 0.8 µs with a behavioural oscillator and
divider fitted at the same corner, and ten reference cycles with every block
on transistors, started with the tuning line at its lock value and the
reference 200 ps late. Beside them it fits what the model's step response
needs: the settling run's own oscillator, C_port and feedback delay are handed
to the model, and the net charge against offset of the settling run's own pump
and filter at the step's code, read from cycle 10 after enable with the first
nine pulses kept as a table of their own, sets the model's pulse windows.
Each bench's CPU time in the run stands in the figures table. The loop bench
is allowed 60 minutes a corner, and the model bench has a budget of 600 s a
corner (`model_bench_cpu` in `signoff/pending` while it is over). pfd and cp
are simulated with their fingers merged, because Magic's netlist carries
every finger as its own transistor, several times as many devices as the
merged netlist, and the pump bench's decks slowed down accordingly.

## Commands

| Command | What it does |
|---|---|
| `make lock` | the model and the extraction of pfd and cp, then the loop bench at typical (both runs and the model comparison) and `doc/lock_transient.png`; it ends with signoff's status |
| `make layout`, `make extract` | pfd and cp drawn into `build/gds/`, then extracted through `signoff extract` with each device's fingers merged into `build/extracted/merged/` |
| `make layout-plot` | `doc/layout_pfd_cp.png` from the GDS |
| `make test` | what CI runs: the model build, the unit tests, then `signoff run` whole on each configuration in `signoff/` |
| `make vco`, `make pump` | one bench at one corner (`CORNER=ss_hot`); the pump bench extracts pfd and cp first |
| `make model`, `make model-test` | the loop model and logic bench, and the model's own tests |
| `make logic` | the Icarus reset test and the logic bench |
| `make params` | the committed parameter sets `model/params/*.txt`, fitted at the three corners and at the ss_cold and ff_hot crossings (about 20 CPU minutes a set, with the noise fit) |
| `make cport` | the small-signal C_port of the running oscillator at 0.3 V, vdd/2 and vdd − 0.3 V, 20 and 60 MHz (`CORNER=ss_hot`; about 730 CPU s) |
| `make flow` | the controller through the kit's stock OpenROAD flow at the slow and fast corners, then the kit's KLayout DRC deck's main rules (`signoff sim signoff/hushspur.toml flow`; about 25 minutes on 3 cores) |
| `make flow-drc-extra` | the kit's whole DRC deck, extra rules included, on the GDS of the last `make flow`, which it runs first when there is none (about 22 minutes on one core) |
| `make crossings` | each block's shortest bench at the four crossings of the specification's ranges, outside CI (`crossings/`; `CROSSINGS_JOBS=2` runs at a time); the table goes into `doc/crossings.rst` by hand |
| `make power` | the power of every block on transistors, locked at 5.8 GHz, outside CI (`benches/power.toml`; `CORNER=tt,ss_hot,ff_cold`, about 20 CPU minutes a corner) |
| `make lock-from-reset`, `make noise-plot` | `doc/lock_from_reset.png` and `doc/phase_noise.png` from the model on the typical fits |
| `make loop-behavioural` | the debugging deck with behavioural blocks |
| `make blocks` | the block decks (bias, divider, fcount, phmon, refbuf) at typical; fcount alone takes about 30 CPU minutes |
| `make plots` | the tuning curves, `doc/tuning_curves.png` |
| `make sizing` | the sizing tables, again |
| `make results RUN=build/signoff COMMIT=HASH` | the results tables of this file and `doc/datasheet.rst`, written by `doc/results.py` from the whole CI run that `make test` left in `build/signoff` on commit HASH; it writes nothing when a figure is missing, a file is garbled or the run's files are not all that commit's |

Each of these commands builds what it needs on a fresh clone, except `make
results`, which reads a finished run. `tests/test_readme.py`
checks that with a dry run of every make command in this file in a fresh clone of
the repository: the extraction and the model must be built before any run that
simulates or calls them.

`make test` needs `PDK_ROOT` with the ihp-sg13g2 kit, ngspice with OSDI,
Verilator, Icarus Verilog, g++, Python 3 with numpy, matplotlib, pytest and
gdstk, the klayout module of the EDA install's Python (`PYTHON_EXE`, or
`python3` when it carries the module) for the kit's PCells, and `signoff`. A missing one stops make with a message. The two `fcount_long`
counts (1 CPU hour each) and `sizing/loop_filter.py` are run by hand; their
results are in `doc/design_notes.rst` and `sizing/loop_filter.csv`.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it installed.
The limits come from the specification, in two locked copies:
`signoff/hushspur.limits.toml` for the whole IP and `signoff/pfd_cp.limits.toml`
for the drawn PFD and pump. `signoff/hushspur.toml` (kind models) adds the
cells, benches, SPICE settings and four planted faults; `signoff/pfd_cp.toml`
(kind analog) lists pfd and cp with their layouts, runs the kit's DRC deck,
LVS and extraction on them and the pump bench on the extracted pair alone, and
holds the layout fault. The faults are in `tests/faults/`: R2 drawn a tenth of
its length must fail the phase margin; N1 netlisted and drawn in 32 fingers
instead of 48 must fail the pump ratio; a band search that keeps the last band
it counted must fail the logic bench's band-gap cases; a frequency monitor
that scales its count by 2^17 instead of 2^18 must fail the logic bench's
frequency-monitor cases; and one finger of N1 left out of the layout must
fail LVS. The last line of `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. While rows or parts are still
open, the run ends SIGNOFF OPEN, and every open item stands in
`signoff/pending` with its reason. The stretch row on jitter (1.2 ps) gates
nothing.

The verdicts, checks and planted faults of the last whole CI run:

<!-- begin generated signoff (doc/results.py) -->

This block is written by `make results` from the next whole CI run.

<!-- end generated signoff -->

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | the leaf blocks and `pll_core.spice` |
| `layout/` | the layout script of pfd and cp, the finger merge for their extraction, the layout plot |
| `benches/` | ngspice decks and the command benches (`pump.py`, `loop.py`, `model.py`, `logic.py`, `noise.py`) |
| `hushspur/` | measurement, fitting and simulation helpers shared by the benches |
| `rtl/` | the controller (SystemVerilog) |
| `model/` | the loop model, the logic bench and the committed parameter sets |
| `sizing/` | the sweep script and its generated tables |
| `flow/` | the OpenROAD-flow-scripts configuration, SDC and script of the controller, and its layout plot |
| `crossings/` | the crossings' configurations (outside `signoff/`, so CI never runs them) and their runner |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | unit tests of the measurement and model code, the reset test, the planted faults, and their cases |
| `doc/` | datasheet, design review, design notes, registers, model, noise estimate, flow, crossings, plots, and the script that writes the results tables |

The plots are generated files: `doc/layout_logic.png` by `flow/plot.py` from
the GDS of `make flow`, `doc/layout_pfd_cp.png` by `layout/plot.py`
from the GDS of `make layout` (`make layout-plot`), `doc/tuning_curves.png` by `benches/vco_plot.py`
from the VCO bench's table (`make plots`), `doc/lock_transient.png` by
`benches/lock_plot.py` from the loop bench's `offsets.csv` at typical (`make
lock`), `doc/lock_from_reset.png` by `model/lock_plot.py` from the model's
run on `model/params/tt.txt` (`make lock-from-reset`), `doc/phase_noise.png` by
`benches/noise_plot.py` from the same run (`make noise-plot`),
`sizing/gmid.png` with the CSV tables by `sizing/sweep.py`, and
`sizing/loop_filter.csv` by `sizing/loop_filter.py`. The parameter sets
`model/params/*.txt` are written by `benches/model.py` through `make params`,
and say so in their first line; `make params` runs the model bench through
signoff at the three corners and at the ss_cold and ff_hot crossings, so pfd
and cp come from their extraction. The flow bench's test reports in
`tests/cases/flow/` are written by `tests/cases/flow/make_cases.py`, and say
so in their first line. The results tables of this file and of
`doc/datasheet.rst` are written by `doc/results.py` (`make results`) between
markers, and each says in its first line that it is generated, by which
command and from which commit's run.
