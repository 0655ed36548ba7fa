# hushspur

hushspur is an integer-N LO synthesizer IP for the RF transceiver of a wireless
chip. It makes 5.6 GHz and 5.8 GHz from a 200 MHz reference (N = 28 or 29,
built as 4·7 + S) in IHP SG13G2 1.2 V CMOS. The loop rests on a ratioed-current
charge pump: the down current is (2·t_inv/t_PFD) + 1 times the up current, so
the UP switch's extra inverter delay no longer leaves a ripple on the tuning
line, and the reference spur drops.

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

The PFD and the pump are drawn: "extracted" below means a simulation in which
pfd and cp come from Magic's capacitance-only extraction of their layout, with
each device's fingers merged (`make extract`), and every other block is still
a schematic, that is a hand-written transistor netlist with junction areas and
estimated wire loads. "Model" means the C++ loop model fitted to those
netlists at the same corner. The pump was made periodic at commit 19a0e54,
and the oscillator's pairs were widened for start-up at f50b238. The rows of
the VCO and pump benches come from `signoff sim signoff/hushspur.toml vco`
and `pump` with `--corner C --samples 0` at commit 14ea7bd with the fixed
capacitor of f50b238 (the same netlists), those of the model bench from
`make params` at f50b238, the logic bench from `python3 benches/logic.py`
on those sets, and the loop bench from `signoff sim signoff/hushspur.toml
loop --corner tt,ss_hot,ff_cold --samples 0` at 996622f. The spur over
mismatch samples and the flow rows come from CI's whole `signoff run` on a
clean clone at commit 8eecf1a (`.ci/run` beside `../shared` under an empty
HOME), on the earlier oscillator, as each row's Run column says.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Lowest band at 0.3 V | ≤ 5.6 GHz | 5.164 | 5.114 | 5.197 | VCO bench, schematic |
| Highest band at vdd − 0.3 V | ≥ 5.8 GHz | 6.210 | 6.269 | 6.113 | VCO bench, schematic |
| Band overlap | ≥ 0.25 of spacing | 0.506 | 0.408 | 0.504 | VCO bench, schematic |
| Start-up from a 10 mV kick, band 7 and band 6 at 0 V (project row) | ≤ 5 ns | 2.17 | 3.38 | 1.57 | VCO bench, schematic |
| Lock wander, last 10 cycles | ≤ 2 ps | 0.440 | 0.350 | 0.457 | loop bench at 996622f, settling run (behavioural oscillator and divider, pfd and cp extracted, the rest schematic) |
| Frequency error, last 10 cycles | ≤ 100 ppm | 2.20 | 4.83 | 0.68 | loop bench at 996622f, settling run |
| Step from first to locked offset | ≥ 100 ps | 251.7 | 170.3 | 291.8 | loop bench at 996622f, settling run, reference 200 ps late |
| Model against transistors, phase step | ≤ 20 % of the step | 1.25 | 1.84 | 1.38 | loop bench at 996622f, model against the settling run (51.49, 21.64 and 37.87 % on the earlier pump at 490bea0) |
| Power, locked at 5.8 GHz | ≤ 35 mW | 16.87 | (12.80, not a row) | (20.98, not a row) | loop bench at 996622f, transistor run (pfd and cp extracted) |
| Reference spur | ≤ −45 dBc | −55.1 | −50.6 | −54.9 | pump bench, extracted, read from cycle 10 at the controller's codes 38, 31 and 53, K_VCO at the lock point |
| Spur over 8 mismatch samples | ≤ −45 dBc | −55.2 to −53.8 | | | pump bench in CI at 8eecf1a, extracted, on the earlier oscillator |
| Idn/Iup against 2·t_inv/t_PFD + 1 | ≤ 5 % | 4.44 % | 4.91 % | 4.94 % | pump bench, extracted |
| Balance's move from cycle 10 to 40, held offset (project row) | ≤ 2 ps | 0.08 | −0.11 | −0.04 | pump bench, extracted |
| Locked UP − DN width difference inside 2·t_inv ± 20 ps (project row, margin) | ≥ 0 ps | 6.3 (93.6 against 80.0) | 18.0 (112.2 against 114.2) | −13.2 (90.3 against 57.1, open) | pump bench, extracted |
| Pump gain at the lock point, share of Iup (not a row) | | 0.624 | 0.713 | 0.579 | pump bench, extracted; the model bench's pump_gain_fit is 0.562, 0.716 and 0.550 |
| The same on the drawn pair alone (pump_ratio_drawn) | ≤ 5 % | 4.37 % | 4.95 % | 4.82 % | `signoff run signoff/pfd_cp.toml` at 19a0e54, extracted |
| Hold at 5.6 GHz, last 100 cycles | ≤ 2 ps | 0 | 0 | 0 | model bench (model; noiseless, so every locked cycle repeats) |
| Model's own pump gain against pump_gain_fit (project row) | ≤ 5 % | 0.10 | 0.10 | 0.17 | model bench (model against the gain deck on transistors) |
| Lock from reset, slower channel | ≤ 25 µs | 16.05 | 16.05 | 16.05 | model bench (model) |
| Bandwidth after trim, both channels | 3 to 5 MHz | 3.49 to 3.72 | 3.94 to 4.49 | 3.78 to 3.80 | model bench (model, gain measured at the controller's code) |
| Phase margin after trim | ≥ 55° | 59.8 | 60.1 | 59.8 | model bench (model) |
| Divider headroom | ≥ 5 % | 35.0 | 13.0 | 35.0 | model bench (transistor divider measured; 35 % is the top of the search ladder) |
| Integrated jitter, 10 kHz to 100 MHz | ≤ 1.5 ps (tt) | 0.904 | 0.514 | 0.225 | model bench (model, an estimate from .noise and the ISF, seven sources; the tt kick fit is the least certain, see the design notes) |
| Oscillator's free-running L(1 MHz), every source (not a row) | −110 dBc/Hz (plan) | −90.2 | −92.0 | −103.9 | model bench (estimate; open as vco_phase_noise) |
| Frequency monitor against the true count | ≤ 50 ppm | 0.45 | 0.45 | 0.45 | model bench (model around the Verilated controller, ±20, ±100 and ±1,000 ppm on both channels) |
| Phase monitor's flag changes against 2·t_inv ± 20 ps | ≤ 10 ps | 4.61 | 11.10 (open) | 2.96 | model bench (model, window edges fitted from the transistor detector with pfd and cp extracted, read to a 7 ps step) |
| Logic bench | 0 failures, ≥ 12 cases | 9 listed misses of 70 | | | logic bench (model around the Verilated controller, the sets of `make params` at f50b238, no ss_cold set yet; `python3 benches/logic.py` at 4a649e4) |
| Reset test | 0 unknown outputs | 0 | | | logic bench (Icarus) |
| Worst setup slack, slow and fast, 5 % derate | ≥ 0 ns | 0.277 | | | flow bench in CI at 8eecf1a (controller routed by the kit's stock OpenROAD flow; worst at slow) |
| Worst hold slack, slow and fast, 5 % derate | ≥ 0 ns | 0.059 | | | flow bench in CI at 8eecf1a (worst at fast) |
| Detailed routing violations | 0 | 0 | | | flow bench in CI at 8eecf1a |
| Errors of the kit's KLayout DRC deck | 0 | 0 | | | flow bench in CI at 8eecf1a (main rules, density left to the chip; the extra rules by `make flow-drc-extra`, listed) |

The pump bench also prints the figures behind the ratio: t_inv 40.0, 57.2 and
28.6 ps and t_PFD 198.6, 272.7 and 147.8 ps at tt, ss_hot and ff_cold
(extracted, at 19a0e54). The transistor run of the loop bench counted 29 at
every corner and corrected with the right sign (CI run at 490bea0). The model's Fourier-series spur was −67.1,
−65.8 and −69.9 dBc on the earlier pump (model bench, CI run at 490bea0).

### The ratioed pump in lock

The pump bench measures t_inv and t_PFD with the reference and feedback in
phase, and Idn/Iup = (2·t_inv/t_PFD) + 1 is sized from them on the extracted
pair (N1/N3 = 1.442). Every figure of the pump bench is read from the tenth
reference cycle after enable or later, at the code that the controller's trim
works out from the bench's own oscillator counts, and the bench prints the net
charge of cycles 1 to 9 as a table of their own. In lock three different
figures describe the pump's offset, and they are easy to mix up. At typical
(`signoff sim signoff/hushspur.toml pump --corner tt` at commit 19a0e54, code
32, pfd and cp extracted):

| Figure | Typical | What it is |
|---|---|---|
| 2·t_inv | 80.0 ps | the UP path's extra delay, twice; what the technique cancels |
| UP width − DN width at the pump | 93.9 ps (307.1 − 213.2 ps) | the widths whose charges balance; the phase monitor's window is 2·t_inv ± 20 ps |
| reference-to-feedback edge offset at the pads | 56.2 ps, reference leading | the width difference less the skew between the reference path (refbuf) and the feedback path, 191.2 ps of reference path |

The pump repeats itself from cycle 10: each kicked cascode gate is clamped to
its rail while its hold switch is open, and p1d and n1d are tied to the same
nodes of their diode branches while their own source is off. A 5 µm pmos gate
on p1d, driven from up_on, takes back the charge that the UP source still
gives in excess at each turn-on, which brings the locked width difference
within 2·t_inv ± 20 ps at every corner: 93.9, 98.3 and 67.3 ps against 80.0,
114.3 and 57.2 ps at tt, ss_hot and ff_cold (the attempts are in
`doc/design_notes.rst`, Periodic pump). The pump's incremental gain at its lock
point is 0.58, 0.63 and 0.46 of Iup, and the model carries the gain that the
model bench measures at its own lock point (`pump_gain_fit`, within 9 and 13 %
of the pump bench's at ss_hot and ff_cold, listed).

### The drawn PFD and pump

The PFD and the pump are drawn by `layout/pfd_cp.py` (`make layout`; the
scheme and the matching are in `doc/layout.rst`), pass the kit's KLayout DRC
deck and LVS in `signoff/pfd_cp.toml`, and are simulated from Magic's
extraction (capacitance only) with each device's fingers merged, in both
configurations (`make extract`). pfd is 23 × 57 µm and cp 76 × 159 µm
(`doc/layout_pfd_cp.png`). The pump bench on the pair alone, with its own bias
and a 27 pF load, gives these shifts from the schematic (no wire loads) to the
extraction of the same design (`signoff sim signoff/pfd_cp.toml pump`, with
and without `--schematic`, at each corner, recorded at commit b89993a; 16 to
21 CPU s a run):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| t_inv, schematic → extracted (ps) | 38.56 → 40.18 | 54.12 → 57.34 | 28.04 → 28.73 |
| t_PFD, schematic → extracted (ps) | 185.7 → 198.3 | 253.4 → 272.1 | 141.0 → 147.2 |
| target 2·t_inv/t_PFD + 1 | 1.415 → 1.405 | 1.427 → 1.421 | 1.398 → 1.390 |
| Idn/Iup at code 24, vdd/2 (DC, the same on both) | 1.411 | 1.414 | 1.406 |
| pump_ratio_drawn, worst of 9 points (≤ 5 %) | 4.23 → 4.45 | 5.23 → 4.85 | 4.30 → 4.86 |

The ratio was sized again on the extraction (N1/N3 = 1.442, the reset NAND's
pull-down 3 µm), so the margin is thin: Idn/Iup itself moves by −4 to +4.5 %
over the tuning window and the codes. The drawing now stacks each mirror
finger on its cascode finger, so p1d and n1d carry under 20 fF of wiring each
(`doc/layout.rst`), and the holders, clamps and kick of the periodic pump are
drawn. On the current pair `signoff run signoff/pfd_cp.toml` at commit b6a086c
reads pump_ratio_drawn 4.46, 4.83 and 4.92 % with t_inv 40.07, 57.14 and
28.64 ps; the table above is the earlier drawing.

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
with the share of each cause. Jitter is an estimate: each noise source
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
ff_hot crossings, so pfd and cp come from their extraction). It runs 70 cases
and misses 9, which stay in as listed misses (`python3 benches/logic.py --run
RUN` at commit 4a649e4, 42.0 CPU s). The four ss temperature cases miss
because the ss_cold set is not yet fitted (listed as params_ss_cold). The
four ff temperature cases, trimmed at one end of the ff process and run at
the other on both channels, pass, the lowest at 3.02 MHz and 59.0° (trimmed
at ff_hot, run at ff_cold). Three of the four process swaps miss: trimmed at
ff_cold and run at ss_hot the loop runs at 6.00 and 6.45 MHz, and trimmed at
ss_hot and run at ff_cold on 5.6 GHz at 2.64 MHz. Those swaps change process
as well as temperature, which no chip sees, and `doc/design_notes.rst` gives
the attempts on them. The count gate's phase at K_VCO 153 and 155 MHz/V, a
third of typical, trims past code 63 with G0 3530, so calibration ends in its
code-high failure there. Every other case passes: lock on both channels at
every corner (about 16 µs), the four ways calibration can fail, loss of lock
and relock, three disturbances 250 µs apart, 18 targets across band gaps,
Icp·R2 at 1.33 times typical, the count gate's phase at the other two K_VCO
values, Idn/Iup 10 % high and low at every corner, 1 ms locked with no false
flag, the oscillator held 1,500 ppm off, the frequency monitor at ±20, ±100,
±1,000 and ±50,000 ppm and in lock, the phase monitor's flag changes at each
corner's detector edges, its flags and interrupt and its reading in lock, and
register access.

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
nine pulses kept as a table of their own, sets the model's pulse windows. In CI's whole run at 8eecf1a the loop bench took 2,829, 2,551
and 2,991 CPU s at tt, ss_hot and ff_cold (60 minutes allowed), the pump bench
485 to 545 CPU s a corner, the model bench 1,010, 825 and 838 CPU s a corner,
over its budget of 600 s (listed, with the attempts in
`doc/design_notes.rst`). pfd and cp are simulated with their fingers merged:
Magic's netlist carries every finger as its own transistor (525 in cp against
73 merged), which took three times the CPU time on the pump bench's in-phase
deck.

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

Each of these commands builds what it needs on a fresh clone. `tests/test_readme.py`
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
cells, benches, SPICE settings and three planted faults; `signoff/pfd_cp.toml`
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

In the whole CI run at 3e3dd8c (2,967 s of wall time, 323 CPU minutes) the
four planted faults of that time were caught: R2 a tenth of its length took
the phase margin to 20.0 to 27.7°, N1 in 32 fingers took the ratio error to
32.1 to 33.4 %, the band search that keeps its last band made the logic bench
exit 1 on its band-gap cases, and the missing finger made LVS read N1 at
226.07 µm against 230.88 µm. `signoff/pfd_cp.toml` ended SIGNOFF PASS (DRC,
LVS, extraction, pump_ratio_drawn 4.45 to 4.86 %, its fault); pfd's extracted
wiring is 201.7 fF and cp's 1,277.7 fF, and their areas 1,315 and
12,072 µm². The frequency monitor's fault was applied by hand to a copy at
commit 490bea0, where the logic bench printed "miss: freqmon" on three cases
and exited 1. In the whole CI run at 490bea0 every row of
`signoff/hushspur.toml` whose part is built was met at every corner except
two, which stand in `signoff/pending` with their figures and recorded
attempts: the model against transistors (51.5 %, 21.6 % and 37.9 % against
20 %) and the logic bench's two listed misses. That run's faults and
`signoff/pfd_cp.toml` are not recorded here.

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
| `doc/` | datasheet, design review, design notes, registers, model, noise estimate, flow, crossings, plots |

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
so in their first line.
