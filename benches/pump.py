#!/usr/bin/env python3
"""Pump bench: the PFD and the ratioed charge pump near lock, with the reference spur."""

import argparse
import concurrent.futures
import itertools
import math
import os
import re
import resource
import subprocess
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
LOCK_PAST_SKEW = 75e-12
PUMP_NODES = ("g1p", "g1n", "p1d", "n1d")

# The lock window's check: the pump's balance at both ends of the tuning window and at every lock
# point that the band search can keep for either channel, against phmon's lock edges. The edges are
# walked at the trimmed lock point, first in coarse steps over the span, then finely inside each
# bracket; phmon sees only UP and DN, so its edges hold at every tuning voltage.
CHANNELS = (("5g6", 28), ("5g8", 29))
FLAG_NAMES = ("lock_early", "mon_early", "mon_late", "lock_late")
# lock_early and mon_early clear as the width difference grows, the late flags set
FLAG_RISING = {"lock_early": False, "mon_early": False, "mon_late": True, "lock_late": True}
WALK_WARMUP = 2
WALK_SPAN = (-180e-12, 180e-12)
WALK_COARSE_STEP = 20e-12
# The coarse walk runs at the loop decks' time step, whose decisions can sit a few ps off, so each
# lock flag's fine cycles reach WALK_FINE_REACH past its coarse bracket and run at WALK_MAX_STEP.
WALK_FINE_POINTS = 9
WALK_FINE_REACH = 2e-12
WALK_MAX_STEP = 10e-12
LOCK_FLAGS = ("lock_early", "lock_late")
# balance against tuning voltage for the first guess of each search, about 15 ps per 100 mV
BALANCE_SLOPE_GUESS = 150e-12
# a band's lock point is read from a ramp that passes the tuning window by this much at each end
WINDOW_RAMP_PAST_V = 0.1

WORKERS = 2

# cells of the two configurations
LOOP_CELLS = {"refbuf", "pfd", "cp", "lf", "bias", "vco"}
PAIR_CELLS = {"pfd", "cp"}

# about C1 + C2 of the loop filter
FILTER_LOAD = 27e-12

# the locked cycle's current, split by time
SEGMENTS = ("up_only", "overlap", "dn_only", "outside")
EDGES = ("up_on", "dn_on", "up_off", "dn_off")

# the model's spur analysis, fed from this bench
MODEL = Path(os.environ.get("HUSHSPUR_MODEL_BUILD", ROOT / "build" / "model")) / "hushspur_model"
SPUR_KEYS = ("f_ref", "kv", "iup", "idn", "t_pfd", "up_delay", "dn_delay", "up_stretch", "dn_stretch",
             "tau_up_on", "tau_up_off", "tau_dn_on", "tau_dn_off", "leak", "z_re", "z_im")
SPUR_CAUSES = ("leakage", "mismatch", "switching", "edges", "outside", "ratio_and_switching")
SPUR_OUTPUTS = ("spur_model_dbc", "spur_model_ripple_uv", "spur_model_lead_ps",
                *(f"spur_alone_{cause}_dbc" for cause in SPUR_CAUSES))

# conventional copy of cp: the DN output devices by their nets (gate, drain and source)
CONVENTIONAL_CELL = "cp_conventional"
CONVENTIONAL_ROLES = {"N1": ("ibias", {"n1d", "n1s"}), "N1c": ("g1n", {"n1d", "out"}), "N1sw": ("sw_n", {"n1s", "vss"})}
SCALED_PARAMETERS = ("w", "as", "ad", "ps", "pd")
CONVENTIONAL_TOLERANCE = 0.005
CONVENTIONAL_TRIES = 3
CONVENTIONAL_POWER = 1.25
# decks of the ripple's sources and of the conventional pump, whose CPU time is printed as a sum
STUDY_DECKS = ("point_currents", "filter_z", "lock_tristated", "conventional", "lone_dn_")
SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
                "a": 1e-18}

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
    try:
        return fits.charge_line(offsets, charges)
    except fits.FitError as error:
        raise ValueError(str(error)) from None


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


def bracket_bands(counts, target=trim.TARGET_COUNT):
    """The two bands that the band search can keep: the nearest counted above the target and the nearest below."""
    above = [(count - target, band) for band, count in counts.items() if count >= target]
    below = [(target - count, band) for band, count in counts.items() if count < target]
    if not (above and below):
        raise ValueError(f"the counts {counts} do not bracket the target count {target}")
    return sorted({min(above)[1], min(below)[1]})


def width_map(delays, differences, at):
    """UP - DN width difference at feedback delays, interpolated between the walk's cycles.

    The difference grows about 1.2 ps a ps of delay near lock and faster near zero offset, where
    the PFD's reset shapes both pulses, so no straight line serves. A delay outside the walk, or a
    difference that does not rise with the delay, fails.
    """
    delays = np.asarray(delays, dtype=float)
    differences = np.asarray(differences, dtype=float)
    if delays.size < 2 or delays.size != differences.size:
        raise ValueError("need two or more delays, each with its width difference")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(differences))):
        raise ValueError("delays or width differences hold NaN")
    order = np.argsort(delays)
    delays, differences = delays[order], differences[order]
    if np.any(np.diff(delays) <= 0) or np.any(np.diff(differences) <= 0):
        raise ValueError("the width difference does not rise with the feedback delay")
    at = np.asarray(at, dtype=float)
    if np.any(at < delays[0]) or np.any(at > delays[-1]):
        raise ValueError(f"a delay lies outside the walk's {delays[0] * 1e12:.1f} to {delays[-1] * 1e12:.1f} ps")
    return np.interp(at, delays, differences)


def window_margin(difference, low_edge, high_edge):
    """Room between a width difference and the nearer edge of a window; negative outside it."""
    if not low_edge < high_edge:
        raise ValueError(f"the window's edges {low_edge!r} and {high_edge!r} are not in order")
    return min(difference - low_edge, high_edge - difference)


def walk_delays(centre, span=WALK_SPAN, step=WALK_COARSE_STEP):
    """Rising feedback delays of the coarse walk around a centre."""
    count = int(round((span[1] - span[0]) / step)) + 1
    return [centre + span[0] + k * step for k in range(count)]


def fine_delays(bracket, points=WALK_FINE_POINTS, reach=WALK_FINE_REACH):
    """Delays spread evenly over a bracket widened by reach at each end, both ends included."""
    low, high = bracket
    if not low < high:
        raise ValueError(f"the bracket {bracket!r} is empty")
    if points < 2:
        raise ValueError("a fine pass needs two or more points")
    low, high = low - reach, high + reach
    return [low + (high - low) * k / (points - 1) for k in range(points)]


