#!/usr/bin/env python3
"""Pump bench: the PFD and the ratioed charge pump near lock, with the reference spur."""

import argparse
import concurrent.futures
import math
import re
import resource
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hushspur import calibration, fits, measure, spice, trim  # noqa: E402

F_REF = 200e6
T_REF = 1 / F_REF
N_DIV = 29
F_TARGET = N_DIV * F_REF

NOMINAL_CODE = 24
LOWEST_CODE = 8
HIGHEST_CODE = 63
WINDOW_MARGIN_V = 0.3

# timing of the transient decks
T_START = 2e-9
EDGE = 50e-12
STEP_PULSE = 10e-12
STEP_LOOP = 50e-12
PULSE_LEAD = 1.5e-9
PULSE_CYCLES = 2
GAIN_SPAN = 20e-12
RIPPLE_CYCLES = 3
GAIN_CYCLES = 2
SEARCH_CYCLES = 2
SEARCH_RUNS = 3
SEARCH_STEPS = (-1, 0, 1)

# Cycle 1 opens at the first reference edge, T_START. The pump is enabled from t = 0 and repeats
# itself only some cycles after enable, so nothing but the enable table is read before SETTLED_CYCLE.
SETTLED_CYCLE = 10
DRIFT_CYCLE = 40
# off-state levels are sampled this long before a cycle's reference edge, with both sources off
OFF_LEAD = 0.25e-9
# the phase monitor's window is 2 t_inv with this margin either side
MONITOR_MARGIN = 20e-12
PUMP_NODES = ("g1p", "g1n", "p1d", "n1d")

WORKERS = 2

# cells of the two configurations
LOOP_CELLS = {"refbuf", "pfd", "cp", "lf", "bias", "vco"}
PAIR_CELLS = {"pfd", "cp"}

# about C1 + C2 of the loop filter
FILTER_LOAD = 27e-12

PREAMBLE = """{title}
.include {header}
.include {netlist}
.include {root}/benches/driver.spice
{extra}.options method=trap reltol=1e-4 abstol=1e-13

vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
"""

# a tail of the bias block that this bench does not power, sunk by a diode
SINK = "xsink_{name}{tag} {name}{tag} {name}{tag} 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u\n"

class BenchError(RuntimeError):
    """A run that gives no figure."""


# measurement helpers

def first_order_fit(t, current, level, gate_on, gate_off):
    """Rise and fall of a current pulse as first-order steps.

    The switch gate turns on at gate_on and off at gate_off. Returns the 10, 50 and
    90 % crossings of the rise, the 90 and 10 % crossings of the fall, and time
    constants from the 10 to 90 % spans; a step that never reaches 90 % of level
    before gate_off fails, since its time constant would be a guess.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (level > 0 and math.isfinite(level)):
        raise ValueError(f"level must be positive, not {level!r}")
    if not gate_off > gate_on:
        raise ValueError("the gate must turn off after it turns on")

    def first(fraction, edge, after, before=math.inf):
        times = measure.crossings(t, current, fraction * level, edge)
        times = times[(times > after) & (times < before)]
        if times.size == 0:
            raise ValueError(f"the current never {edge}s through {fraction:.0%} of {level:.4g} A")
        return float(times[0])

    rise = {fraction: first(fraction, "rise", gate_on, gate_off) for fraction in (0.1, 0.5, 0.9)}
    # the fall is taken around the last drop below 10 %, since switching spikes cross 90 % more than once
    fall10 = first(0.1, "fall", rise[0.9])
    drops = measure.crossings(t, current, 0.9 * level, "fall")
    drops = drops[(drops > rise[0.9]) & (drops < fall10)]
    if drops.size == 0:
        raise ValueError(f"the current never falls through 90% of {level:.4g} A")
    fall90 = float(drops[-1])
    tau_on = (rise[0.9] - rise[0.1]) / math.log(9)
    tau_off = (fall10 - fall90) / math.log(9)
    return {
        "t10": rise[0.1], "t50": rise[0.5], "t90": rise[0.9],
        "fall90": fall90, "fall10": fall10,
        "tau_on": tau_on, "tau_off": tau_off,
        "start": rise[0.1] - tau_on * math.log(10 / 9),
        "stop": fall90 - tau_off * math.log(10 / 9),
    }


def lock_line(offsets, charges):
    """Straight line through (offset, net charge a cycle): the offset of zero charge and the slope."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 2 or offsets.size != charges.size:
        raise ValueError("need at least two offsets, each with its charge")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("offsets or charges hold NaN")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise ValueError(f"net charge does not rise with the feedback delay (slope {slope:g} C/s)")
    return -intercept / slope, slope


def search_line(offsets, charges):
    """Offset of zero net charge from the three neighbouring offsets around it, their slope and their middle offset.

    A line through all the offsets picks the neighbours; the pump's charge bends with the offset, so
    only the three nearest the zero set the result.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 3 or offsets.size != charges.size:
        raise ValueError("need at least three offsets, each with its charge")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("the offsets must rise")
    estimate, _ = lock_line(offsets, charges)
    middle = 1 + int(np.argmin(abs(offsets[1:-1] - estimate)))
    delay, slope = lock_line(offsets[middle - 1:middle + 2], charges[middle - 1:middle + 2])
    return delay, slope, float(offsets[middle])


def incremental_gain(charge_early, charge_late, span, iup):
    """Slope of net charge a cycle against feedback delay over span, as a share of Iup."""
    if not (span > 0 and iup > 0):
        raise ValueError("span and Iup must be positive")
    return (charge_late - charge_early) / span / iup


def cycle_edge(cycle):
    """Reference source edge that opens a cycle; cycle 1 opens at T_START."""
    if cycle < 1:
        raise ValueError(f"cycles count from 1, not {cycle}")
    return T_START + (cycle - 1) * T_REF


def cycle_window(cycle):
    """Span over which a cycle's net charge is taken, from 1 ns before its reference edge."""
    begin = cycle_edge(cycle) - 1e-9
    return begin, begin + T_REF


