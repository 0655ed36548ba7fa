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
loop-gain trim, lock and loss-of-lock detection, relock history, APB3
registers; the map is in `doc/registers.rst`). The loop model in `model/` is an
event-driven C++ simulator around the Verilated controller, whose block
parameters the model bench fits on transistors at each corner
(`doc/model.rst`). The monitors, the drawn PFD and pump, the logic's OpenROAD
flow and the datasheet are not built yet; `signoff/pending` lists them.

## Results

Nothing is drawn or extracted yet: "schematic" below means a simulation of
the hand-written transistor netlists with junction areas and estimated wire
loads, and "model" means the C++ loop model fitted to the schematic at the same
corner. Unless a row names another run, the figures come from CI's whole
`signoff run` on a clean clone (`.ci/run` in `/work/hushspur-ci`, started at commit 7e55570, before the last fits of `model/params/` and the pump bench's mended in-phase check); each bench and its rows are named
in `signoff/hushspur.toml`.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Lowest band at 0.3 V | ≤ 5.6 GHz | 5.343 | 5.208 | 5.451 | VCO bench, schematic |
| Highest band at vdd − 0.3 V | ≥ 5.8 GHz | 6.607 | 6.562 | 6.631 | VCO bench, schematic |
| Band overlap | ≥ 0.25 of spacing | 0.605 | 0.494 | 0.734 | VCO bench, schematic |
| Lock wander, last 10 cycles | ≤ 2 ps | timed out | 0.325 | timed out | loop bench, settling run (behavioural oscillator and divider, the rest schematic) |
| Frequency error, last 10 cycles | ≤ 100 ppm | timed out | 1.55 | timed out | loop bench, settling run |
| Step from first to locked offset | ≥ 100 ps | timed out | 102.0 | timed out | loop bench, settling run |
| Model against transistors, phase step | ≤ 20 % of the step | timed out | 62.6 (open) | timed out | loop bench, model against the settling run |
| Power, locked at 5.8 GHz | ≤ 35 mW | timed out | (12.2, not a row) | timed out | loop bench, transistor run (every block on the schematic) |
| Reference spur | ≤ −45 dBc | −68.1 | −61.1 | −84.6 | pump bench, schematic, with K_VCO at the lock point |
| Spur over 8 mismatch samples | ≤ −45 dBc | −77.2 to −67.4 (`signoff sim ... pump --samples 8` after the mended check) | | | pump bench, schematic |
| Idn/Iup against 2·t_inv/t_PFD + 1 | ≤ 5 % | 3.87 % | 4.33 % | 4.40 % | pump bench, schematic |
| Hold at 5.6 GHz, last 100 cycles | ≤ 2 ps | 0 | 0 | 0.00 | model bench (model; noiseless, so every locked cycle repeats) |
| Lock from reset, slower channel | ≤ 25 µs | 16.09 | 16.05 | 16.06 | model bench (model) |
| Bandwidth after trim, both channels | 3 to 5 MHz | 3.90 to 3.97 | 3.37 to 3.94 | 3.32 to 3.39 | model bench (model) |
| Phase margin after trim | ≥ 55° | 60.7 | 62.1 | 60.0 | model bench (model) |
| Divider headroom | ≥ 5 % | 35.0 | 13.0 | 35.0 | model bench (transistor divider measured; 35 % is the top of the search ladder) |
| Integrated jitter, 10 kHz to 100 MHz | ≤ 1.5 ps | 0.238 | | | model bench (model, an estimate from .noise and the ISF) |
| Logic bench | 0 failures, ≥ 12 cases | 2 listed misses of 48 | | | logic bench (model around the Verilated controller) |
| Reset test | 0 unknown outputs | 0 | | | logic bench (Icarus) |

The pump bench also prints the figures behind the ratio: t_inv 41.9, 58.8 and
30.4 ps and t_PFD 200.2, 275.0 and 151.0 ps at tt, ss_hot and ff_cold, and the
incremental gain near lock, 0.90, 0.87 and 0.93 of Iup. The model's
Fourier-series spur, from the fitted PFD delay, mismatch, switching, edges,
leakage and filter, is −80.5, −79.2 and −87.1 dBc (model bench), against the
pump bench's transistor ripple figures of −68.1, −61.1 and −84.6 dBc above:
the model's pulses are first-order, and the transistor pump's switching
glitch and DN tail (doc/design_notes.rst) add ripple that the model does not
carry.

### The ratioed pump in lock

The pump bench measures t_inv and t_PFD with the reference and feedback in
phase and sizes Idn/Iup = (2·t_inv/t_PFD) + 1 from them at typical
(N1/N3 = 1.428). In lock three different figures describe the pump's offset,
and they are easy to mix up. At typical (hand run of the pump bench,
`/work/runs/pump/j_tt`, schematic):

| Figure | Typical | What it is |
|---|---|---|
| 2·t_inv | 83.7 ps | the UP path's extra delay, twice; what the technique cancels |
| UP width − DN width at the pump | 69.7 ps (267.0 − 197.2 ps) | the widths whose charges balance, Iup·w_up = Idn·w_dn |
| reference-to-feedback edge offset at the pads | 43.5 ps, reference leading | the width difference less the skew between the reference path (refbuf) and the feedback path, 189.6 ps of reference path |

So the edge offset is not 2·t_inv: it carries the two paths' skew, and the
width difference sits below 2·t_inv by the share of the pulses spent switching.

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
drawn from the model on the committed typical fits.

### Logic bench

`benches/logic.py` runs the Icarus reset test (every output of
`hushspur_ctrl` checked through reset, release, a read of every register and
40 µs of calibration) and then the logic bench: the Verilated controller
closed around the model with the committed parameter sets of the three
corners (`model/params/`, generated by `make params`). With the committed sets it runs
48 cases and misses 2, which stay in as listed misses: with Idn/Iup 10 % high
the loop phase-locks but its UP−DN width difference lies above the lock
window, so lock is never declared; and trimmed on the ss_hot set then run on
the ff_cold set at 5.8 GHz, the kept band holds the channel only at 0.33 V,
where the bandwidth falls to 1.6 MHz. Every other case passes: lock on both
channels at every corner (16.0 to 16.3 µs), the four ways calibration can fail,
loss of lock and relock, three disturbances 250 µs apart, 18 targets across
band gaps, Icp·R2 at 1.33 times typical, the count gate's phase at four
K_VCO values, 1 ms locked with no false flag, the oscillator held 1,500 ppm
off, and register access (hand run `/work/runs/integ/logic3`, 38 CPU s).

### Simulation time

The whole transistor deck (about 1,000 devices) runs at about 15 CPU seconds a
simulated nanosecond at a step of at most 3.4 ps, so 0.8 µs would take over
three hours a corner. The loop bench therefore uses the specification's
two-run replacement: a settling run of 0.8 µs with a behavioural oscillator and
divider fitted at the same corner, and ten reference cycles with every block
on transistors, started with the tuning line at its lock value and the
reference 100 ps late. Beside them it fits what the model's step response
needs and compares the two. In that CI run the loop bench at ss_hot took
2,603 CPU s, and the runs at tt and ff_cold had not finished after the
40 minutes then allowed, because the machine was also running the parameter
fits and other hand runs beside CI; the loop bench is now allowed 60 minutes.
The pump bench took 232 to 261 CPU s a run and the model bench 672 to 974 CPU s
a corner. Without a loaded machine the loop bench at typical took 21.5 minutes
of wall time and 2,357 CPU s with its model comparison (hand run
`/work/runs/loopcmp/tt`, before the pump and filter were reworked).

## Commands

| Command | What it does |
|---|---|
| `make lock` | the loop bench at typical (both runs and the model comparison), and `doc/lock_transient.png`; it ends with signoff's status |
| `make test` | what CI runs: the model build, the unit tests, then `signoff run` whole on each configuration in `signoff/` |
| `make vco`, `make pump` | one bench at one corner (`CORNER=ss_hot`) |
| `make model`, `make model-test` | the loop model and logic bench, and the model's own tests |
| `make logic` | the Icarus reset test and the logic bench |
| `make params` | the committed parameter sets `model/params/*.txt`, fitted at the three corners (about 10 CPU minutes a corner) |
| `make lock-from-reset`, `make noise-plot` | `doc/lock_from_reset.png` and `doc/phase_noise.png` from the model on the typical fits |
| `make loop-behavioural` | the debugging deck with behavioural blocks |
| `make blocks` | the block decks (bias, divider, fcount, phmon, refbuf) at typical; fcount alone takes about 30 CPU minutes |
| `make plots` | the tuning curves, `doc/tuning_curves.png` |
| `make sizing` | the sizing tables, again |

`make test` needs `PDK_ROOT` with the ihp-sg13g2 kit, ngspice with OSDI,
Verilator, Icarus Verilog, g++, Python 3 with numpy, matplotlib and pytest,
and `signoff`. A missing one stops make with a message. The two `fcount_long`
counts (1 CPU hour each) and `sizing/loop_filter.py` are run by hand; their
results are in `doc/design_notes.rst` and `sizing/loop_filter.csv`.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it installed.
The limits come from the specification, in `signoff/hushspur.limits.toml`, which
is a locked copy (as is `signoff/pfd_cp.limits.toml`, for the drawn PFD and
pump to come). `signoff/hushspur.toml` adds the cells, benches, SPICE settings
and the three planted faults (`tests/faults/`: R2 drawn a tenth of its length
must fail the phase margin; the DN mirror drawn at the UP mirror's width must
fail the pump ratio; a band search that keeps the last band it counted must
fail the logic bench's band-gap cases). The last line of `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. While rows or parts are still
open, the run ends SIGNOFF OPEN, and every open item stands in
`signoff/pending` with its reason. The stretch row on jitter (1.2 ps) gates
nothing.

That CI run ended with the loop bench's two time-outs and six mismatch
samples of the pump bench stopped by the bench's own in-phase check, which a
mismatch sample's reference-path skew (up to about 17 ps) tripped; both are
mended in the commits after it, and the whole run on a clean clone after
them is what decides. Every row of the model bench that has its part built was met at every corner in
it, and so were the oscillator rows, the spur, the pump ratio and the loop
rows at ss_hot. Of the planted faults, R2 drawn a tenth of its length and the
DN mirror at the UP mirror's width were caught; the band-search fault's clean
copy failed there because that clone's ss_hot parameter set predated the last
fits, and on the committed sets the clean copy passes and the fault copy
misses 8 band-gap cases (hand runs in `/work/runs/integ`). What is open is in
`signoff/pending`, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | the leaf blocks and `pll_core.spice` |
| `benches/` | ngspice decks and the command benches (`pump.py`, `loop.py`, `model.py`, `logic.py`, `noise.py`) |
| `hushspur/` | measurement, fitting and simulation helpers shared by the benches |
| `rtl/` | the controller (SystemVerilog) |
| `model/` | the loop model, the logic bench and the committed parameter sets |
| `sizing/` | the sweep script and its generated tables |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | unit tests of the measurement and model code, the reset test, the planted faults, and their cases |
| `doc/` | design review, design notes, registers, model, noise estimate, plots |

The plots are generated files: `doc/tuning_curves.png` by `benches/vco_plot.py`
from the VCO bench's table (`make plots`), `doc/lock_transient.png` by
`benches/lock_plot.py` from the loop bench's `offsets.csv` at typical (`make
lock`), `doc/lock_from_reset.png` by `model/lock_plot.py` from the model's
run on `model/params/tt.txt` (`make lock-from-reset`), `doc/phase_noise.png` by
`benches/noise_plot.py` from the same run (`make noise-plot`),
`sizing/gmid.png` with the CSV tables by `sizing/sweep.py`, and
`sizing/loop_filter.csv` by `sizing/loop_filter.py`. The parameter sets
`model/params/*.txt` are written by `benches/model.py` through `make params`,
and say so in their first line.