def cycle_readings(t, waves, cycles, vdd):
    """Each cycle's feedback-less-reference offset at the PFD, UP and DN widths and the flags it decided.

    A cycle runs over cycle_window; each flag is read at the window's end, where it holds the
    cycle's decision. A cycle without exactly one rise and one fall of each pulse fails.
    """
    half = vdd / 2
    edges = {(name, kind): measure.crossings(t, waves[name], half, kind)
             for name in ("ref", "fb", "up", "dn") for kind in ("rise", "fall")}
    readings = []
    for cycle in cycles:
        begin, end = cycle_window(cycle)
        found = {}
        for (name, kind), times in edges.items():
            inside = times[(times > begin) & (times < end)]
            if name in ("up", "dn") or kind == "rise":
                if inside.size != 1:
                    raise ValueError(f"cycle {cycle}: {inside.size} {kind} edges of {name}")
                found[name, kind] = inside[0]
        up_width = found["up", "fall"] - found["up", "rise"]
        dn_width = found["dn", "fall"] - found["dn", "rise"]
        reading = {"cycle": cycle, "offset": found["fb", "rise"] - found["ref", "rise"],
                   "up_width": up_width, "dn_width": dn_width, "difference": up_width - dn_width}
        for flag in FLAG_NAMES:
            reading[flag] = bool(np.interp(end, t, waves[flag]) > half)
        readings.append(reading)
    return readings


def walk_edges(delays, readings, flags=FLAG_NAMES):
    """Each flag's edge as a width difference, half-way between the two cycles either side of its change.

    delays and readings belong together cycle by cycle, in any order. Returns the edges, the
    brackets of feedback delay around each change and the widest bracket as a width difference.
    """
    order = np.argsort([reading["difference"] for reading in readings])
    differences = np.array([readings[k]["difference"] for k in order])
    delays = np.array([delays[k] for k in order])
    edges, brackets, widest = {}, {}, 0.0
    for flag in flags:
        states = [readings[k][flag] for k in order]
        try:
            low, high = fits.flag_bracket(differences, states, FLAG_RISING[flag])
        except fits.FitError as error:
            raise ValueError(f"{flag}: {error}") from None
        edges[flag] = 0.5 * (low + high)
        k = int(np.nonzero(differences == low)[0][0])
        brackets[flag] = (float(delays[k]), float(delays[k + 1]))
        widest = max(widest, high - low)
    return edges, brackets, widest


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


def gate_edges(t, sw_p, sw_n, span, vdd):
    """Half-swing crossings of the switch gates inside span: UP on (sw_p falls) and off, DN on (sw_n rises) and off."""
    begin, end = span
    found = {}
    for edge, wave, kind in (("up_on", sw_p, "fall"), ("up_off", sw_p, "rise"),
                             ("dn_on", sw_n, "rise"), ("dn_off", sw_n, "fall")):
        times = measure.crossings(t, wave, vdd / 2, kind)
        times = times[(times >= begin) & (times < end)]
        if times.size != 1:
            raise ValueError(f"{times.size} {edge} gate edges between {begin:g} and {end:g} s, not one")
        found[edge] = float(times[0])
    for source in ("up", "dn"):
        if not found[f"{source}_off"] > found[f"{source}_on"]:
            raise ValueError(f"the {source.upper()} switch gate turns off before it turns on")
    return found


def source_windows(gates, delays):
    """Each source's window in a cycle, between its half-current turn-on and turn-off.

    delays maps up and dn to the lone pulse's (gate on to half current, gate off to half current).
    A window that would close before it opens is empty at its opening, as the analysis takes it.
    """
    windows = {}
    for source in ("up", "dn"):
        on_delay, off_delay = delays[source]
        start = gates[f"{source}_on"] + on_delay
        windows[source] = (start, max(start, gates[f"{source}_off"] + off_delay))
    return windows


def segment_of(when, windows):
    inside_up = windows["up"][0] < when < windows["up"][1]
    inside_dn = windows["dn"][0] < when < windows["dn"][1]
    return {(True, True): "overlap", (True, False): "up_only",
            (False, True): "dn_only", (False, False): "outside"}[inside_up, inside_dn]


def edge_time(edge, windows):
    """An edge's own time: the window's opening for a turn-on, its closing for a turn-off."""
    source, kind = edge.split("_")
    return windows[source][0 if kind == "on" else 1]


def edge_owner(when, gates, windows, period):
    """Edge that owns the outside current at `when`, and the number of periods from its own cycle.

    The current goes to the nearest switch-gate edge in time, except that a turn-on edge takes nothing
    after its own window has opened and a turn-off edge nothing before its own window has closed. So
    a kick at one source's turn-on goes to that source even inside the other's opening, and a tail
    after both windows goes to the turn-off nearest it.
    """
    best = None
    for edge, shift in itertools.product(EDGES, (-1, 0, 1)):
        source, kind = edge.split("_")
        start, stop = (bound + shift * period for bound in windows[source])
        if kind == "on":
            eligible = stop - period < when < start
        else:
            eligible = stop < when < start + period
        distance = abs(when - gates[edge] - shift * period)
        if eligible and (best is None or distance < best[0]):
            best = (distance, edge, shift)
    if best is None:
        raise ValueError(f"no edge owns {when:g} s")
    return best[1], best[2]


def cycle_split(t, current, span, gates, windows, f=F_REF, period=T_REF):
    """Charge and f phasor of one cycle's current in each segment, and of the outside current each edge owns.

    Segment phasors are taken against span's start, each edge's against its own time.
    """
    begin, end = span
    bounds = [bound for window in windows.values() for bound in window]
    if not (begin < min(bounds) and max(bounds) < end):
        raise ValueError("a source window reaches outside its cycle")
    images = [gates[edge] + shift * period for edge in EDGES for shift in (-1, 0, 1)]
    cuts = {begin, end, *bounds, *(bound + period for bound in bounds), *(bound - period for bound in bounds)}
    cuts |= {0.5 * (a + b) for a, b in itertools.combinations(images, 2)}
    cuts = sorted(cut for cut in cuts if begin <= cut <= end)

    segments = {name: [0.0, 0j] for name in SEGMENTS}
    outside = {edge: [0.0, 0j] for edge in EDGES}
    for a, b in zip(cuts[:-1], cuts[1:]):
        if not b > a:
            continue
        middle = 0.5 * (a + b)
        name = segment_of(middle, windows)
        charge = measure.interval_integral(t, current, a, b)
        segments[name][0] += charge
        segments[name][1] += measure.interval_phasor(t, current, f, a, b, begin)
        if name == "outside":
            edge, shift = edge_owner(middle, gates, windows, period)
            outside[edge][0] += charge
            outside[edge][1] += measure.interval_phasor(t, current, f, a, b, edge_time(edge, windows) + shift * period)
    return ({name: tuple(value) for name, value in segments.items()},
            {edge: tuple(value) for edge, value in outside.items()})


