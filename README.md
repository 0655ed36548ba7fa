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

Every figure below comes from a simulation of the schematic (hand-written
transistor netlists with junction areas and estimated wire loads). Nothing is
drawn or extracted yet. The loop figures come from the loop bench
(`benches/loop.py`), run at typical with `signoff sim signoff/hushspur.toml loop
--corner tt` or by CI's `signoff run`; the others from the bench named.

| Row | Limit | Typical | Run |
|---|---|---|---|
| Lowest band at 0.3 V | ≤ 5.6 GHz | 5.335 GHz | VCO bench, transistors |
| Highest band at vdd − 0.3 V | ≥ 5.8 GHz | 6.604 GHz | VCO bench, transistors |
| Band overlap | ≥ 0.25 of spacing | 0.617 | VCO bench, transistors |
| Lock wander, last 10 cycles | ≤ 2 ps | 0.48 ps | loop bench, settling run (behavioural oscillator and divider, the rest transistors) |
| Frequency error, last 10 cycles | ≤ 100 ppm | 1.15 ppm | loop bench, settling run |
| Step from first to locked offset | ≥ 100 ps | 155 ps (−99.6 ps to +55.9 ps) | loop bench, settling run |
| Count and sign of correction | N = 29, toward lock | 29 every cycle; vtune −81 mV, offset −100 ps to −24 ps in 10 cycles | loop bench, transistor run (every block on transistors) |
| Power, locked at 5.8 GHz | ≤ 35 mW | 17.3 mW | loop bench, transistor run |
| Reference spur | ≤ −45 dBc | −67.2 dBc | pump bench, transistors with the measured K_VCO |
| Idn/Iup against 2·t_inv/t_PFD + 1 | ≤ 5 % | 3.87 % (5.29 % at ss_hot, open) | pump bench, transistors |

The pump bench measures t_inv = 39.3 ps and t_PFD = 164.5 ps at typical, so
the pump is sized for Idn/Iup = 1.478 (N1/N3 = 1.484). In lock the reference
leads the feedback edge by about 56 ps, close to 2·t_inv. The loop bench picks
band 4 at typical, with vtune 0.574 V and K_VCO 437 MHz/V, and the trim code
16 that holds Icp·K_VCO at its typical value. The lock transient of the
settling run at typical is in `doc/lock_transient.png`.

The loop rows also hold at ss_hot and ff_cold in the same CI run: lock
wander 0.48 and 0.50 ps, frequency error 1.16 and 0.17 ppm, step 136 and
174 ps, 29 oscillator cycles in every feedback period, and the tuning line
moved the right way (−57 and −120 mV) in the transistor run. Power is 11.9 mW
at ss_hot and 21.4 mW at ff_cold.

### Simulation time

The whole transistor deck (about 1,000 devices) runs at about 15 CPU seconds a
simulated nanosecond at a step of at most 3.4 ps (the loop bench's transistor
run at typical: 928 s for 60 ns on an idle machine), so 0.8 µs would take over three hours a
corner. The loop bench therefore uses the specification's two-run replacement:
a settling run of 0.8 µs with a behavioural oscillator and divider fitted at
the same corner (18 to 23 CPU minutes), and ten reference cycles with every
block on transistors, started with the tuning line at its lock value and the
reference 100 ps late (15 to 21 CPU minutes). The two run side by side, so a
corner takes about 23 minutes of wall time alone and about 32 minutes inside
CI's whole run, where every bench shares the eight cores.


## Commands

| Command | What it does |
|---|---|
| `make lock` | the closed loop on transistors at typical, and `doc/lock_transient.png` |
| `make test` | what CI runs: the unit tests, then `signoff run` whole on each configuration in `signoff/` |
| `make vco`, `make pump` | one bench at one corner (`CORNER=ss_hot`) |
| `make loop-behavioural` | the debugging deck with behavioural blocks |
| `make blocks` | the block decks (bias, divider, fcount, phmon, refbuf) at typical; fcount alone takes about 37 CPU minutes |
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
and every open item stands in `signoff/pending` with its reason. The stretch
row on jitter (1.2 ps) gates nothing and is printed as not measured until the
model exists.

In the last whole run, 11 of the 29 rows are met at every corner on the
schematic: the three oscillator rows, lock and frequency at typical and at
every corner, the start step, power, the spur and the spur over eight
mismatch samples. The pump ratio misses at ss_hot (5.29 % against 5 %), and
the rows of the model, the logic and its flow wait for those parts. A whole
`make test` took about 45 minutes on eight cores.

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

The plots are generated files: `doc/tuning_curves.png` by `benches/vco_plot.py`
from the VCO bench's table (`make plots`), `doc/lock_transient.png` by
`benches/lock_plot.py` from the loop bench's `offsets.csv` at typical (`make
lock`), and `sizing/gmid.png` with the CSV tables by `sizing/sweep.py`.