def search_schedule(centre, offsets, repeat=SEARCH_CYCLES):
    """Feedback delay of each cycle for a lock search, and the cycle read at each offset.

    centre is held from enable up to the settled cycles; each offset then runs for repeat cycles
    and its last cycle is read.
    """
    delays = [centre] * (SETTLED_CYCLE - 1)
    measured = []
    for offset in offsets:
        delays += [offset] * repeat
        measured.append(len(delays))
    return delays, measured


def hold_schedule(delay, hold=DRIFT_CYCLE, span=GAIN_SPAN, repeat=GAIN_CYCLES):
    """Delays that hold one offset from enable for hold cycles, then step it early, late and early again.

    Returns the delays and the last cycle of each step. The mean of the two early steps cancels a
    slow drift of the balance.
    """
    if hold < SETTLED_CYCLE + RIPPLE_CYCLES - 1:
        raise ValueError(f"a hold of {hold} cycles ends before the ripple cycles")
    delays = [delay] * hold
    ends = []
    for offset in (-span, span, -span):
        delays += [delay + offset] * repeat
        ends.append(len(delays))
    return delays, ends


def balance_drift(charge_first, charge_last, slope):
    """Move of the zero-charge offset between two cycles at one held offset, from the lock search's slope."""
    if not (math.isfinite(slope) and slope > 0):
        raise ValueError(f"the lock search's slope must be positive, not {slope!r}")
    if not (math.isfinite(charge_first) and math.isfinite(charge_last)):
        raise ValueError("a net charge is not a number")
    return (charge_last - charge_first) / slope


def width_centre_margin(width_difference, t_inv, margin=MONITOR_MARGIN):
    """Room left between the locked width difference and the edge of the phase monitor's window around 2 t_inv."""
    return margin - abs(width_difference - 2 * t_inv)


def window_mean(t, v, begin, end):
    """Mean of a sampled waveform over [begin, end], by trapezoids with the ends interpolated."""
    inside = (t > begin) & (t < end)
    times = np.concatenate(([begin], t[inside], [end]))
    values = np.concatenate(([np.interp(begin, t, v)], v[inside], [np.interp(end, t, v)]))
    return np.trapezoid(values, times) / (end - begin)


def tuning_ripple(t, v, first_cycle, cycles):
    """f_ref component of the tuning line over whole cycles, with the residual ramp taken out, and the ramp a cycle.

    The ramp is the move of the cycle mean from the first cycle to the last, so a ripple of any
    shape and phase leaves it alone, as a straight-line fit would not.
    """
    if cycles < 2:
        raise ValueError("the ramp needs at least two cycles")
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    t0 = cycle_window(first_cycle)[0]
    t1 = t0 + cycles * T_REF
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 10 * cycles:
        raise ValueError(f"the tuning line has {np.count_nonzero(inside)} samples in cycles {first_cycle} "
                         f"to {first_cycle + cycles - 1}")
    # the residual net charge leaves a ramp, which a locked loop would null: take it out
    ramp = (window_mean(t, v, t1 - T_REF, t1) - window_mean(t, v, t0, t0 + T_REF)) / (cycles - 1)
    flat = v - ramp * (t - t0) / T_REF
    return measure.fourier_component(t, flat, F_REF, t0, t1), ramp


def off_levels(t, levels, sw_p, sw_n, cycles, vdd, lead=OFF_LEAD):
    """Each pump node's level just before the reference edge of each cycle, while its own source is off.

    levels maps g1p, p1d (UP source) and g1n, n1d (DN source) to their waveforms; sw_p is the UP
    switch gate (off when high) and sw_n the DN switch gate (off when low).
    """
    t = np.asarray(t, dtype=float)
    if t.size < 2 or np.any(np.diff(t) < 0):
        raise ValueError("the time axis must rise")
    missing = [node for node in PUMP_NODES if node not in levels]
    if missing:
        raise ValueError(f"no waveform of {', '.join(missing)}")
    for name, wave in (*levels.items(), ("sw_p", sw_p), ("sw_n", sw_n)):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != t.shape or not np.all(np.isfinite(wave)):
            raise ValueError(f"the waveform of {name} is not one finite sample a time point")
    result = {}
    for cycle in cycles:
        when = cycle_edge(cycle) - lead
        if not t[0] <= when <= t[-1]:
            raise ValueError(f"cycle {cycle}: {when:g} s is outside the run")
        up_off = np.interp(when, t, sw_p) > vdd / 2
        dn_off = np.interp(when, t, sw_n) < vdd / 2
        for node in PUMP_NODES:
            if not (up_off if node in ("g1p", "p1d") else dn_off):
                raise ValueError(f"cycle {cycle}: the source of {node} is on {lead * 1e12:.0f} ps before the reference edge")
            result[node, cycle] = float(np.interp(when, t, levels[node]))
    return result


def phase_figures(phase):
    """Figures of the in-phase run, with the ratio target that its t_inv and t_PFD give."""
    figures = {
        "t_inv_ps": phase["t_inv"] * 1e12,
        "t_pfd_ps": phase["t_pfd"] * 1e12,
        "in_phase_skew_ps": phase["edge_skew"] * 1e12,
        "ratio_target": 2 * phase["t_inv"] / phase["t_pfd"] + 1,
        "pfd_up_delay_ps": phase["pfd_up_delay"] * 1e12,
        "pfd_dn_delay_ps": phase["pfd_dn_delay"] * 1e12,
        "up_path_ps": phase["up_path"] * 1e12,
        "dn_path_ps": phase["dn_path"] * 1e12,
    }
    if "ref_path_skew" in phase:
        figures["ref_path_skew_ps"] = phase["ref_path_skew"] * 1e12
    figures["q_up_pulse_fc"] = phase["q_up_pulse"] * 1e15
    figures["q_dn_pulse_fc"] = phase["q_dn_pulse"] * 1e15
    return figures