def locked_split(data, cycles, delays, vdd):
    """The current into the filter over locked cycles, split by segment and by edge, averaged over the cycles.

    data holds time, current, sw_p, sw_n, ref and fb. Also gives the f_ref phasor of the whole
    current against each cycle's start, and the windows placed as the analysis places them: each
    opening against its own input edge (UP against ref, DN against fb), each closing against the
    later of the two.
    """
    t, current = data["time"], data["current"]
    segments = {name: np.zeros(2, dtype=complex) for name in SEGMENTS}
    outside = {edge: np.zeros(2, dtype=complex) for edge in EDGES}
    placement = []
    for cycle in cycles:
        span = cycle_window(cycle)
        gates = gate_edges(t, data["sw_p"], data["sw_n"], span, vdd)
        windows = source_windows(gates, delays)
        parts, edges = cycle_split(t, current, span, gates, windows)
        for name in SEGMENTS:
            segments[name] += parts[name]
        for edge in EDGES:
            outside[edge] += edges[edge]
        inputs = []
        for signal in ("ref", "fb"):
            times = measure.crossings(t, data[signal], vdd / 2, "rise")
            times = times[(times >= span[0]) & (times < span[1])]
            if times.size != 1:
                raise ValueError(f"cycle {cycle}: {times.size} rising edges of {signal}, not one")
            inputs.append(float(times[0]))
        ref, fb = inputs
        reset = max(ref, fb)
        placement.append((windows["up"][0] - ref, windows["dn"][0] - fb,
                          windows["up"][1] - reset, windows["dn"][1] - reset, fb - ref))
    count = len(cycles)
    if count < 1:
        raise ValueError("no cycles to split")
    segments = {name: (float(value[0].real) / count, complex(value[1]) / count) for name, value in segments.items()}
    outside = {edge: (float(value[0].real) / count, complex(value[1]) / count) for edge, value in outside.items()}
    up_delay, dn_delay, up_end, dn_end, lead = np.mean(placement, axis=0)
    return {
        "segments": segments,
        "outside": outside,
        "phasor": sum(value[1] for value in segments.values()),
        "charge": sum(value[0] for value in segments.values()),
        "up_delay": float(up_delay), "dn_delay": float(dn_delay),
        "up_end": float(up_end), "dn_end": float(dn_end), "lead": float(lead),
    }


def split_figures(split, z, prefix=""):
    """Each segment's and each edge's ripple through z, alone and along the whole current's ripple."""
    figures = {}
    whole = split["phasor"]
    for name in SEGMENTS:
        charge, phasor = split["segments"][name]
        figures[f"{prefix}segment_{name}_charge_fc"] = charge * 1e15
        figures[f"{prefix}segment_{name}_ripple_uv"] = abs(phasor * z) * 1e6
        # the part along the whole, so that the four add up to the ripple from the current
        figures[f"{prefix}segment_{name}_in_phase_uv"] = (phasor * whole.conjugate()).real / abs(whole) * abs(z) * 1e6
    for edge in EDGES:
        charge, phasor = split["outside"][edge]
        figures[f"{prefix}outside_{edge}_charge_fc"] = charge * 1e15
        figures[f"{prefix}outside_{edge}_ripple_uv"] = abs(phasor * z) * 1e6
    return figures


def spur_setup(kv, iup, idn, t_pfd, split, pulses, leak, z):
    """Pump setup of the model's spur analysis, from the bench's own measurements at the lock point."""
    setup = {
        "f_ref": F_REF, "kv": kv, "iup": iup, "idn": idn, "t_pfd": t_pfd,
        "up_delay": split["up_delay"], "dn_delay": split["dn_delay"],
        "up_stretch": split["up_end"] - t_pfd - split["up_delay"],
        "dn_stretch": split["dn_end"] - t_pfd - split["dn_delay"],
        "tau_up_on": pulses["up"]["tau_on"], "tau_up_off": pulses["up"]["tau_off"],
        "tau_dn_on": pulses["dn"]["tau_on"], "tau_dn_off": pulses["dn"]["tau_off"],
        "leak": leak, "z_re": z.real, "z_im": z.imag,
    }
    for edge in EDGES:
        charge, phasor = split["outside"][edge]
        setup.update({f"outside_{edge}_charge": charge, f"outside_{edge}_re": phasor.real,
                      f"outside_{edge}_im": phasor.imag})
    return setup


def spur_file_text(setup, title):
    """The model's spur input: one 'key = value' line a quantity, SI units."""
    known = set(SPUR_KEYS) | {f"outside_{edge}_{part}" for edge in EDGES for part in ("charge", "re", "im")}
    unknown = sorted(set(setup) - known)
    if unknown:
        raise ValueError(f"the spur setup has unknown keys {', '.join(unknown)}")
    missing = [key for key in SPUR_KEYS if key not in setup]
    if missing:
        raise ValueError(f"the spur setup lacks {', '.join(missing)}")
    keys = list(SPUR_KEYS)
    for edge in EDGES:
        group = [f"outside_{edge}_{part}" for part in ("charge", "re", "im")]
        given = [key in setup for key in group]
        if any(given) and not all(given):
            raise ValueError(f"outside_{edge} needs its charge and both parts of its phasor")
        keys += group if all(given) else []
    lines = [f"# {title}", "# generated by the pump bench"]
    for key in keys:
        value = float(setup[key])
        if not math.isfinite(value):
            raise ValueError(f"{key} is not a finite number")
        lines.append(f"{key} = {value:.9g}")
    return "\n".join(lines) + "\n"


def parse_spur_output(text):
    """The spur analysis's 'name = value' lines; every line must be one, and every expected name given once."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        value = spice_value(match[2]) if match else None
        if value is None or not math.isfinite(value):
            raise ValueError(f"line {number} is not 'name = number': {line.strip()[:80]}")
        if match[1] in values:
            raise ValueError(f"{match[1]} is given twice")
        values[match[1]] = value
    missing = [name for name in SPUR_OUTPUTS if name not in values]
    if missing:
        raise ValueError(f"the spur analysis gave no {', '.join(missing)}")
    return values


def spice_value(word):
    """A number with an optional SPICE scale suffix (230.4u, 1.5meg), or None."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", word.strip(), re.IGNORECASE)
    if not match:
        return None
    return float(match[1]) * SPICE_SCALES.get((match[2] or "").lower(), 1.0)


