#!/usr/bin/env python3
"""Short gated count of the calibration counter at one corner."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hushspur import spice  # noqa: E402

BITS = 14
F_CLOCK = 1.45e9
CYCLES = 100
CLOCK_START_S = 1e-9
CLEAR_RELEASE_S = 2e-9
OPEN_CYCLES = 6
READ_AFTER_S = 8e-9
STEPS_PER_PERIOD = 15
EDGE_S = 40e-12

# a bit must sit outside this share of vdd to be read
LOW_MAX = 0.2
HIGH_MIN = 0.8

DECK = """hushspur fcount short count, {cycles} cycles at {f_ghz:.3f} GHz
.include {header}
.include {netlist}
.include {root}/benches/driver.spice
.options method=trap

vdd vdd 0 {{vdd}}
vdd_fcount vdd_fcount 0 {{vdd}}

* prescaler output
* A sine sets no breakpoints, so the run takes about half the time steps of a pulse source.
* The driver squares it up.
vclk clksrc 0 sin({{vdd/2}} {{vdd/2}} {frequency} {clock_start} 0 -90)
xclk_driver clksrc clk vdd 0 bench_driver
cwire_clk clk 0 40f

* gate and clear from the logic
vgate gatesrc 0 pwl(0 0 {t_open} 0 {t_open_end} {{vdd}} {t_close} {{vdd}} {t_close_end} 0)
xgate_driver gatesrc gate vdd 0 bench_driver
vclear clearsrc 0 pwl(0 {{vdd}} {t_clear} {{vdd}} {t_clear_end} 0)
xclear_driver clearsrc clear vdd 0 bench_driver
cwire_gate gate 0 20f
cwire_clear clear 0 20f

xfcount clk gate clear {outputs} vdd_fcount 0 fcount

* routes to the logic
{routes}

.control
tran {t_max} {t_stop} 0 {t_max}
{measures}
rusage all
.endc

.end
"""


class CountError(RuntimeError):
    """The counter's outputs give no count."""


def read_count(levels, vdd):
    """Count from the output voltages, bit 0 first; a bit between the logic levels fails."""
    if len(levels) != BITS:
        raise CountError(f"{len(levels)} output levels for a {BITS}-bit counter")
    if not vdd > 0:
        raise CountError(f"supply {vdd} V")
    count = 0
    for bit, level in enumerate(levels):
        if level >= HIGH_MIN * vdd:
            count += 1 << bit
        elif level > LOW_MAX * vdd:
            raise CountError(f"q{bit} at {level:.3f} V, between the logic levels of a {vdd} V supply")
    return count


def deck(env, cycles, frequency):
    period = 1 / frequency
    t_open = CLOCK_START_S + (OPEN_CYCLES + 0.4) * period
    t_close = t_open + cycles * period
    t_read = t_close + READ_AFTER_S
    bits = range(BITS - 1, -1, -1)
    text = DECK.format(
        header=env.header, netlist=env.netlist, root=ROOT, cycles=cycles, f_ghz=frequency / 1e9,
        clock_start=CLOCK_START_S, edge=EDGE_S, frequency=frequency,
        t_open=t_open, t_open_end=t_open + EDGE_S, t_close=t_close, t_close_end=t_close + EDGE_S,
        t_clear=CLEAR_RELEASE_S, t_clear_end=CLEAR_RELEASE_S + 0.1e-9,
        outputs=" ".join(f"q{bit}" for bit in bits),
        routes="\n".join(f"cwire_q{bit} q{bit} 0 20f" for bit in bits),
        t_max=period / STEPS_PER_PERIOD, t_stop=t_read + 0.5e-9,
        measures="\n".join(f"meas tran level_q{bit} find v(q{bit}) at={t_read}\n"
                           f'echo "fcount_q{bit}_v = $&level_q{bit}"' for bit in range(BITS)))
    return text


def short_count(env, cycles=CYCLES, frequency=F_CLOCK, name="fcount_short"):
    """Expected and read count of a short gate, and ngspice's analysis time of the run.

    Raises spice.NgspiceError when the run fails and CountError when a bit is unreadable.
    """
    path = env.workdir / f"{name}.spice"
    path.write_text(deck(env, cycles, frequency))
    log = spice.run_ngspice(path, env.workdir, env.workdir / f"{name}.log")
    figures = spice.parse_figures(log)
    missing = [bit for bit in range(BITS) if f"fcount_q{bit}_v" not in figures]
    if missing:
        raise CountError(f"{name}: no level printed for q{', q'.join(map(str, missing))}")
    read = read_count([figures[f"fcount_q{bit}_v"] for bit in range(BITS)], env.vdd)
    seconds = [line.split("=")[1] for line in log.splitlines() if line.startswith("Total analysis time")]
    if not seconds:
        raise CountError(f"{name}: ngspice printed no analysis time")
    return {"fcount_short_expected": cycles, "fcount_short_read": read,
            "fcount_short_error": read - cycles, "fcount_short_analysis_s": float(seconds[0])}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    spice.add_arguments(parser)
    parser.add_argument("--cycles", type=int, default=CYCLES, help="gate length in clock cycles")
    parser.add_argument("--frequency", type=float, default=F_CLOCK, help="prescaler clock (Hz)")
    args = parser.parse_args(argv)
    env = spice.environment(argparse.Namespace(corner=args.corner, run=args.run))
    figures = short_count(env, args.cycles, args.frequency)
    for key, value in figures.items():
        print(f"{key} = {value:g}")
    return 0 if figures["fcount_short_error"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
