#!/usr/bin/env python3
"""Small-signal tuning-port capacitance of the running oscillator."""

import argparse
import concurrent.futures
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hushspur import measure, spice  # noqa: E402

FREQUENCIES = (20e6, 60e6)
AMPLITUDE_V = 10e-3
SOURCE_OHM = 1e3
ICP_CODE = 24
BAND_5G8 = 4
START_S = 3e-9
T_STEP_MAX = 3.4e-12
# A cubic would already absorb part of a window that holds one period of the lowest tone.
DRIFT_ORDER = 2
MINIMUM_TONE_V = 1e-3

DECK = """hushspur tuning-port admittance, band {band}, vtune {vtune:.3f} V, tones {sign}
.include {header}
.include {netlist}
.include {root}/benches/driver.spice
.include {root}/benches/mixer_load.spice

vdd vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}
xdhigh vddb high vddb 0 bench_driver
xdlow 0 low vddb 0 bench_driver

xbias {code} icp ivco ipresc ilobuf vdd 0 bias
xicpload icp icp 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xvco port {band_pins} ivco outp outn vdd 0 vco

* next stages
xlobuf outp outn lo_p lo_n ilobuf vdd 0 lobuf
xpresc outp outn low ipresc pclk vdd 0 presc
* the counters' clock input stands in as its gate load
cload_counters pclk 0 15f
xmixp lo_p 0 mixer_load
xmixn lo_n 0 mixer_load

* estimated wire loads
cwire_outp outp 0 30f
cwire_outn outn 0 30f
cwire_pclk pclk 0 40f
cwire_ivco ivco 0 100f
cwire_ipresc ipresc 0 100f
cwire_ilobuf ilobuf 0 100f
cwire_icp icp 0 100f

* tuning line: bias, tones, a 1 kOhm source, then the ammeter at the port
vline_dc tone0 0 {vtune:.5f}
{tones}
rsource tone{count} line {source_ohm:g}
cwire_line line 0 100f
vport line port 0

.ic v(outp)={{vdd/2+0.1}} v(outn)={{vdd/2-0.1}} {presc_ic}
.control
set num_threads=1
option method=trap rshunt=1e9 gmin=1e-11 itl1=400 itl2=400
save v(line) i(vport) v(outp) v(outn)
tran 1p {t_stop:.4e} 0 {t_max:.3e}
let vd = v(outp) - v(outn)
let iport = i(vport)
wrdata {data} v(line) iport vd
rusage all
.endc
.end
"""


class CportError(RuntimeError):
    """A port measurement that gives no figure."""


@dataclasses.dataclass(frozen=True)
class PortAdmittance:
    band: int
    vtune: float
    frequencies: tuple
    capacitance: tuple
    conductance: tuple
    cpu_s: float


def pins(value, count):
    """A static control word, MSB first, on the high or low driver."""
    return " ".join("high" if (value >> bit) & 1 else "low" for bit in range(count - 1, -1, -1))


def presc_ic():
    """A legal prescaler state, which has no stable operating point of its own."""
    return " ".join(f"v(xpresc.{latch}p)={{vdd}} v(xpresc.{latch}n)={{vdd-0.45}}"
                    for latch in ("m1", "q1", "m2", "q2", "m3", "q3"))


def tones(frequencies, amplitude):
    return "\n".join(f"vtone{k + 1} tone{k + 1} tone{k} sin(0 {amplitude:.4e} {f:.6e} 0)"
                     for k, f in enumerate(frequencies))


def cycle_means(t, vd, *signals):
    """Each signal averaged over every whole oscillator cycle, at the cycles' midpoints."""
    edges = measure.crossings(t, vd, 0.0, "rise")
    if edges.size < 3:
        raise CportError(f"the oscillator gave {edges.size} rising crossings")
    means = []
    for signal in signals:
        charge = np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(t))))
        at_edges = np.interp(edges, t, charge)
        means.append(np.diff(at_edges) / np.diff(edges))
    return 0.5 * (edges[1:] + edges[:-1]), means


def phasors(t, values, frequencies, t0, t1, order=DRIFT_ORDER):
    """Complex amplitudes of each tone in a least-squares fit with a polynomial drift.

    A phasor p stands for Re(p·exp(j·2π·f·t)), so a capacitor's current leads its voltage by +90°.
    """
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 2 * len(frequencies) + order + 4:
        raise CportError(f"too few samples ({np.count_nonzero(inside)}) in the window")
    x = t[inside]
    span = t1 - t0
    columns = [((x - t0) / span) ** power for power in range(order + 1)]
    for f in frequencies:
        columns += [np.cos(2 * math.pi * f * x), np.sin(2 * math.pi * f * x)]
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis, values[inside], rcond=None)
    tone = solution[order + 1:]
    return np.array([complex(tone[2 * k], -tone[2 * k + 1]) for k in range(len(frequencies))])