def ratio_figures(dc, code, target):
    """Pump currents and Idn/Iup at the window's ends and middle at the lowest, trimmed and highest codes.

    dc is what dc_currents gives for those codes and the typical one. Returns the figures, with the
    worst error against target, and the code and output voltage where that error lies.
    """
    figures = {}
    errors = []
    points = []
    for entry in sorted({LOWEST_CODE, code, HIGHEST_CODE}):
        window = dc["window"][entry]
        for index, label in enumerate(("lo", "mid", "hi")):
            iup, idn = window["iup"][index], window["idn"][index]
            if not (iup > 0 and idn > 0):
                raise BenchError(f"code {entry} at {window['vout'][index]:.2f} V: a pump current is not positive")
            figures[f"iup_ua_c{entry}_{label}"] = iup * 1e6
            figures[f"idn_ua_c{entry}_{label}"] = idn * 1e6
            errors.append((idn / iup) / target - 1)
            points.append((entry, window["vout"][index]))
        middle = window["idn"][1] / window["iup"][1]
        figures[f"ratio_c{entry}_mid"] = middle
        flatness = [window["idn"][k] / window["iup"][k] / middle - 1 for k in range(3)]
        figures[f"ratio_window_pct_c{entry}"] = 100 * measure.worst(flatness)[0]
    error, worst = measure.worst(errors)
    figures["ratio_error_pct"] = 100 * abs(error)
    nominal = dc["window"][NOMINAL_CODE]
    figures["iup_ua_c24_mid"] = nominal["iup"][1] * 1e6
    figures["idn_ua_c24_mid"] = nominal["idn"][1] * 1e6
    figures["ratio_c24_mid"] = nominal["idn"][1] / nominal["iup"][1]
    figures["leak_na"] = dc["leak"] * 1e9
    return figures, points[worst]