def netlist_lines(text):
    """Netlist lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def conventional_cell(netlist_text, scale, name=CONVENTIONAL_CELL):
    """cp renamed, with the DN output source's devices (N1, N1c, N1sw) scaled in width, junction areas and
    perimeters; and how many devices of each role were scaled."""
    if not (math.isfinite(scale) and 0.1 < scale < 10):
        raise ValueError(f"scale {scale!r} is not a plausible width factor")
    lines = netlist_lines(netlist_text)
    starts = [k for k, line in enumerate(lines) if line.split()[:2] and line.split()[0].lower() == ".subckt"
              and len(line.split()) > 1 and line.split()[1].lower() == "cp"]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} definitions of cp in the netlist, not one")
    start = starts[0]
    end = next((k for k in range(start + 1, len(lines)) if lines[k].split()[:1] and lines[k].split()[0].lower()
                in (".ends", ".subckt")), None)
    if end is None or lines[end].split()[0].lower() != ".ends":
        raise ValueError("cp has no .ends of its own")
    words = lines[start].split()
    block = [" ".join([words[0], name, *words[2:]])]
    counts = dict.fromkeys(CONVENTIONAL_ROLES, 0)
    for line in lines[start + 1:end + 1]:
        words = line.split()
        role = None
        if len(words) > 5 and words[0][:1].lower() == "x" and words[5].lower() == "sg13_lv_nmos":
            drain, gate, source = (word.lower() for word in words[1:4])
            role = next((key for key, (net, pair) in CONVENTIONAL_ROLES.items()
                         if gate == net and {drain, source} == pair), None)
        if role is None:
            block.append(line)
            continue
        counts[role] += 1
        for index, word in enumerate(words[6:], start=6):
            key, _, value = word.partition("=")
            if key.lower() in SCALED_PARAMETERS:
                number = spice_value(value)
                if number is None:
                    raise ValueError(f"{words[0]}: {word} is not a number")
                words[index] = f"{key}={number * scale:.6g}"
        block.append(" ".join(words))
    missing = [role for role, count in counts.items() if count == 0]
    if missing:
        raise ValueError(f"cp has no {', '.join(missing)} (DN output devices by their nets)")
    return "\n".join(block) + "\n", counts


def spur_model(setup_path, binary=MODEL):
    """The model's spur analysis on one setup file, as {name: value}."""
    binary = Path(binary)
    if not binary.is_file():
        raise BenchError(f"no model binary at {binary}")
    done = subprocess.run([str(binary), "--spur", str(setup_path)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        message = " ".join((done.stderr + " " + done.stdout).split())
        if "--spur" in message and ("unknown option" in message or "usage" in message):
            raise BenchError(f"the model at {binary} does not accept --spur yet: {message[:160]}")
        raise BenchError(f"the model's spur analysis exited with {done.returncode}: {message[:300]}")
    try:
        return parse_spur_output(done.stdout)
    except ValueError as error:
        raise BenchError(f"the model's spur analysis: {error}") from error


def pulse_timing(t, waves, side, level, start, half):
    """Delays, switching times and first-order time constants of one source's lone pulse.

    waves maps input (the PFD input edge), output (the PFD output), gate (the switch gate) and
    current (into the load, positive for either source) to their waveforms.
    """
    on_edge = "fall" if side == "up" else "rise"
    off_edge = "rise" if on_edge == "fall" else "fall"

    def after(name, edge, when):
        times = measure.crossings(t, waves[name], half, edge)
        times = times[times > when]
        if times.size == 0:
            raise BenchError(f"lone {side} pulse: no {edge} of the {name} after {when:g} s")
        return float(times[0])

    input_edge = after("input", "rise", start)
    output_rise = after("output", "rise", input_edge)
    output_fall = after("output", "fall", output_rise)
    gate_on = after("gate", on_edge, input_edge)
    gate_off = after("gate", off_edge, gate_on)
    try:
        fit = first_order_fit(t, waves["current"], level, gate_on, gate_off)
    except ValueError as error:
        raise BenchError(f"lone {side} pulse: {error}") from error
    # half current on the fall, after the turn-off kick, as fall90 is taken
    halves = measure.crossings(t, waves["current"], 0.5 * level, "fall")
    halves = halves[(halves > fit["t90"]) & (halves <= fit["fall10"])]
    if halves.size == 0:
        raise BenchError(f"lone {side} pulse: the current never falls through half its level")
    return {
        "level": level,
        "delay": fit["start"] - input_edge,
        "delay_off": fit["stop"] - output_fall,
        "input_to_half": fit["t50"] - output_rise,
        "gate_to_half": fit["t50"] - gate_on,
        "gate_to_90": fit["t90"] - gate_on,
        "gate_off_to_half": float(halves[-1]) - gate_off,
        "tau_on": fit["tau_on"],
        "tau_off": fit["tau_off"],
    }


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
        self.failures = []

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
        return {
            "up": pulse_timing(t, {"input": data["ref1"], "output": data["up1"], "gate": data["sw_p"],
                                   "current": data["iup"]}, "up", iup, start, half),
            "dn": pulse_timing(t, {"input": data["fb2"], "output": data["dn2"], "gate": data["sw_n"],
                                   "current": -data["idn"]}, "dn", idn, start, half),
        }

    def lone_dn_pulse(self, code, level, cell, extra):
        """The DN source's lone pulse on another pump cell, as lone_pulses measures it."""
        half = self.vdd / 2
        stop = T_START + PULSE_CYCLES * T_REF - 0.5e-9
        name = f"lone_dn_{cell}_{code}"
        body = self.bias("b", code) + self.logic(en=1, up_test=0) \
            + self.reference("2", T_START + PULSE_LEAD) + self.feedback("2", T_START) + f"""
xpfd2 ref2 fb2 up2 dn2 vdd 0 pfd
cwire_up2 up2 0 20f
cwire_dn2 dn2 0 20f
xload2 up2 vdd load2 vdd 0 bench_nand2_load
xcpb 0 dn2 en up_test icpb outb vdd 0 {cell}
voutb outb 0 {half}
.control
tran {STEP_PULSE / 2} {stop:.6e} 0 {STEP_PULSE}
wrdata {self.work}/{name}.txt v(fb2) v(dn2) v(xcpb.sw_n) i(voutb)
rusage all
.endc
"""
        self.deck(name, f"DN source alone on {cell}, code {code}", body, extra=extra)
        data = measure.read_wrdata(self.work / f"{name}.txt", ["fb2", "dn2", "sw_n", "idn"])
        start = T_START + (PULSE_CYCLES - 1) * T_REF - 0.5e-9
        return pulse_timing(data["time"], {"input": data["fb2"], "output": data["dn2"], "gate": data["sw_n"],
                                           "current": -data["idn"]}, "dn", level, start, half)

    # the controller's band, trim levels and code, and the lock point on that band

    def calibration_run(self, path, log_path):
        """A shared calibration deck, run within the bench's workers."""
        with self.slots:
            log = spice.run_ngspice(path, self.work, log_path)
        with self.lock:
            self.deck_seconds[path.stem] = analysis_seconds(log)
        return log

    def controller_trim(self):
        """The controller's band search and trim on the shared calibration decks, run within the bench's workers."""
        try:
            return calibration.controller_trim(self.env, N_DIV, trim.g0_reset(), run=self.calibration_run,
                                               extra=self.next_stages)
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

    def loop_deck(self, name, code, band, vlock, delays, measured, widths=None, probes=False, cell="cp", en=1,
                  extra="", monitor=False, t_max=STEP_LOOP):
        """Run with the feedback delay set cycle by cycle; the net charge into the filter of each measured cycle.

        delays[k] is the delay of cycle k + 1. widths names a cycle whose edge offset and UP and DN
        widths are measured; probes writes the tuning line, the pump's inner nodes and its switch
        gates, the current into the filter and the PFD's inputs. The oscillator is held still (no
        tail current), so its varactors load the tuning line at their bias while the run takes long
        steps between the pump's pulses. cell names the pump's subcircuit, which extra includes when
        it is not the netlist's, and en its enable. monitor hangs phmon on UP and DN as the core
        does and writes its flags with the PFD's edges; t_max is the longest time step.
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
            save = f"wrdata {self.work}/{name}.txt v(vtune) {nodes} i(vsense) v(ref) v(fb)\n"
        phmon = ""
        if monitor:
            phmon = """xphmon up dn mon_early mon_late lock_early lock_late vdd 0 phmon
cwire_mon_early mon_early 0 20f
cwire_mon_late mon_late 0 20f
cwire_lock_early lock_early 0 20f
cwire_lock_late lock_late 0 20f
"""
            flags = " ".join(f"v({flag})" for flag in FLAG_NAMES)
            save += f"wrdata {self.work}/{name}_flags.txt v(ref) v(fb) v(up) v(dn) {flags}\n"
        body = self.bias(code=code) + self.band_inputs(band) + self.logic(
            en=en, up_test=0, preset=0, vpreset_sel1=0, vpreset_sel0=0) + self.reference("", T_START) \
            + self.feedback_steps(delays) + f"""
xpfd ref fb up dn vdd 0 pfd
cwire_up up 0 20f
cwire_dn dn 0 20f
xcp up dn en up_test icp cpout vdd 0 {cell}
vsense cpout lfin 0
cwire_cpout cpout 0 40f
xlf lfin vtune preset vpreset_sel1 vpreset_sel0 vdd 0 lf
cwire_vtune vtune 0 100f
xvco vtune band2 band1 band0 vco_still outp outn vdd 0 vco
{phmon}.ic v(lfin)={vlock:.5f} v(vtune)={vlock:.5f} v(xlf.c2top)={vlock:.5f}
""" + "\n".join(lines) + f"""
.control
tran {t_max / 4} {stop:.6e} 0 {t_max}
{save}rusage all
.endc
"""
        values = measures(self.deck(name, f"PFD, pump and filter near lock, code {code}", body, extra=extra))
        charges = needed(values, [f"charge{cycle}" for cycle in measured], name)
        result = {"charges": dict(zip(measured, charges))}
        if widths is not None:
            ref_edge, fb_edge, up_width, dn_width = needed(values, ("ref_edge", "fb_edge", "up_width", "dn_width"), name)
            result.update(offset=fb_edge - ref_edge, up_width=up_width, dn_width=dn_width)
        if monitor:
            columns = ["ref", "fb", "up", "dn", *FLAG_NAMES]
            waves = measure.read_wrdata(self.work / f"{name}_flags.txt", columns)
            try:
                result["readings"] = cycle_readings(waves["time"], waves, measured, self.vdd)
            except ValueError as error:
                raise BenchError(f"{name}: {error}") from error
        return result

    def lock_search(self, code, band, vlock, guess, cell="cp", extra="", prefix="lock_search"):
        """Feedback delay of zero net charge, from delays GAIN_SPAN apart after the settled cycle, recentred until it is bracketed.

        Each run holds its centre from enable to the settled cycles, so every charge is read on the settled pump.
        """
        centre = guess
        for attempt in range(SEARCH_RUNS):
            offsets = [centre + step * GAIN_SPAN for step in SEARCH_STEPS]
            delays, measured = search_schedule(centre, offsets)
            run = self.loop_deck(f"{prefix}{attempt}", code, band, vlock, delays, measured, cell=cell, extra=extra)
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

        columns = ["vtune", *PUMP_NODES, "sw_p", "sw_n", "current", "ref", "fb"]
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
            "data": data,
        }

    def short_hold(self, name, code, band, vlock, delay, cell="cp", en=1, extra=""):
        """The lock delay held from enable to the last ripple cycle: the ripple, and with the pump enabled
        the widths, residual charge and current of the ripple cycles."""
        ripple_cycles = list(range(SETTLED_CYCLE, SETTLED_CYCLE + RIPPLE_CYCLES))
        delays = [delay] * ripple_cycles[-1]
        run = self.loop_deck(name, code, band, vlock, delays, ripple_cycles, widths=ripple_cycles[-1] if en else None,
                             probes=True, cell=cell, en=en, extra=extra)
        columns = ["vtune", *PUMP_NODES, "sw_p", "sw_n", "current", "ref", "fb"]
        data = measure.read_wrdata(self.work / f"{name}.txt", columns)
        try:
            ripple, drift = tuning_ripple(data["time"], data["vtune"], SETTLED_CYCLE, RIPPLE_CYCLES)
        except ValueError as error:
            raise BenchError(f"{name}: {error}") from error
        result = {"ripple": ripple, "drift": drift, "data": data,
                  "residual": float(np.mean([run["charges"][cycle] for cycle in ripple_cycles]))}
        result.update({key: run[key] for key in ("offset", "up_width", "dn_width") if key in run})
        return result

    def point_currents(self, code, points, cell="cp", extra="", tag=""):
        """Iup, Idn and the current with both sources off (positive into the filter) at each output voltage."""
        control = []
        for index, vout in enumerate(points):
            control.append(f"alter vout dc = {vout:.6f}")
            for side, up, dn, sign in (("iup", self.vdd, 0, ""), ("idn", 0, self.vdd, "-"), ("leak", 0, 0, "")):
                control += [f"alter vupsrc dc = {up}", f"alter vdnsrc dc = {dn}", "op",
                            f"let {side}{index} = {sign}i(vout)", f'echo "point_{side}_{index} = $&{side}{index}"']
        body = self.bias(code=code) + self.logic(en=1, up_test=0) + f"""
vupsrc upsrc 0 0
vdnsrc dnsrc 0 0
xdup upsrc up vddb 0 bench_driver
xddn dnsrc dn vddb 0 bench_driver
xcp up dn en up_test icp out vdd 0 {cell}
vout out 0 {points[0]:.6f}
.control
""" + "\n".join(control) + "\nrusage all\n.endc\n"
        name = f"point_currents_{cell}_{code}{tag}"
        values = measures(self.deck(name, f"pump currents of {cell} at chosen output voltages, code {code}", body,
                                    extra=extra))
        result = []
        for index, vout in enumerate(points):
            iup, idn, leak = needed(values, [f"point_{side}_{index}" for side in ("iup", "idn", "leak")], name)
            if not (iup > 0 and idn > 0):
                raise BenchError(f"{name}: a pump current at {vout:.3f} V is not positive")
            result.append({"vout": vout, "iup": iup, "idn": idn, "leak": leak})
        return result

    def filter_transimpedance(self, code, band, vlock):
        """Tuning line over the current into the filter at f_ref, complex, at the lock point with the pump tristated.

        A source at vlock behind 1 H sets the operating point on the pump's side of vsense; the ratio
        v(vtune) / i(vsense) holds only what lies past vsense, as the loop decks' current record does.
        """
        body = self.bias(code=code) + self.band_inputs(band) + self.logic(
            en=0, up_test=0, preset=0, vpreset_sel1=0, vpreset_sel0=0, up=0, dn=0) + f"""
xcp up dn en up_test icp cpout vdd 0 cp
vsense cpout lfin 0
cwire_cpout cpout 0 40f
xlf lfin vtune preset vpreset_sel1 vpreset_sel0 vdd 0 lf
cwire_vtune vtune 0 100f
xvco vtune band2 band1 band0 vco_still outp outn vdd 0 vco
vlock lock 0 {vlock:.5f}
lhold lock cpout 1
iinject 0 cpout dc 0 ac 1
.control
op
let vop = v(vtune)
echo "filter_vop = $&vop"
ac lin 1 {F_REF:.6e} {F_REF:.6e}
let z = v(vtune) / i(vsense)
let zre = real(z)
let zim = imag(z)
echo "filter_z_re = $&zre"
echo "filter_z_im = $&zim"
rusage all
.endc
"""
        values = measures(self.deck("filter_z", f"filter transimpedance at f_ref at {vlock:.3f} V", body))
        vop, real, imaginary = needed(values, ("filter_vop", "filter_z_re", "filter_z_im"), "filter transimpedance")
        if abs(vop - vlock) > 1e-3:
            raise BenchError(f"filter transimpedance: the tuning line sits at {vop:.4f} V, not at {vlock:.4f} V")
        z = complex(real, imaginary)
        if not abs(z) > 0:
            raise BenchError("filter transimpedance: no transfer to the tuning line")
        return z

    def conventional_pump(self, code, vlock, iup, idn):
        """A copy of cp in the run folder with the DN output devices scaled so that Idn = Iup at the lock point.

        iup and idn are the ratioed pump's at vlock. The scale is corrected from the copy's own
        currents until Idn/Iup is within CONVENTIONAL_TOLERANCE of one.
        """
        netlist = Path(self.env.netlist).read_text()
        path = self.work / f"{CONVENTIONAL_CELL}.spice"
        extra = f".include {path}\n"
        scale = iup / idn
        tried = []
        for attempt in range(CONVENTIONAL_TRIES):
            try:
                text, counts = conventional_cell(netlist, scale)
            except ValueError as error:
                raise BenchError(f"conventional pump: {error}") from error
            path.write_text(f"* cp with its DN output devices scaled by {scale:.6f}, so that Idn = Iup at code {code} "
                            f"and {vlock:.4f} V\n* generated by the pump bench; never a mode of the product\n" + text)
            point, middle = self.point_currents(code, [vlock, self.vdd / 2], CONVENTIONAL_CELL, extra, f"_{attempt}")
            ratio = point["idn"] / point["iup"]
            if abs(ratio - 1) <= CONVENTIONAL_TOLERANCE:
                return {"scale": scale, "ratio": ratio, "counts": counts, "extra": extra, "point": point,
                        "middle": middle, "tries": attempt + 1}
            tried.append((scale, ratio))
            # Narrower fingers carry less current a micron, so Idn grows faster than the width: the first
            # step takes the power that the typical extracted pump shows, later ones the power through the
            # last two tries.
            power = CONVENTIONAL_POWER
            if len(tried) > 1:
                (first, first_ratio), (last, last_ratio) = tried[-2:]
                power = math.log(last_ratio / first_ratio) / math.log(last / first)
                if not 0.5 < power < 2:
                    raise BenchError(f"conventional pump: Idn grows as the width to the power {power:.2f}")
            scale *= ratio ** (-1 / power)
        raise BenchError(f"conventional pump: Idn/Iup is {ratio:.4f} at scale {tried[-1][0]:.4f} after "
                         f"{CONVENTIONAL_TRIES} tries")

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

    def run(self, part="all"):
        if part == "lock-window":
            if self.mode != "full":
                raise BenchError("the lock window's check needs the whole loop's blocks")
            return self.run_lock_window()
        if self.mode == "pair":
            return self.run_pair()
        figures = {}
        # signoff sets a seed for a mismatch sample and leaves it empty at a corner
        mismatch = bool(os.environ.get("SIGNOFF_SEED"))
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
            point_job = pool.submit(self.point_currents, code, [vlock])
            phase = phase_job.result()
            t_inv = phase["t_inv"]

            # First guess: read from cycle 10 on, the settled pump has locked 69 to 80 ps past the reference
            # path's skew less the difference of the switch paths at tt, ss_hot and ff_cold, for t_inv of 29
            # to 57 ps, since the cascode gates' kicks set most of each cycle's charge. The search starts
            # LOCK_PAST_SKEW past it and is bracketed in one run at each corner.
            window = dc["window"][code]
            iup_lock = float(np.interp(vlock, window["vout"], window["iup"]))
            guess = phase["ref_path_skew"] + LOCK_PAST_SKEW - (phase["up_path"] - phase["dn_path"])
            search = self.lock_search(code, band, vlock, guess)

            # beside the hold: the other paths to the tuning line, the filter's transfer and the conventional
            # pump, which only the corners' rows read; a mismatch sample is judged on its spur alone
            hold_job = pool.submit(self.lock_hold, code, band, vlock, search["delay"])
            point = point_job.result()[0]
            if not mismatch:
                conventional_job = pool.submit(self.conventional_run, code, band, vlock, search["delay"], point)
                tristated_job = pool.submit(self.short_hold, "lock_tristated", code, band, vlock, search["delay"],
                                            en=0)
                z_job = pool.submit(self.filter_transimpedance, code, band, vlock)
            final = hold_job.result()
            pulses = pulses_job.result()
            if not mismatch:
                conventional = conventional_job.result()
                tristated = tristated_job.result()
                z = z_job.result()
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
            figures[f"switch_half_off_{side}_ps"] = entry["gate_off_to_half"] * 1e12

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

        if mismatch:
            self.notes.append("mismatch_sample: the conventional copy, the tristated hold, the filter's "
                              "transfer and the spur analysis run at the corners only")
            return figures
        setups = self.ripple_figures(figures, kv, phase, pulses, point, final, tristated, z, conventional)
        self.model_figures(figures, setups)

        # the ripple's readings from the current and with the pump tristated go beside the ripple itself
        beside = ("ripple_from_current_uv", "ripple_tristated_uv", "filter_z_fref_ohm", "filter_z_fref_deg")
        ordered = {}
        for name, value in figures.items():
            if name not in beside:
                ordered[name] = value
            if name == "ripple_uv":
                ordered.update((key, figures[key]) for key in beside)
        return ordered

    # the pump's balance across the tuning window against phmon's lock window

    def window_points(self, trimmed):
        """Tuning voltages of the check: the window's ends and every lock point that the search can keep.

        Each channel's search is worked out on the frequencies at the vdd/2 preset's level that the
        trim counted, counting any other band it asks for; both bands of its final bracket are
        candidates, each at its lock point when that lies inside the window.
        """
        low, high = WINDOW_MARGIN_V, self.vdd - WINDOW_MARGIN_V
        searched = dict(trimmed["searched"])

        def at_mid(band):
            if band not in searched:
                searched[band], _ = calibration.point(
                    self.env, band, trimmed["mid_v"], f"trim_search_band{band}",
                    f"hushspur trim, band {band} through the vdd/2 preset's level", self.calibration_run,
                    self.next_stages)
            return searched[band]

        candidates = []
        for channel, modulus in CHANNELS:
            try:
                kept, counts = trim.search_band(at_mid, modulus)
                bands = bracket_bands(counts)
            except (ValueError, fits.FitError) as error:
                raise BenchError(f"band search for {channel}: {error}") from error
            candidates += [(channel, modulus, band, band == kept) for band in bands]

        def lock_point(channel, modulus, band):
            if modulus == N_DIV and band == trimmed["band"]:
                return trimmed["vlock"]
            try:
                found = calibration.window_lock_point(
                    self.env, band, modulus * F_REF, low, high, WINDOW_RAMP_PAST_V, f"window_band{band}",
                    self.calibration_run, self.next_stages)
            except fits.FitError as error:
                raise BenchError(f"band {band} across the window: {error}") from error
            return None if found is None else found[0]

        # one ramp a band serves both channels
        ramps = {}
        with concurrent.futures.ThreadPoolExecutor(self.workers) as pool:
            for channel, modulus, band, _ in candidates:
                key = (modulus, band)
                if key not in ramps:
                    ramps[key] = pool.submit(lock_point, channel, modulus, band)
            points = [{"label": "low", "band": trimmed["band"], "vtune": low, "kept": False}]
            outside = []
            for channel, modulus, band, kept in candidates:
                vtune = ramps[modulus, band].result()
                label = f"{channel}_band{band}"
                if vtune is None:
                    outside.append(label)
                    continue
                points.append({"label": label, "band": band, "vtune": vtune, "kept": kept})
        points.append({"label": "top", "band": trimmed["band"], "vtune": high, "kept": False})
        for label in outside:
            self.notes.append(f"lock_window: {label} does not reach its channel inside the tuning window")
        return sorted(points, key=lambda point: point["vtune"])

    def balance_chain(self, code, points, start):
        """Zero-charge feedback delay at each point in turn, each search started from the trend of the last two."""
        known = [start]
        for point in points:
            if len(known) > 1:
                (v0, d0), (v1, d1) = known[-2:]
                slope = (d1 - d0) / (v1 - v0) if abs(v1 - v0) > 1e-3 else BALANCE_SLOPE_GUESS
            else:
                slope = BALANCE_SLOPE_GUESS
            v1, d1 = known[-1]
            guess = d1 + slope * (point["vtune"] - v1)
            search = self.lock_search(code, point["band"], point["vtune"], guess,
                                      prefix=f"window_search_{point['label']}_")
            point.update(delay=search["delay"], slope=search["slope"], runs=search["runs"])
            known.append((point["vtune"], search["delay"]))
        return points

    def edge_walk(self, code, band, vlock, centre):
        """phmon's four edges as width differences, and the width difference against feedback delay.

        A coarse walk over the span gives every edge to its step and the width map; each lock
        flag's edge is then read again from fine cycles around its bracket at a shorter time step.
        """
        coarse = walk_delays(centre)
        run = self.loop_deck("walk_coarse", code, band, vlock, [coarse[0]] * WALK_WARMUP + coarse,
                             range(WALK_WARMUP + 1, WALK_WARMUP + len(coarse) + 1), monitor=True)
        readings = run["readings"]
        try:
            edges, brackets, coarse_widest = walk_edges(coarse, readings)
            width_map(coarse, [reading["difference"] for reading in readings], centre)
        except ValueError as error:
            raise BenchError(f"coarse walk: {error}") from error
        chosen = {flag: fine_delays(brackets[flag]) for flag in LOCK_FLAGS}
        fine = [delay for flag in LOCK_FLAGS for delay in chosen[flag]]
        run = self.loop_deck("walk_fine", code, band, vlock, [fine[0]] * WALK_WARMUP + fine,
                             range(WALK_WARMUP + 1, WALK_WARMUP + len(fine) + 1), monitor=True, t_max=WALK_MAX_STEP)
        fine_widest = 0.0
        start = 0
        for flag in LOCK_FLAGS:
            part = slice(start, start + len(chosen[flag]))
            start += len(chosen[flag])
            try:
                found, _, widest = walk_edges(chosen[flag], run["readings"][part], (flag,))
            except ValueError as error:
                raise BenchError(f"fine walk: {error}") from error
            edges[flag] = found[flag]
            fine_widest = max(fine_widest, widest)
        return {"edges": edges, "resolution": fine_widest, "coarse_resolution": coarse_widest,
                "delays": coarse, "differences": [reading["difference"] for reading in readings],
                "cycles": len(coarse) + len(fine)}

    def run_lock_window(self):
        trimmed = self.controller_trim()
        oscillator = self.oscillator(trimmed)
        code, band, vlock = trimmed["code"], oscillator["band"], oscillator["vlock"]
        phase = self.in_phase(code)
        guess = phase["ref_path_skew"] + LOCK_PAST_SKEW - (phase["up_path"] - phase["dn_path"])
        search = self.lock_search(code, band, vlock, guess)
        points = self.window_points(trimmed)

        # two chains of searches outward from the lock point, beside the edge walk
        start = (vlock, search["delay"])
        below = [point for point in points if point["vtune"] < vlock][::-1]
        above = [point for point in points if point["vtune"] >= vlock]
        walk, _, _ = self.parallel((self.edge_walk, code, band, vlock, search["delay"]),
                                   (self.balance_chain, code, below, start), (self.balance_chain, code, above, start))

        edges = walk["edges"]
        flagged = 0
        for point in points:
            try:
                point["difference"] = float(width_map(walk["delays"], walk["differences"], point["delay"]))
            except ValueError as error:
                raise BenchError(f"{point['label']}: {error}") from error
            point["margin"] = window_margin(point["difference"], edges["lock_early"], edges["lock_late"])
            point.update({flag: point["difference"] < edges[flag] if not FLAG_RISING[flag]
                          else point["difference"] > edges[flag] for flag in FLAG_NAMES})
            flagged += point["lock_early"] or point["lock_late"]

        # The flags read straight from phmon at the balance of the point nearest an edge. phmon and
        # the PFD's widths do not depend on the pump's history, so a short warm-up serves.
        worst = min(points, key=lambda point: point["margin"])
        direct = self.loop_deck("window_direct", code, worst["band"], worst["vtune"],
                                [worst["delay"]] * (WALK_WARMUP + 1), [WALK_WARMUP + 1], monitor=True,
                                t_max=WALK_MAX_STEP)["readings"]
        for flag in LOCK_FLAGS:
            read = {reading[flag] for reading in direct}
            if read != {worst[flag]} and abs(worst["margin"]) > walk["resolution"]:
                raise BenchError(f"window_direct: {flag} reads {read.pop()} at {worst['label']}, where the walk's "
                                 f"edges give {worst[flag]} with {worst['margin'] * 1e12:.1f} ps of margin")

        figures = {"trim_code": code, "band": band, "vtune_lock_v": vlock, "fb_delay_ps": search["delay"] * 1e12,
                   "two_t_inv_ps": 2 * phase["t_inv"] * 1e12}
        for flag in FLAG_NAMES:
            figures[f"edge_{flag}_ps"] = edges[flag] * 1e12
        figures["edge_resolution_ps"] = walk["resolution"] * 1e12
        figures["edge_resolution_mon_ps"] = walk["coarse_resolution"] * 1e12
        figures["walk_cycles"] = walk["cycles"]
        for point in points:
            label = point["label"]
            figures[f"vtune_v_{label}"] = point["vtune"]
            figures[f"band_{label}"] = point["band"]
            figures[f"kept_{label}"] = int(point["kept"])
            figures[f"balance_delay_ps_{label}"] = point["delay"] * 1e12
            figures[f"balance_width_difference_ps_{label}"] = point["difference"] * 1e12
            figures[f"search_runs_{label}"] = point["runs"]
            for flag in FLAG_NAMES:
                figures[f"{flag}_{label}"] = int(point[flag])
            figures[f"margin_ps_{label}"] = point["margin"] * 1e12
        figures["direct_vtune_v"] = worst["vtune"]
        figures["direct_width_difference_ps"] = float(np.mean([reading["difference"] for reading in direct])) * 1e12
        for flag in FLAG_NAMES:
            figures[f"direct_{flag}"] = int(direct[-1][flag])
        figures["points"] = len(points)
        figures["flagged_points"] = flagged
        figures["margin_ps"] = worst["margin"] * 1e12
        return figures

    def conventional_run(self, code, band, vlock, delay, point):
        """The conventional copy at the same code, band and lock point: its DN pulse, its own lock and a short hold."""
        pump = self.conventional_pump(code, vlock, point["iup"], point["idn"])
        extra = pump["extra"]
        pulse = self.lone_dn_pulse(code, pump["middle"]["idn"], CONVENTIONAL_CELL, extra)
        # The conventional pump has locked within a few ps of the ratioed one, so its search starts there.
        search = self.lock_search(code, band, vlock, delay, CONVENTIONAL_CELL, extra, "conventional_search")
        hold = self.short_hold("conventional_hold", code, band, vlock, search["delay"], CONVENTIONAL_CELL, extra=extra)
        return {"pump": pump, "pulse": pulse, "search": search, "hold": hold}

    def ripple_split(self, name, data, pulses):
        """The ripple cycles' current split by segment and by edge, checked against the whole window's phasor."""
        cycles = list(range(SETTLED_CYCLE, SETTLED_CYCLE + RIPPLE_CYCLES))
        delays = {side: (pulses[side]["gate_to_half"], pulses[side]["gate_off_to_half"]) for side in ("up", "dn")}
        begin = cycle_window(SETTLED_CYCLE)[0]
        try:
            split = locked_split(data, cycles, delays, self.vdd)
            phasor = measure.fourier_phasor(data["time"], data["current"], F_REF, begin, begin + RIPPLE_CYCLES * T_REF)
        except ValueError as error:
            raise BenchError(f"{name}: {error}") from error
        if abs(split["phasor"] - phasor) > 0.01 * abs(phasor):
            raise BenchError(f"{name}: the segments add up to {abs(split['phasor']) * 1e6:.3f} uA at f_ref, "
                             f"the whole current has {abs(phasor) * 1e6:.3f} uA")
        split["whole"] = phasor
        return split

    def ripple_figures(self, figures, kv, phase, pulses, point, final, tristated, z, conventional):
        """Where the ripple comes from, on the ratioed pump and its conventional copy, and the model's setups."""
        figures["iup_lock_ua"] = point["iup"] * 1e6
        figures["idn_lock_ua"] = point["idn"] * 1e6
        figures["leak_lock_na"] = point["leak"] * 1e9
        figures["filter_z_fref_ohm"] = abs(z)
        figures["filter_z_fref_deg"] = math.degrees(np.angle(z))
        split = self.ripple_split("lock hold", final["data"], pulses)
        figures["current_fref_ua"] = abs(split["whole"]) * 1e6
        figures["ripple_from_current_uv"] = abs(split["whole"] * z) * 1e6
        figures["ripple_tristated_uv"] = tristated["ripple"] * 1e6
        for key in ("up_delay", "dn_delay", "up_end", "dn_end"):
            figures[f"lock_{key}_ps"] = split[key] * 1e12
        figures.update(split_figures(split, z))
        setups = {"ratioed": spur_setup(kv, point["iup"], point["idn"], phase["t_pfd"], split, pulses, point["leak"],
                                        z)}

        pump, hold = conventional["pump"], conventional["hold"]
        pulses_conventional = {"up": pulses["up"], "dn": conventional["pulse"]}
        figures["conventional_scale"] = pump["scale"]
        figures["conventional_idn_iup"] = pump["ratio"]
        figures["conventional_sizing_runs"] = pump["tries"]
        for side in ("iup", "idn"):
            figures[f"conventional_{side}_lock_ua"] = pump["point"][side] * 1e6
        figures["conventional_switch_half_dn_ps"] = conventional["pulse"]["gate_to_half"] * 1e12
        figures["conventional_switch_half_off_dn_ps"] = conventional["pulse"]["gate_off_to_half"] * 1e12
        figures["conventional_tau_dn_on_ps"] = conventional["pulse"]["tau_on"] * 1e12
        figures["conventional_tau_dn_off_ps"] = conventional["pulse"]["tau_off"] * 1e12
        figures["conventional_fb_delay_ps"] = conventional["search"]["delay"] * 1e12
        figures["conventional_search_runs"] = conventional["search"]["runs"]
        figures["conventional_lock_offset_ps"] = hold["offset"] * 1e12
        figures["conventional_up_width_ps"] = hold["up_width"] * 1e12
        figures["conventional_dn_width_ps"] = hold["dn_width"] * 1e12
        figures["conventional_width_difference_ps"] = (hold["up_width"] - hold["dn_width"]) * 1e12
        figures["conventional_residual_fc"] = hold["residual"] * 1e15
        figures["ripple_conventional_uv"] = hold["ripple"] * 1e6
        figures["spur_conventional_dbc"] = measure.spur_dbc(kv, hold["ripple"], F_REF)
        figures["spur_ratio_benefit_db"] = figures["spur_conventional_dbc"] - figures["spur_dbc"]
        split = self.ripple_split("conventional hold", hold["data"], pulses_conventional)
        figures["conventional_current_fref_ua"] = abs(split["whole"]) * 1e6
        figures["conventional_ripple_from_current_uv"] = abs(split["whole"] * z) * 1e6
        figures.update(split_figures(split, z, "conventional_"))
        setups["conventional"] = spur_setup(kv, pump["point"]["iup"], pump["point"]["idn"], phase["t_pfd"], split,
                                            pulses_conventional, pump["point"]["leak"], z)
        return setups

    def model_figures(self, figures, setups):
        """The model's spur analysis on both setups; a failure is kept for the end, after the figures."""
        results = {}
        try:
            for name, setup in setups.items():
                path = self.work / f"spur_setup_{name}.txt"
                path.write_text(spur_file_text(setup, f"{name} pump at the lock point, {self.env.corner}"))
                results[name] = spur_model(path)
        except (BenchError, ValueError) as error:
            self.failures.append(f"spur model: {error}")
            return
        ratioed, conventional = results["ratioed"], results["conventional"]
        figures["spur_model_dbc"] = ratioed["spur_model_dbc"]
        figures["spur_model_ripple_uv"] = ratioed["spur_model_ripple_uv"]
        figures["spur_model_lead_ps"] = ratioed["spur_model_lead_ps"]
        figures["spur_model_error_db"] = abs(ratioed["spur_model_dbc"] - figures["spur_dbc"])
        for cause in SPUR_CAUSES:
            figures[f"spur_alone_{cause}_dbc"] = ratioed[f"spur_alone_{cause}_dbc"]
        figures["spur_model_conventional_dbc"] = conventional["spur_model_dbc"]
        figures["spur_model_conventional_lead_ps"] = conventional["spur_model_lead_ps"]
        figures["spur_model_benefit_db"] = conventional["spur_model_dbc"] - ratioed["spur_model_dbc"]


def analysis_seconds(log):
    match = re.search(r"(?m)^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    return float(match[1]) if match else None


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = spice.add_arguments(argparse.ArgumentParser(description=__doc__))
    parser.add_argument("--part", choices=("all", "lock-window"), default="all",
                        help="the whole bench, or the pump's balance across the tuning window against phmon")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        env = spice.environment(args)
        spice.prepare_run_dir(env.workdir)
        bench = Bench(env)
        figures = bench.run(args.part)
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
    study = [seconds for name, seconds in bench.deck_seconds.items()
             if seconds is not None and name.startswith(STUDY_DECKS)]
    if study:
        print(f"deck_cpu_s_ripple_study = {sum(study):.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    for failure in bench.failures:
        print(f"pump bench failed: {failure}", file=sys.stderr)
    return 1 if bench.failures else 0


if __name__ == "__main__":
    sys.exit(main())