def admittance(runs, frequencies, t0, t1):
    """Port admittance at each tone from a pair of runs whose tones have opposite signs.

    Each run is (t, v_line, i_port, vd). Subtracting the pair cancels the slow settling of the
    varactor gate feeds and every even-order product, which a single run cannot tell from the tones.
    """
    if len(runs) != 2:
        raise ValueError("the measurement takes exactly two runs")
    voltage, current = [], []
    for t, line, port, vd in runs:
        middle, (v_mean, i_mean) = cycle_means(t, vd, line, port)
        voltage.append(phasors(middle, v_mean, frequencies, t0, t1))
        current.append(phasors(middle, i_mean, frequencies, t0, t1))
    dv = voltage[0] - voltage[1]
    di = current[0] - current[1]
    if np.any(np.abs(dv) < MINIMUM_TONE_V):
        raise CportError(f"tones of {np.abs(dv) / 2} V on the tuning line, too small to measure")
    return di / dv


def check_window(frequencies, t0, t1):
    for f in frequencies:
        periods = (t1 - t0) * f
        if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
            raise ValueError(f"the window holds {periods:.4f} periods of {f:g} Hz, not a whole number")


def measure_cport(env, band, vtune, frequencies=FREQUENCIES, code=ICP_CODE, label=None, workers=1,
                  amplitude=AMPLITUDE_V, t_step=T_STEP_MAX):
    """C and G of the tuning port at each frequency, on one band and tuning voltage at env's corner.

    The oscillator runs with its prescaler and LO buffer, and 10 mV tones reach the tuning line
    through 1 kOhm. Two transients of 3 ns plus one period of the lowest tone (53 ns for 20 and
    60 MHz, about 75 CPU s each), side by side when workers is 2. Prints and returns the CPU time.
    """
    frequencies = tuple(float(f) for f in frequencies)
    t0, t1 = START_S, START_S + 1 / min(frequencies)
    check_window(frequencies, t0, t1)
    label = label or f"b{band}_{vtune:.3f}"

    def run(sign, name):
        stem = f"cport_{label}_{name}"
        deck = env.workdir / f"{stem}.spice"
        deck.write_text(DECK.format(
            band=band, vtune=vtune, sign=name, header=env.header, netlist=env.netlist, root=ROOT,
            band_pins=pins(band, 3), code=pins(code, 6), tones=tones(frequencies, sign * amplitude),
            count=len(frequencies), source_ohm=SOURCE_OHM, presc_ic=presc_ic(), t_stop=t1 + 0.2e-9,
            t_max=t_step, data=f"{stem}.txt"))
        log = spice.run_ngspice(deck, env.workdir, env.workdir / f"{stem}.log")
        wave = measure.read_wrdata(env.workdir / f"{stem}.txt", ["line", "iport", "vd"])
        return analysis_seconds(log, stem), (wave["time"], wave["line"], wave["iport"], wave["vd"])

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(run, (1, -1), ("plus", "minus")))
    cpu = sum(seconds for seconds, _ in done)
    y = admittance([wave for _, wave in done], frequencies, t0, t1)
    omega = 2 * math.pi * np.array(frequencies)
    capacitance = tuple(float(c) for c in y.imag / omega)
    conductance = tuple(float(g) for g in y.real)
    if not all(c > 0 for c in capacitance):
        raise CportError(f"port capacitance not positive at {vtune:.3f} V: {capacitance}")
    print(f"cpu_cport_{label}_s = {cpu:.1f}")
    return PortAdmittance(band, vtune, frequencies, capacitance, conductance, cpu)


def analysis_seconds(log, name):
    """ngspice's own count of the run's analysis time, from 'rusage all'."""
    for line in log.splitlines():
        if line.startswith("Total analysis time (seconds)"):
            return float(line.split("=")[1])
    raise CportError(f"{name}: ngspice printed no analysis time")


def main(argv=None):
    parser = spice.add_arguments(argparse.ArgumentParser(description=__doc__))
    parser.add_argument("--band", type=int, default=BAND_5G8, help="oscillator band (default 4)")
    parser.add_argument("--vtune", type=float, nargs="*", help="tuning voltages (default 0.3 V, vdd/2, vdd - 0.3 V)")
    args = parser.parse_args(argv)
    try:
        env = spice.environment(args)
        spice.prepare_run_dir(env.workdir)
        points = args.vtune or [0.3, env.vdd / 2, env.vdd - 0.3]
        labels = ("lo", "mid", "hi") if not args.vtune else [f"{v:.3f}" for v in points]
        results = [measure_cport(env, args.band, v, label=label) for v, label in zip(points, labels)]
    except (CportError, spice.NgspiceError, spice.SetupError, ValueError, OSError) as error:
        print(f"cport bench failed: {error}", file=sys.stderr)
        return 1
    for label, result in zip(labels, results):
        for f, c, g in zip(result.frequencies, result.capacitance, result.conductance):
            print(f"cport_{label}_{f / 1e6:.0f}mhz_pf = {c * 1e12:.4f}")
            print(f"gport_{label}_{f / 1e6:.0f}mhz_us = {g * 1e6:.3f}")
    print(f"cpu_s = {sum(result.cpu_s for result in results):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