def measures(log):
    """Every 'name = number' that a .meas or echo line printed."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)", log):
        found[name.lower()] = float(value)
    return found


def needed(values, names, what):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{what}: measure {', '.join(missing)} missing")
    return [values[name] for name in names]


def header_vdd(header):
    found = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not found:
        raise BenchError(f"{header} sets no .param vdd")
    return float(found[-1])


def cells_present(netlist):
    text = Path(netlist).read_text().lower()
    return set(re.findall(r"(?m)^\.subckt\s+(\S+)", text))


def bench_mode(cells):
    """The full bench when the netlist holds the blocks around the pump, the pair when it holds the PFD and pump alone."""
    cells = set(cells)
    if LOOP_CELLS <= cells:
        return "full"
    if PAIR_CELLS <= cells and not cells & {"refbuf", "bias", "vco"}:
        return "pair"
    raise BenchError(f"netlist lacks {', '.join(sorted(LOOP_CELLS - cells))}")


def bits(code):
    if not 0 <= code <= 63:
        raise ValueError(f"pump code {code} is outside 0 to 63")
    return [(code >> bit) & 1 for bit in range(6)]


class Bench:
    def __init__(self, env, workers=WORKERS):
        self.env = env
        self.work = Path(env.workdir)
        self.vdd = header_vdd(env.header)
        cells = cells_present(env.netlist)
        self.mode = bench_mode(cells)
        # The prescaler and LO buffer load the oscillator; a netlist without them gets the repository's.
        self.next_stages = ""
        self.notes = []
        absent = [name for name in ("presc", "lobuf") if name not in cells]
        if self.mode == "pair":
            self.notes.append(f"trim_code: the pair has no oscillator, so the trimmed code is the typical one, {NOMINAL_CODE}")
            self.notes.append("ibias: a bench current source at what analog/bias.spice delivers into the pump at each code and corner")
        elif absent:
            self.next_stages = "".join(f".include {ROOT}/analog/{name}.spice\n" for name in absent)
            self.notes.append(f"oscillator_load: {' and '.join(absent)} taken from analog/, not from the bench's netlist")
        self.workers = workers
        self.slots = threading.Semaphore(workers)
        self.lock = threading.Lock()
        self.deck_seconds = {}
        self.ibias = {}

    # decks

    def deck(self, name, title, body, extra="", may_fail=()):
        text = PREAMBLE.format(title=title, header=self.env.header, netlist=self.env.netlist, root=ROOT,
                               extra=extra, vdd=self.vdd) + body
        path = self.work / f"{name}.spice"
        path.write_text(text.rstrip() + "\n.end\n")
        with self.slots:
            log = spice.run_ngspice(path, self.work, self.work / f"{name}.log", may_fail=may_fail)
        with self.lock:
            self.deck_seconds[name] = analysis_seconds(log)
        return log

    def parallel(self, *jobs):
        """Run (function, arguments...) jobs side by side; no more decks run at once than the bench has workers."""
        with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
            futures = [pool.submit(job[0], *job[1:]) for job in jobs]
            return [future.result() for future in futures]

    def bias(self, tag="", code=NOMINAL_CODE, alterable=False, sinks=True):
        """Bias block with its code on bench drivers, the tails that nothing here powers sunk by diodes."""
        lines = []
        for bit, level in enumerate(bits(code)):
            if alterable:
                lines.append(f"vcode{tag}{bit} code_in{tag}{bit} 0 {self.vdd * level}")
                lines.append(f"xdcode{tag}{bit} code_in{tag}{bit} icp_code{tag}{bit} vddb 0 bench_driver")
            else:
                lines.append(f"xdcode{tag}{bit} {'vddb' if level else '0'} icp_code{tag}{bit} vddb 0 bench_driver")
        codes = " ".join(f"icp_code{tag}{bit}" for bit in range(5, -1, -1))
        lines.append(f"xbias{tag} {codes} icp{tag} ivco{tag} ipresc{tag} ilobuf{tag} vdd 0 bias")
        lines.append(f"cwire_icp{tag} icp{tag} 0 100f")
        text = "\n".join(lines) + "\n"
        if sinks:
            text += "".join(SINK.format(name=name, tag=tag) for name in ("ivco", "ipresc", "ilobuf"))
        return text

    def pump_bias(self, tag="", code=NOMINAL_CODE, alterable=False):
        """The pump's ibias: the bias block, or in the pair a bench current source at the block's current."""
        if self.mode == "full":
            return self.bias(tag, code, alterable)
        return f"iicp{tag} vddb icp{tag} dc {self.ibias[code]:.6e}\ncwire_icp{tag} icp{tag} 0 100f\n"

    def code_inputs(self, code):
        """Control lines that set the code on an alterable bias block."""
        return [f"alter vcode{bit} dc = {self.vdd * level}" for bit, level in enumerate(bits(code))]

    def code_alters(self, code):
        """Control lines that set the pump's current to that of a code."""
        if self.mode == "full":
            return self.code_inputs(code)
        return [f"alter iicp dc = {self.ibias[code]:.6e}"]

    def logic(self, **levels):
        """Static logic inputs, each from a bench driver."""
        return "".join(f"xd{name} {'vddb' if level else '0'} {name} vddb 0 bench_driver\n"
                       for name, level in levels.items())

    def band_inputs(self, band):
        return self.logic(**{f"band{bit}": (band >> bit) & 1 for bit in range(3)})

    def reference(self, tag, first_edge):
        """Reference from the pad through its buffer, as the core receives it."""
        half = T_REF / 2 - EDGE
        return f"""vrefsrc{tag} refsrc{tag} 0 pulse(0 {self.vdd} {first_edge:.6e} {EDGE} {EDGE} {half:.6e} {T_REF:.6e})
xdref{tag} refsrc{tag} refdrv{tag} vddb 0 bench_driver
cwire_refin{tag} refdrv{tag} 0 100f
rrefpad{tag} refdrv{tag} ref_in{tag} 50
xrefbuf{tag} ref_in{tag} ref{tag} vdd 0 refbuf
cwire_ref{tag} ref{tag} 0 60f
"""

    def direct_reference(self, first_edge):
        """Reference straight from a bench driver, as the pair receives it without its buffer."""
        half = T_REF / 2 - EDGE
        return f"""vrefsrc refsrc 0 pulse(0 {self.vdd} {first_edge:.6e} {EDGE} {EDGE} {half:.6e} {T_REF:.6e})
xdref refsrc ref vddb 0 bench_driver
cwire_ref ref 0 60f
"""

    def feedback(self, tag, first_edge):
        half = T_REF / 2 - EDGE
        return f"""vfbsrc{tag} fbsrc{tag} 0 pulse(0 {self.vdd} {first_edge:.6e} {EDGE} {EDGE} {half:.6e} {T_REF:.6e})
xdfb{tag} fbsrc{tag} fb{tag} vddb 0 bench_driver
cwire_fb{tag} fb{tag} 0 60f
"""

    def feedback_steps(self, delays):
        """Feedback edges whose delay behind the reference source changes from cycle to cycle."""
        points = [(0.0, 0.0)]
        for cycle, delay in enumerate(delays):
            rise = T_START + cycle * T_REF + delay
            fall = rise + T_REF / 2 - EDGE
            points += [(rise, 0.0), (rise + EDGE, self.vdd), (fall, self.vdd), (fall + EDGE, 0.0)]
        text = " ".join(f"{when:.6e} {level:.4g}" for when, level in points)
        return f"vfbsrc fbsrc 0 pwl({text})\nxdfb fbsrc fb vddb 0 bench_driver\ncwire_fb fb 0 60f\n"

    # DC currents

    def dc_currents(self, codes, every_code=False):
        """Iup and Idn at 0.3 V, vdd/2 and vdd - 0.3 V at each code, the leakage at vdd/2, and optionally both currents at vdd/2 for codes 0 to 63."""
        points = (WINDOW_MARGIN_V, self.vdd / 2, self.vdd - WINDOW_MARGIN_V)
        sweep = f"dc vout {points[0]:.4f} {points[2]:.4f} {points[1] - points[0]:.4f}"
        control = []

        def set_code(code):
            control.extend(self.code_alters(code))

        def both_sources(name, analysis, count):
            # echo after each analysis, since a new analysis hides the vectors of the last
            for side, up, dn, sign in (("iup", self.vdd, 0, ""), ("idn", 0, self.vdd, "-")):
                control.extend([f"alter vupsrc dc = {up}", f"alter vdnsrc dc = {dn}", analysis])
                if count == 1:
                    control.append(f"let {side}0 = {sign}i(vout)")
                else:
                    control.append(f"let {side} = {sign}i(vout)")
                    control.extend(f"let {side}{k} = {side}[{k}]" for k in range(count))
                control.append(f"echo \"{name}_{side} " + " ".join(f"$&{side}{k}" for k in range(count)) + "\"")

        for code in codes:
            set_code(code)
            both_sources(f"window_{code}", sweep, len(points))
        set_code(NOMINAL_CODE)
        control += ["alter vupsrc dc = 0", "alter vdnsrc dc = 0", f"alter vout dc = {points[1]}", "op",
                    "let leak = i(vout)", "echo \"leak $&leak\""]
        if every_code:
            for code in range(64):
                set_code(code)
                both_sources(f"code_{code}", "op", 1)

        body = self.pump_bias(code=NOMINAL_CODE, alterable=True) + self.logic(en=1, up_test=0) + f"""
vupsrc upsrc 0 0
vdnsrc dnsrc 0 0
xdup upsrc up vddb 0 bench_driver
xddn dnsrc dn vddb 0 bench_driver
xcp up dn en up_test icp out vdd 0 cp
vout out 0 {points[1]}
.control
""" + "\n".join(control) + "\nrusage all\n.endc\n"
        log = self.deck("dc_currents_" + ("_".join(map(str, codes)) or "leak") + ("_every_code" if every_code else ""),
                        "pump currents over the tuning window and the codes", body)

        def row(key, count):
            match = re.search(rf"(?m)^{key} (.*)$", log)
            if not match:
                raise BenchError(f"dc currents: {key} missing")
            try:
                values = [float(word) for word in match[1].split()]
            except ValueError as error:
                raise BenchError(f"dc currents: {key} unreadable") from error
            if len(values) != count or not all(map(math.isfinite, values)):
                raise BenchError(f"dc currents: {key} incomplete or not a number")
            return values

        window = {}
        for code in codes:
            window[code] = {"vout": points, "iup": row(f"window_{code}_iup", 3), "idn": row(f"window_{code}_idn", 3)}
        result = {"window": window, "leak": row("leak", 1)[0]}
        if every_code:
            result["iup_code"] = [row(f"code_{code}_iup", 1)[0] for code in range(64)]
            result["idn_code"] = [row(f"code_{code}_idn", 1)[0] for code in range(64)]
        return result

    def window_currents(self, code):
        """Iup and Idn at 0.3 V, vdd/2 and vdd - 0.3 V at one code."""
        return self.dc_currents([code])["window"][code]

    def code_currents(self):
        """Iup and Idn at vdd/2 for every code."""
        result = self.dc_currents([], every_code=True)
        return {"iup": result["iup_code"], "idn": result["idn_code"]}

    def leakage(self):
        """Current into the filter with both sources off, at vdd/2."""
        return self.dc_currents([])["leak"]

    def bias_currents(self, codes):
        """Current that the bias block of analog/ delivers into the pump's ibias at each code."""
        half = self.vdd / 2
        control = []
        for code in codes:
            control += self.code_inputs(code)
            control += ["op", f"let ibias{code} = i(vsense)", f"echo \"ibias_{code} = $&ibias{code}\""]
        body = self.bias(code=NOMINAL_CODE, alterable=True) + self.logic(en=1, up_test=0, up=0, dn=0) + f"""
vsense icp ibias 0
xcp up dn en up_test ibias out vdd 0 cp
vout out 0 {half}
.control
""" + "\n".join(control) + "\nrusage all\n.endc\n"
        log = self.deck("bias_currents", "bias block current into the pump at each code", body,
                        extra=f".include {ROOT}/analog/bias.spice\n")
        values = needed(measures(log), [f"ibias_{code}" for code in codes], "bias currents")
        for code, current in zip(codes, values):
            if not current > 0:
                raise BenchError(f"bias currents: code {code} gives {current:g} A")
        return dict(zip(codes, values))

    # PFD and pump with reference and feedback in phase

    def in_phase(self, code=NOMINAL_CODE):
        """t_PFD, t_inv, the PFD and switch-path delays, the reference path skew and the charge of each source in one reset pulse.

        The feedback reaches the PFD through a copy of the reference path, so that both edges arrive
        together; a bench driver on the same source gives the feedback path of the loop decks. The
        pair has no reference buffer, so there both inputs come straight from bench drivers, the
        outputs charge a filter load and the reference path skew is not measured.
        """
        cycle = T_START + (PULSE_CYCLES - 1) * T_REF
        window = cycle - 1e-9
        stop = cycle + T_REF - 1e-9
        half = self.vdd / 2
        if self.mode == "full":
            inputs = self.reference("", T_START) + self.reference("copy", T_START) + """
xdfbprobe refsrccopy fbprobe vddb 0 bench_driver
cwire_fbprobe fbprobe 0 60f"""
            feedback = "refcopy"
            loads = f"vouta outa 0 {half}\nvoutb outb 0 {half}"
            probe = f"\n.meas tran probe_rise when v(fbprobe)={half} rise=1 td={window:.6e}"
        else:
            inputs = self.direct_reference(T_START) + self.feedback("", T_START).rstrip("\n")
            feedback = "fb"
            loads = f"""vouta outa loada 0
voutb outb loadb 0
cloada loada 0 {FILTER_LOAD:.4g}
cloadb loadb 0 {FILTER_LOAD:.4g}
.ic v(loada)={half} v(loadb)={half}"""
            probe = ""
        body = self.pump_bias("a", code) + self.pump_bias("b", code) + self.logic(en=1, up_test=0) + inputs + f"""
xpfd ref {feedback} up dn vdd 0 pfd
cwire_up up 0 20f
cwire_dn dn 0 20f
xcpa up 0 en up_test icpa outa vdd 0 cp
xcpb 0 dn en up_test icpb outb vdd 0 cp
{loads}
.tran {STEP_PULSE / 2} {stop:.6e} 0 {STEP_PULSE}
.meas tran ref_rise when v(ref)={half} rise=1 td={window:.6e}
.meas tran fb_rise when v({feedback})={half} rise=1 td={window:.6e}{probe}
.meas tran up_rise when v(up)={half} rise=1 td={window:.6e}
.meas tran up_fall when v(up)={half} fall=1 td={window:.6e}
.meas tran dn_rise when v(dn)={half} rise=1 td={window:.6e}
.meas tran dn_fall when v(dn)={half} fall=1 td={window:.6e}
.meas tran inv_in_rise when v(xcpa.up_on)={half} rise=1 td={window:.6e}
.meas tran inv_out_fall when v(xcpa.sw_p)={half} fall=1 td={window:.6e}
.meas tran inv_in_fall when v(xcpa.up_on)={half} fall=1 td={window:.6e}
.meas tran inv_out_rise when v(xcpa.sw_p)={half} rise=1 td={window:.6e}
.meas tran sw_n_rise when v(xcpb.sw_n)={half} rise=1 td={window:.6e}
.meas tran q_up integ i(vouta) from={window:.6e} to={stop:.6e}
.meas tran q_dn integ i(voutb) from={window:.6e} to={stop:.6e}
"""
        values = measures(self.deck(f"in_phase_{code}", f"PFD and pump, reference and feedback in phase, code {code}", body))
        names = ("ref_rise", "fb_rise", "probe_rise", "up_rise", "up_fall", "dn_rise", "dn_fall",
                 "inv_in_rise", "inv_out_fall", "inv_in_fall", "inv_out_rise", "sw_n_rise", "q_up", "q_dn")
        if self.mode == "pair":
            names = tuple(name for name in names if name != "probe_rise")
        v = dict(zip(names, needed(values, names, "in phase")))
        t_pfd = min(v["up_fall"], v["dn_fall"]) - max(v["up_rise"], v["dn_rise"])
        t_inv = 0.5 * ((v["inv_out_fall"] - v["inv_in_rise"]) + (v["inv_out_rise"] - v["inv_in_fall"]))
        if not (50e-12 < t_pfd < 1e-9 and 1e-12 < t_inv < 200e-12):
            raise BenchError(f"in phase: t_pfd {t_pfd:g} s or t_inv {t_inv:g} s out of range")
        phase = {
            "t_pfd": t_pfd,
            "t_inv": t_inv,
            "edge_skew": v["fb_rise"] - v["ref_rise"],
            "pfd_up_delay": v["up_rise"] - v["ref_rise"],
            "pfd_dn_delay": v["dn_rise"] - v["fb_rise"],
            "up_path": v["inv_out_fall"] - v["up_rise"],
            "dn_path": v["sw_n_rise"] - v["dn_rise"],
            "q_up_pulse": v["q_up"],
            "q_dn_pulse": -v["q_dn"],
        }
        if self.mode == "full":
            phase["ref_path_skew"] = v["ref_rise"] - v["probe_rise"]
        # A mismatch sample's reference path and its copy differ by up to about 20 ps; t_PFD is the
        # pulses' overlap and t_inv the inverter's own delay, so both hold at such a skew, while a
        # deck that is not in phase at all (184 ps once) still stops here.
        if abs(phase["edge_skew"]) > 0.25 * t_pfd:
            raise BenchError(f"in phase: the PFD's inputs are {phase['edge_skew'] * 1e12:.1f} ps apart")
        return phase

    # each source alone

    def lone_pulses(self, code=NOMINAL_CODE, levels=None):
        """Delays, switching times and first-order time constants of each source from a lone pulse.

        levels is window_currents(code), when the caller has it already.
        """
        levels = levels or self.window_currents(code)
        iup, idn = levels["iup"][1], levels["idn"][1]
        half = self.vdd / 2
        stop = T_START + PULSE_CYCLES * T_REF - 0.5e-9
        body = self.bias("a", code) + self.bias("b", code) + self.logic(en=1, up_test=0) \
            + self.reference("1", T_START) + self.feedback("1", T_START + PULSE_LEAD) \
            + self.reference("2", T_START + PULSE_LEAD) + self.feedback("2", T_START) + f"""
xpfd1 ref1 fb1 up1 dn1 vdd 0 pfd
xpfd2 ref2 fb2 up2 dn2 vdd 0 pfd
cwire_up1 up1 0 20f
cwire_dn1 dn1 0 20f
cwire_up2 up2 0 20f
cwire_dn2 dn2 0 20f
* the unused output of each PFD keeps the pump's input gate as its load
xload1 dn1 vdd load1 vdd 0 bench_nand2_load
xload2 up2 vdd load2 vdd 0 bench_nand2_load
xcpa up1 0 en up_test icpa outa vdd 0 cp
xcpb 0 dn2 en up_test icpb outb vdd 0 cp
vouta outa 0 {half}
voutb outb 0 {half}
.control
tran {STEP_PULSE / 2} {stop:.6e} 0 {STEP_PULSE}
wrdata {self.work}/lone_pulses_{code}.txt v(ref1) v(up1) v(xcpa.sw_p) i(vouta) v(fb2) v(dn2) v(xcpb.sw_n) i(voutb)
rusage all
.endc
"""
        self.deck(f"lone_pulses_{code}", f"each source alone, code {code}", body)
        data = measure.read_wrdata(self.work / f"lone_pulses_{code}.txt",
                                   ["ref1", "up1", "sw_p", "iup", "fb2", "dn2", "sw_n", "idn"])
        t = data["time"]
        start = T_START + (PULSE_CYCLES - 1) * T_REF - 0.5e-9
        result = {}
        for side, edge_in, pfd_out, gate, on_edge, current, level in (
                ("up", "ref1", "up1", "sw_p", "fall", data["iup"], iup),
                ("dn", "fb2", "dn2", "sw_n", "rise", -data["idn"], idn)):
            off_edge = "rise" if on_edge == "fall" else "fall"

            def after(name, edge, when):
                times = measure.crossings(t, data[name], half, edge)
                times = times[times > when]
                if times.size == 0:
                    raise BenchError(f"lone {side} pulse: no {edge} of {name} after {when:g} s")
                return float(times[0])

            input_edge = after(edge_in, "rise", start)
            output_rise = after(pfd_out, "rise", input_edge)
            output_fall = after(pfd_out, "fall", output_rise)
            gate_on = after(gate, on_edge, input_edge)
            gate_off = after(gate, off_edge, gate_on)
            try:
                fit = first_order_fit(t, current, level, gate_on, gate_off)
            except ValueError as error:
                raise BenchError(f"lone {side} pulse: {error}") from error
            result[side] = {
                "level": level,
                "delay": fit["start"] - input_edge,
                "delay_off": fit["stop"] - output_fall,
                "input_to_half": fit["t50"] - output_rise,
                "gate_to_half": fit["t50"] - gate_on,
                "gate_to_90": fit["t90"] - gate_on,
                "tau_on": fit["tau_on"],
                "tau_off": fit["tau_off"],
            }
        return result

    # the controller's band, trim levels and code, and the lock point on that band

    def controller_trim(self):
        """The controller's band search and trim on the shared calibration decks, run within the bench's workers."""
        def run(path, log_path):
            with self.slots:
                log = spice.run_ngspice(path, self.work, log_path)
            with self.lock:
                self.deck_seconds[path.stem] = analysis_seconds(log)
            return log

        try:
            return calibration.controller_trim(self.env, N_DIV, trim.g0_reset(), run=run, extra=self.next_stages)
        except (ValueError, fits.FitError) as error:
            raise BenchError(f"loop-gain trim: {error}") from error

    def oscillator(self, trimmed):
        """Lock voltage and K_VCO at 5.8 GHz on the controller's band, which must lie inside the tuning window."""
        low_end, high_end = WINDOW_MARGIN_V, self.vdd - WINDOW_MARGIN_V
        vlock, kv = trimmed["vlock"], trimmed["kv"]
        if not (low_end <= vlock <= high_end and kv > 0):
            raise BenchError(f"band {trimmed['band']}: lock point {vlock:.3f} V or K_VCO {kv:g} Hz/V unusable")
        return {"band": trimmed["band"], "vlock": vlock, "kv": kv}

    # PFD, pump and filter near lock

    def loop_deck(self, name, code, band, vlock, delays, measured, widths=None, probes=False):
        """Run with the feedback delay set cycle by cycle; the net charge into the filter of each measured cycle.

        delays[k] is the delay of cycle k + 1. widths names a cycle whose edge offset and UP and DN
        widths are measured; probes writes the tuning line, the pump's inner nodes and its switch
        gates. The oscillator is held still (no tail current), so its varactors load the tuning
        line at their bias while the run takes long steps between the pump's pulses.
        """
        stop = cycle_edge(len(delays) + 1) - 1e-9
        lines = []
        for cycle in measured:
            begin, end = cycle_window(cycle)
            lines.append(f".meas tran charge{cycle} integ i(vsense) from={begin:.6e} to={end:.6e}")
        if widths is not None:
            begin = cycle_window(widths)[0]
            half = self.vdd / 2
            lines += [
                f".meas tran ref_edge when v(ref)={half} rise=1 td={begin:.6e}",
                f".meas tran fb_edge when v(fb)={half} rise=1 td={begin:.6e}",
                f".meas tran up_width trig v(up) val={half} rise=1 td={begin:.6e} targ v(up) val={half} fall=1 td={begin:.6e}",
                f".meas tran dn_width trig v(dn) val={half} rise=1 td={begin:.6e} targ v(dn) val={half} fall=1 td={begin:.6e}",
            ]
        save = ""
        if probes:
            nodes = " ".join(f"v(xcp.{node})" for node in PUMP_NODES + ("sw_p", "sw_n"))
            save = f"wrdata {self.work}/{name}.txt v(vtune) {nodes}\n"
        body = self.bias(code=code) + self.band_inputs(band) + self.logic(
            en=1, up_test=0, preset=0, vpreset_sel1=0, vpreset_sel0=0) + self.reference("", T_START) \
            + self.feedback_steps(delays) + f"""
xpfd ref fb up dn vdd 0 pfd
cwire_up up 0 20f
cwire_dn dn 0 20f
xcp up dn en up_test icp cpout vdd 0 cp
vsense cpout lfin 0
cwire_cpout cpout 0 40f
xlf lfin vtune preset vpreset_sel1 vpreset_sel0 vdd 0 lf
cwire_vtune vtune 0 100f
xvco vtune band2 band1 band0 vco_still outp outn vdd 0 vco
.ic v(lfin)={vlock:.5f} v(vtune)={vlock:.5f} v(xlf.c2top)={vlock:.5f}
""" + "\n".join(lines) + f"""
.control
tran {STEP_LOOP / 4} {stop:.6e} 0 {STEP_LOOP}
{save}rusage all
.endc
"""
        values = measures(self.deck(name, f"PFD, pump and filter near lock, code {code}", body))
        charges = needed(values, [f"charge{cycle}" for cycle in measured], name)
        result = {"charges": dict(zip(measured, charges))}
        if widths is not None:
            ref_edge, fb_edge, up_width, dn_width = needed(values, ("ref_edge", "fb_edge", "up_width", "dn_width"), name)
            result.update(offset=fb_edge - ref_edge, up_width=up_width, dn_width=dn_width)
        return result

    def lock_search(self, code, band, vlock, guess):
        """Feedback delay of zero net charge, from delays GAIN_SPAN apart after the settled cycle, recentred until it is bracketed.

        Each run holds its centre from enable to the settled cycles, so every charge is read on the settled pump.
        """
        centre = guess
        for attempt in range(SEARCH_RUNS):
            offsets = [centre + step * GAIN_SPAN for step in SEARCH_STEPS]
            delays, measured = search_schedule(centre, offsets)
            run = self.loop_deck(f"lock_search{attempt}", code, band, vlock, delays, measured)
            try:
                delay, slope, middle = search_line(offsets, [run["charges"][cycle] for cycle in measured])
            except ValueError as error:
                raise BenchError(f"lock search: {error}") from error
            if abs(delay - middle) <= 1.5 * GAIN_SPAN:
                return {"delay": delay, "slope": slope, "runs": attempt + 1}
            # a line fitted far from its points is only a direction
            reach = 3 * GAIN_SPAN
            centre += float(np.clip(delay - centre, -reach, reach))
        raise BenchError(f"lock search: zero net charge not bracketed after {SEARCH_RUNS} runs "
                         f"(last estimate {delay * 1e12:.1f} ps)")

    def lock_hold(self, code, band, vlock, delay):
        """The lock delay held from enable to DRIFT_CYCLE, then GAIN_SPAN either side of it.

        Gives the net charge of every held cycle, the ripple, widths and residual charge of the first
        settled cycles, the pump's off-state levels at SETTLED_CYCLE and DRIFT_CYCLE, and the net
        charge of the early and late steps.
        """
        delays, ends = hold_schedule(delay)
        held = list(range(1, DRIFT_CYCLE + 1))
        ripple_cycles = list(range(SETTLED_CYCLE, SETTLED_CYCLE + RIPPLE_CYCLES))
        run = self.loop_deck("lock_hold", code, band, vlock, delays, held + ends,
                             widths=ripple_cycles[-1], probes=True)

        columns = ["vtune", *PUMP_NODES, "sw_p", "sw_n"]
        data = measure.read_wrdata(self.work / "lock_hold.txt", columns)
        try:
            ripple, drift = tuning_ripple(data["time"], data["vtune"], SETTLED_CYCLE, RIPPLE_CYCLES)
            levels = off_levels(data["time"], {node: data[node] for node in PUMP_NODES}, data["sw_p"], data["sw_n"],
                                (SETTLED_CYCLE, DRIFT_CYCLE), self.vdd)
        except ValueError as error:
            raise BenchError(f"lock hold: {error}") from error
        charges = run["charges"]
        return {
            "ripple": ripple,
            "drift": drift,
            "residual": float(np.mean([charges[cycle] for cycle in ripple_cycles])),
            "held_charges": [charges[cycle] for cycle in held],
            "off_levels": levels,
            "charge_early": 0.5 * (charges[ends[0]] + charges[ends[2]]),
            "charge_late": charges[ends[1]],
            "offset": run["offset"],
            "up_width": run["up_width"],
            "dn_width": run["dn_width"],
        }

    # whole bench

    def run_pair(self):
        """The ratio row alone, on the PFD and pump with the bias block's current at each code."""
        codes = [LOWEST_CODE, NOMINAL_CODE, HIGHEST_CODE]
        self.ibias = self.bias_currents(codes)
        phase, dc = self.parallel((self.in_phase, NOMINAL_CODE), (self.dc_currents, codes))
        figures = phase_figures(phase)
        ratios, (worst_code, worst_vout) = ratio_figures(dc, NOMINAL_CODE, figures["ratio_target"])
        figures.update(ratios)
        figures["ratio_worst_code"] = worst_code
        figures["ratio_worst_vout_v"] = worst_vout
        for code in codes:
            figures[f"ibias_ua_c{code}"] = self.ibias[code] * 1e6
        figures["trim_code"] = NOMINAL_CODE
        return figures

    def run(self):
        if self.mode == "pair":
            return self.run_pair()
        figures = {}
        window_codes = [LOWEST_CODE, NOMINAL_CODE, HIGHEST_CODE]
        pool = concurrent.futures.ThreadPoolExecutor(4)
        dc_job = pool.submit(self.dc_currents, window_codes)
        try:
            trimmed = self.controller_trim()
            oscillator = self.oscillator(trimmed)
            kv, vlock, band = oscillator["kv"], oscillator["vlock"], oscillator["band"]
            code = trimmed["code"]
            phase_job = pool.submit(self.in_phase, code)
            dc = dc_job.result()
            if code not in dc["window"]:
                dc["window"][code] = self.window_currents(code)
            pulses_job = pool.submit(self.lone_pulses, code, dc["window"][code])
            phase = phase_job.result()
            t_inv = phase["t_inv"]

            # First guess: read from cycle 10 on, the settled pump has locked 0.1 to 0.9 t_inv past the
            # reference path's skew less the difference of the switch paths, so the search starts half a
            # t_inv past it and is bracketed in one run at each corner.
            window = dc["window"][code]
            iup_lock = float(np.interp(vlock, window["vout"], window["iup"]))
            guess = phase["ref_path_skew"] + 0.5 * t_inv - (phase["up_path"] - phase["dn_path"])
            search = self.lock_search(code, band, vlock, guess)
            final = self.lock_hold(code, band, vlock, search["delay"])
            pulses = pulses_job.result()
        finally:
            pool.shutdown(cancel_futures=True)

        figures.update(phase_figures(phase))
        figures.update(ratio_figures(dc, code, figures["ratio_target"])[0])
        nominal = dc["window"][NOMINAL_CODE]

        for side in ("up", "dn"):
            entry = pulses[side]
            figures[f"{side}_delay_ps"] = entry["delay"] * 1e12
            figures[f"{side}_delay_off_ps"] = entry["delay_off"] * 1e12
            figures[f"turn_on_{side}_ps"] = entry["input_to_half"] * 1e12
            figures[f"switch_half_{side}_ps"] = entry["gate_to_half"] * 1e12
            figures[f"switch_90_{side}_ps"] = entry["gate_to_90"] * 1e12
            figures[f"tau_{side}_on_ps"] = entry["tau_on"] * 1e12
            figures[f"tau_{side}_off_ps"] = entry["tau_off"] * 1e12

        figures["itest_ua"] = trimmed["itest"] * 1e6
        figures["itest_v"] = trimmed["driven_v"]
        figures["itest_c2_v"] = trimmed["c2_v"]
        figures["trim_held_v"] = trimmed["held_v"]
        figures["r2_kohm"] = trimmed["r2"] / 1e3
        figures["icp_r2_v"] = nominal["iup"][1] * trimmed["r2"]

        figures["band"] = band
        figures["kv_mhz_v"] = kv / 1e6
        figures["vtune_lock_v"] = vlock
        figures["g0"] = trimmed["g0"]
        figures["trim_f_held_ghz"] = trimmed["f_held"] / 1e9
        figures["trim_f_driven_ghz"] = trimmed["f_driven"] / 1e9
        figures["trim_delta_counts"] = trimmed["delta"]
        figures["trim_code"] = code

        figures["pump_gain"] = incremental_gain(final["charge_early"], final["charge_late"], 2 * GAIN_SPAN, iup_lock)
        figures["fb_delay_ps"] = search["delay"] * 1e12
        figures["fb_delay_guess_ps"] = guess * 1e12
        figures["search_runs"] = search["runs"]
        figures["search_slope_ua"] = search["slope"] * 1e6
        figures["lock_offset_ps"] = final["offset"] * 1e12
        figures["up_width_ps"] = final["up_width"] * 1e12
        figures["dn_width_ps"] = final["dn_width"] * 1e12
        width_difference = final["up_width"] - final["dn_width"]
        figures["width_difference_ps"] = width_difference * 1e12
        figures["two_t_inv_ps"] = 2 * t_inv * 1e12
        figures["width_centre_margin_ps"] = width_centre_margin(width_difference, t_inv) * 1e12
        figures["residual_fc"] = final["residual"] * 1e15
        figures["vtune_drift_uv_per_cycle"] = final["drift"] * 1e6
        figures["ripple_uv"] = final["ripple"] * 1e6
        figures["spur_dbc"] = measure.spur_dbc(kv, final["ripple"], F_REF)

        # the enable transient at the held lock delay, and the settled pump's move over the hold
        held = final["held_charges"]
        for cycle in range(1, SETTLED_CYCLE):
            figures[f"enable_charge_fc_c{cycle}"] = held[cycle - 1] * 1e15
        figures[f"settled_charge_fc_c{SETTLED_CYCLE}"] = held[SETTLED_CYCLE - 1] * 1e15
        figures[f"settled_charge_fc_c{DRIFT_CYCLE}"] = held[DRIFT_CYCLE - 1] * 1e15
        drift = balance_drift(held[SETTLED_CYCLE - 1], held[DRIFT_CYCLE - 1], search["slope"])
        figures["balance_drift_ps"] = drift * 1e12
        figures["balance_drift_abs_ps"] = abs(drift) * 1e12
        for node in PUMP_NODES:
            for cycle in (SETTLED_CYCLE, DRIFT_CYCLE):
                figures[f"off_{node}_v_c{cycle}"] = final["off_levels"][node, cycle]
        return figures


def analysis_seconds(log):
    match = re.search(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    return float(match[1]) if match else None


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = spice.add_arguments(argparse.ArgumentParser(description=__doc__))
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        env = spice.environment(args)
        spice.prepare_run_dir(env.workdir)
        bench = Bench(env)
        figures = bench.run()
    except (BenchError, spice.NgspiceError, spice.SetupError, ValueError, OSError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1
    for note in bench.notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, seconds in sorted(bench.deck_seconds.items()):
        if seconds is not None:
            print(f"deck_cpu_s_{name} = {seconds:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
