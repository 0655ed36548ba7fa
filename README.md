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
`analog/pll_core.spice` joins them with estimated wire loads. The logic, the
C++ loop model, the monitors' registers and the drawn PFD and pump are not
built yet; `signoff/pending` lists them.

## Results

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make lock` | the closed loop on transistors at typical, and `doc/lock_transient.png` |
| `make test` | what CI runs: the unit tests, then `signoff run` whole on each configuration in `signoff/` |
| `make vco`, `make pump` | one bench at one corner (`CORNER=ss_hot`) |
| `make loop-behavioural` | the debugging deck with behavioural blocks |
| `make plots` | the tuning curves, `doc/tuning_curves.png` |
| `make sizing` | the sizing tables, again |

`make test` needs `PDK_ROOT` with the ihp-sg13g2 kit, ngspice with OSDI,
Python 3 with numpy, matplotlib and pytest, and `signoff`. A missing one stops
make with a message.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it installed.
The limits come from the specification, in `signoff/hushspur.limits.toml`, which
is a locked copy. `signoff/hushspur.toml` adds the cells, benches and SPICE
settings. The last line of `signoff run` is its verdict, and only SIGNOFF PASS
is signed off. While rows or parts are still open, the run ends SIGNOFF OPEN,
and every open item stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | the leaf blocks and `pll_core.spice` |
| `benches/` | ngspice decks and the command benches (`pump.py`, `loop.py`) |
| `hushspur/` | measurement and simulation helpers shared by the benches |
| `sizing/` | the sweep script and its generated tables |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | unit tests of the measurement code, and their cases |
| `doc/` | design review, design notes, plots |
