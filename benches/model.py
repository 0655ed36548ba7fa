#!/usr/bin/env python3
"""Model bench: every block fitted on transistors at the corner, then the loop model."""

import argparse
import concurrent.futures
import heapq
import importlib
import itertools
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from hushspur import calibration, fits, measure, spice, trim  # noqa: E402
from hushspur.calibration import bias, code_nets, presc_ic  # noqa: E402

WORKERS = 2
F_REF = 200e6
T_REF = 1 / F_REF
F_5G8 = 29 * F_REF
MODULUS = 29
BANDS = 8
CODES = 64
# code of the block fits; the gain deck runs at the controller's own code
FIT_CODE = 24
TEST_CODE = 3
MODEL = Path(os.environ.get("HUSHSPUR_MODEL_BUILD", ROOT / "build" / "model")) / "hushspur_model"
WINDOW_MARGIN_V = 0.3

# oscillator tables: whole tuning ramps on three bands, and a short ramp through vdd/2 on the
# others, whose tables are their neighbours' moved to that point
TABLE_MARGIN_V = 0.25
TABLE_POINTS = 15
RAMPED_BANDS = (0, 4, 7)

# tuning-port capacitance, small-signal while oscillating
PORT_FREQUENCIES = (20e6, 60e6)
PORT_STEP_S = 3.4e-12

# filter two-port, 1 kHz to 30 MHz: above that the spread capacitance of R2 shows against a lumped fit
FILTER_AC = "dec 4 1e3 3e7"
FILTER_FIT_ERROR = 0.03

# pump pulses: the feedback slips by a fixed step each cycle, so one run sweeps the offset
PULSE_START_S = 2e-9
PULSE_STEP_S = 20e-12
# The pump must repeat itself within ten reference cycles of enable, so every pump figure is read
# from the tenth cycle on.
PULSE_WARMUP = 10
PULSE_OFFSETS_S = (-4e-12, 4e-12, 3)
GAIN_HALF_WIDTH_S = 20e-12
# Offsets swept past both lock-window edges. The lock window holds the pump's balance over the whole
# tuning line, so its early edge lies below zero offset, near -90 ps at the ff_wcs crossing, and at
# ss_hot its late edge lay past 2 t_inv + 120 ps; the sweep goes 170 ps past 2 t_inv and starts at
# or below GAIN_LOWEST_S.
GAIN_OFFSETS_S = (-110e-12, 170e-12)
GAIN_LOWEST_S = -110e-12
GAIN_STEP_S = 7e-12
PHASEMON_HALF_WIDTH_S = 20e-12
# Pump balance at the window's edges, on short sweeps of the gain deck's step and time step around a
# guess that moves BALANCE_SLOPE_S_V from the gain deck's balance. At ss_hot the balance moved 126 ps
# a volt below the lock voltage and 170 ps a volt above it, so the guess lands within the sweep at
# both edges. The time step stays at the gain deck's, because at 80 ps the balance at 0.3 V moved
# 12 ps (hand runs at ss_hot). A sweep that misses the balance runs once more around the zero of a
# line through its charges, or between the nearest cycles of opposite charge once the sweeps hold
# both, up to BALANCE_TRIES sweeps: at ff_cold with R2 a tenth the trim rails at code 63, and at
# 0.3 V the first sweep read -12 to -9.6 fC at 10 to 25 ps and the line's zero sent the second to
# 75 to 89 ps, +12.8 to +22.6 fC (the planted fault's run at e974fd7). An edge within BALANCE_GAP_V
# of the lock voltage is left to the gain deck.
BALANCE_SLOPE_S_V = 130e-12
BALANCE_CYCLES = 3
BALANCE_TRIES = 4
BALANCE_GAP_V = 0.05
# Fine passes around each flag edge. The first spreads cycles no further apart than
# FINE_SEARCH_STEP_S over the gain deck's bracketing step and FINE_MARGIN_S either side; each later
# one fills the two cycles that bracket the change at no more than FINE_STEP_S, until they lie within
# FINE_RESOLUTION_S as offsets and as width differences. A pass runs at a 5 ps step, since at the
# gain deck's 20 ps the flags changed up to 1.6 ps away, at 10 ps up to 0.8 ps, and 5 and 2.5 ps
# agreed, and it warms up for two cycles only, since cycles 3 on gave the same offsets, widths and
# flags as after ten to 1 fs (hand runs at tt).
FINE_SEARCH_STEP_S = 2.1e-12
FINE_STEP_S = 0.7e-12
FINE_MARGIN_S = 0.8e-12
FINE_RESOLUTION_S = 1e-12
FINE_MAX_STEP_S = 5e-12
FINE_WARMUP = 2
FINE_PASSES = 4
FINE_KEYS = ("offset", "width", "rise")
# the phase monitor's flags, each with the way it changes as the feedback comes later
FLAGS = (("lock_early", False), ("mon_early", False), ("mon_late", True), ("lock_late", True))
# The fine runs take all four flags in this order, each span from below, because phmon's decision
# near an edge hangs on the offsets of the cycles before it: at ff_cold, on runs of the monitor's
# flags alone, mon_early read late at 29.1 ps held there from enable and early at 29.1 ps reached
# from 20.5 ps, after two warm-up cycles and after ten alike (model bench at c3c3556 and after), so
# neither span closed; with lock_early's cycles first it closed at every corner (CI's run at 823bb14).
REFINED_FLAGS = tuple(name for name, _ in FLAGS)
GAIN_COLUMNS = ["ref", "fb", "up", "dn", "iout", "mon_early", "mon_late", "lock_early", "lock_late"]
GAIN_VECTORS = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vmeter)", "v(mon_early)", "v(mon_late)",
                "v(lock_early)", "v(lock_late)"]

# divider: a sine of the oscillator's swing through a source resistance, counted at N = 29.
# Two pieces at 5.2 and 6.2 GHz give the latency, then a ladder of frequencies above the
# oscillator's highest, in one run whose phase runs on from piece to piece.
DIVIDER_PIECES = ((5.2e9, 45), (6.2e9, 58))
DIVIDER_LADDER = ((1.06, 40), (1.13, 40), (1.2, 40), (1.35, 40))
DIVIDER_LATENCY_EDGES = 4
DIVIDER_STEPS_PER_CYCLE = 14

FCOUNT_CYCLES = 24

PREAMBLE = calibration.PREAMBLE

CODES_DECK = """
{code_pins}
{bias}
vupsrc upsrc 0 0
vdnsrc dnsrc 0 0
xdup upsrc up vddb 0 bench_driver
xddn dnsrc dn vddb 0 bench_driver
xcp up dn high low icp out vdd 0 cp
vout out 0 {vmid}
.control
{sweep}
.endc
.end
"""

FILTER_DECK = """
{bias}
xcp low low high low icp cpout vdd 0 cp
xlf cpout vtune low low low vdd 0 lf
{wires}
vin cpout 0 dc {vmid} ac 1
vt vtune 0 dc {vmid} ac 0
.control
op
let leak = i(vin) + i(vt)
echo "leak $&leak"
ac {ac}
let in_re = -real(i(vin))
let in_im = -imag(i(vin))
let through_re = -real(i(vt))
let through_im = -imag(i(vt))
echo "frequency $&frequency"
echo "in_re $&in_re"
echo "in_im $&in_im"
echo "through_re $&through_re"
echo "through_im $&through_im"
alter vin acmag = 0
alter vt acmag = 1
ac {ac}
let out_re = -real(i(vt))
let out_im = -imag(i(vt))
let back_re = -real(i(vin))
let back_im = -imag(i(vin))
echo "out_re $&out_re"
echo "out_im $&out_im"
echo "back_re $&back_re"
echo "back_im $&back_im"
.endc
.end
"""

PRESET_DECK = """
{code_pins}
{bias}
vensrc ensrc 0 0
vtestsrc testsrc 0 0
vpresetsrc presetsrc 0 {vdd}
vsel1src sel1src 0 0
vsel0src sel0src 0 0
xden ensrc en vddb 0 bench_driver
xdtest testsrc up_test vddb 0 bench_driver
xdpreset presetsrc preset vddb 0 bench_driver
xdsel1 sel1src sel1 vddb 0 bench_driver
xdsel0 sel0src sel0 vddb 0 bench_driver
xcp low low en up_test icp cpout vdd 0 cp
vmeter cpout lfin 0
xlf lfin vtune preset sel1 sel0 vdd 0 lf
.control
{sweep}
.endc
.end
"""

PULSE_DECK = """
* reference through its pad and buffer
vrefsrc refsrc 0 pulse(0 {{vdd}} {t_ref:.6e} 50p 50p {half_ref:.6e} {period_ref:.6e})
xdref refsrc ref_drv vddb 0 bench_driver
cwire_refin ref_drv 0 100f
rrefpad ref_drv ref_in 50
xrefbuf ref_in ref vdd 0 refbuf
cwire_ref ref 0 60f

* Feedback through a copy of the reference path, so that the sweep starts near the offset asked
* for at every corner, its source's delay set cycle by cycle
{feedback}
xdfb fbsrc fb_drv vddb 0 bench_driver
cwire_fbin fb_drv 0 100f
rfbpad fb_drv fb_in 50
xfbbuf fb_in fb vdd 0 refbuf
cwire_fb fb 0 60f

xpfd ref fb up dn vdd 0 pfd
cwire_up up 0 20f
cwire_dn dn 0 20f
xphmon up dn mon_early mon_late lock_early lock_late vdd 0 phmon
cwire_mon_early mon_early 0 20f
cwire_mon_late mon_late 0 20f
cwire_lock_early lock_early 0 20f
cwire_lock_late lock_late 0 20f
{pumps}
.control
option method=trap
tran 1p {t_stop:.6e} 0 {t_max:.3e}
set wr_singlescale
wrdata {data} {vectors}
.endc
.end
"""

# one pump, both sources, into the loop filter preset at the lock voltage
PUMP_FILTER = """{bias}
xcp up dn high low icp cpout vdd 0 cp
vmeter cpout lfin 0
xlf lfin vtune low low low vdd 0 lf
{wires}
.ic v(cpout)={vlock:.5f} v(vtune)={vlock:.5f} v(xlf.c2top)={vlock:.5f}
"""

# each source in a pump of its own, so that its charge is read alone
PUMP_SPLIT = """{bias_up}{bias_dn}
xcp_up up low high low icp_up out_up vdd 0 cp
xcp_dn low dn high low icp_dn out_dn vdd 0 cp
vout_up out_up 0 {vmid}
vout_dn out_dn 0 {vmid}
"""

DIVIDER_DECK = """
.include {stdcells}
.options method=trap

* oscillator swing, each side through the source resistance of a tank output; the phase source
* holds the input's phase in cycles, so the frequency can step with the phase running on
vphase phase 0 pwl({phase})
bosc_p osc_p 0 v={{vdd/2}}+{amplitude:.5f}*sin(2*pi*v(phase))
bosc_n osc_n 0 v={{vdd/2}}-{amplitude:.5f}*sin(2*pi*v(phase))
xrsource_p osc_p inp 0 rppd w=2u l=0.5u b=0
xrsource_n osc_n inn 0 rppd w=2u l=0.5u b=0
cwire_inp inp 0 30f
cwire_inn inn 0 30f
{bias}
xpresc inp inn mc ipresc pclk vdd 0 presc
xcounters pclk high mc fb fb_cnt vdd 0 counters
cwire_pclk pclk 0 40f
cwire_mc mc 0 20f
cwire_fb fb 0 60f
cwire_fb_cnt fb_cnt 0 100f

* next stages: the PFD's fb input with the reference held low, two kit inverters for the
* frequency counter's clock pin, and a logic input on fb_cnt
xpfd low fb up dn vdd 0 pfd
xfcount_load1 fcount_in1 pclk vdd 0 sg13g2_inv_2
xfcount_load2 fcount_in2 pclk vdd 0 sg13g2_inv_2
xlogic_load logic_in fb_cnt vdd 0 sg13g2_inv_1

.ic {presc_ic}
.control
tran 1p {t_stop:.6e} 0 {t_max:.3e}
set wr_singlescale
wrdata {data} v(fb)
.endc
.end
"""


class BenchError(RuntimeError):
    """A fit that gives no figure."""


def code_pins():
    """icp_code pins from their own drivers, with sources that the control block sets."""
    return "\n".join(f"vcode{bit} code{bit}src 0 0\nxdcode{bit} code{bit}src icp_code{bit} vddb 0 bench_driver"
                     for bit in range(6))


def set_code(code, vdd):
    return "\n".join(f"alter vcode{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(6))


def table_grid(vdd):
    return np.linspace(TABLE_MARGIN_V, vdd - TABLE_MARGIN_V, TABLE_POINTS)


def echoed(log, name, count=None):
    """Numbers that the deck echoed after a name; a missing or short line fails."""
    match = re.search(rf'(?m)^"?{re.escape(name)} ([^"\n]*)"?\s*$', log)
    if not match:
        raise BenchError(f"the log has no line '{name}'")
    try:
        values = [float(word) for word in match[1].split()]
    except ValueError:
        raise BenchError(f"line '{name}' is not a row of numbers: {match[1][:80]}") from None
    if not values or not all(map(math.isfinite, values)):
        raise BenchError(f"line '{name}' holds no finite number")
    if count is not None and len(values) != count:
        raise BenchError(f"line '{name}' has {len(values)} numbers, not {count}")
    return values


def core_wires(nodes, root=ROOT):
    """The core's estimated wire loads on the given nets, as capacitor lines of the bench."""
    text = Path(root, "analog", "pll_core.spice").read_text()
    lines = []
    for node in nodes:
        match = re.search(rf"(?im)^(cwire_\w+)\s+{node}\s+vss\s+(\S+)\s*$", text)
        if not match:
            raise BenchError(f"analog/pll_core.spice has no wire load on {node}")
        lines.append(f"{match[1]} {node} 0 {match[2]}")
    return "\n".join(lines)


class Fitter:
    def __init__(self, env):
        self.env = env
        self.vdd = env.vdd
        self.work = env.workdir
        self.deck_cpu = {}

    def deck(self, name, title, body, may_fail=()):
        return calibration.deck(self.env, name, title, body, run=lambda path, log: self.run(path, log, may_fail))

    def run(self, path, log_path, may_fail=()):
        """One ngspice run, its CPU time kept under the deck's name."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = spice.run_ngspice(path, self.work, log_path, may_fail=may_fail)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.deck_cpu[path.stem] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        return log

    # oscillator: f(vtune) of one band from a falling tuning ramp, whole or short
    def oscillator(self, band, whole):
        if whole:
            low, high = calibration.RAMP_LOW_V, self.vdd - calibration.RAMP_TOP_MARGIN_V
        else:
            low, high = self.vdd / 2 - calibration.SHORT_RAMP_V, self.vdd / 2 + calibration.SHORT_RAMP_V
        cycles = calibration.ramp(self.env, band, high, low, FIT_CODE, f"osc_band{band}",
                                  f"hushspur model fit, oscillator band {band} on a tuning ramp", run=self.run)
        result = {"band": band, "swing": cycles["swing"], "swing_bottom": cycles["swing_bottom"]}
        if whole:
            result["table"], result["residual"] = fits.oscillator_table(
                cycles["effective"], cycles["frequency"], table_grid(self.vdd))
        else:
            point, result["residual"] = fits.oscillator_table(cycles["effective"], cycles["frequency"],
                                                              [self.vdd / 2], degree=1)
            result["point"] = float(point[0])
        return result

    # the controller's band, trim levels and code, and the lock voltage on that band
    def controller_trim(self):
        return calibration.controller_trim(self.env, MODULUS, trim.g0_reset(), clamp=True, run=self.run)

    # tuning-port capacitance at the 5.8 GHz lock point
    def port(self, band, vtune):
        cport = importlib.import_module("cport")
        result = cport.measure_cport(self.env, band, vtune, frequencies=PORT_FREQUENCIES, code=FIT_CODE,
                                     label="model", t_step=PORT_STEP_S)
        return {"vtune": vtune, "capacitance": result.capacitance, "conductance": result.conductance}

    # pump currents at every code, and over the tuning window at the trim code
    def pump_codes(self):
        vmid = self.vdd / 2
        window = (WINDOW_MARGIN_V, vmid, self.vdd - WINDOW_MARGIN_V)
        # Source stepping alone finds each operating point sooner than a first Newton try and gmin
        # stepping, and vectors made before the first analysis sit in the const plot, so they outlive each op.
        lines = ["option noopiter", "let iup = vector(64)", "let idn = vector(64)",
                 "let iup_window = vector(3)", "let idn_window = vector(3)"]
        for code in range(CODES):
            lines += [set_code(code, self.vdd),
                      f"alter vupsrc dc = {self.vdd}", "alter vdnsrc dc = 0", "op", f"let iup[{code}] = i(vout)",
                      "alter vupsrc dc = 0", f"alter vdnsrc dc = {self.vdd}", "op", f"let idn[{code}] = -i(vout)"]
        lines += ['echo "iup_code $&iup"', 'echo "idn_code $&idn"', set_code(FIT_CODE, self.vdd)]
        for index, volts in enumerate(window):
            lines += [f"alter vout dc = {volts}",
                      f"alter vupsrc dc = {self.vdd}", "alter vdnsrc dc = 0", "op", f"let iup_window[{index}] = i(vout)",
                      "alter vupsrc dc = 0", f"alter vdnsrc dc = {self.vdd}", "op", f"let idn_window[{index}] = -i(vout)"]
        lines += ['echo "iup_window $&iup_window"', 'echo "idn_window $&idn_window"']
        body = CODES_DECK.format(code_pins=code_pins(), bias=bias(code_nets_pins(), ["ivco", "ipresc", "ilobuf"]),
                                 vmid=vmid, sweep="\n".join(lines))
        log = self.deck("pump_codes", "hushspur model fit, pump currents at every code", body)
        iup, idn = echoed(log, "iup_code", CODES), echoed(log, "idn_code", CODES)
        iup_window, idn_window = echoed(log, "iup_window", 3), echoed(log, "idn_window", 3)
        if not all(i > 0 for i in iup[1:] + idn[1:] + iup_window + idn_window):
            raise BenchError("a pump current is not positive")
        return {"iup": iup, "idn": idn, "vout": list(window), "iup_window": iup_window, "idn_window": idn_window,
                "iup_shape": [i / iup_window[1] for i in iup_window],
                "idn_shape": [i / idn_window[1] for i in idn_window]}

    # filter elements as the loop sees them, from the pump node and the tuning node
    def filter_network(self):
        body = FILTER_DECK.format(bias=bias(code_nets(FIT_CODE), ["ivco", "ipresc", "ilobuf"]),
                                  wires=core_wires(("cpout", "vtune")), vmid=self.vdd / 2, ac=FILTER_AC)
        log = self.deck("filter", "hushspur model fit, filter two-port with the pump tristated", body)
        frequency = echoed(log, "frequency")
        count = len(frequency)
        y = {}
        for name in ("in", "through", "out", "back"):
            y[name] = np.array(echoed(log, f"{name}_re", count)) + 1j * np.array(echoed(log, f"{name}_im", count))
        result = fits.filter_network(frequency, y["in"], y["through"], y["out"], y["back"])
        if result["error"] > FILTER_FIT_ERROR:
            raise BenchError(f"the filter two-port departs from C1, R2-C2, R3-C3 by {result['error']:.1%}")
        result["leak"] = echoed(log, "leak", 1)[0]
        return result

    # preset levels, and the trim's test current at the voltage it drives
    def presets(self):
        lines = [set_code(FIT_CODE, self.vdd)]
        for name, (sel1, sel0) in (("mid", (0, 0)), ("low", (0, 1)), ("high", (1, 0))):
            lines += [f"alter vsel1src dc = {sel1 * self.vdd}", f"alter vsel0src dc = {sel0 * self.vdd}", "op",
                      f"let level = v(vtune)", f'echo "preset_{name} $&level"']
        lines += [f"alter vsel1src dc = {self.vdd}", f"alter vsel0src dc = {self.vdd}", "op",
                  "let level = v(vtune)", 'echo "trim_held $&level"',
                  set_code(TEST_CODE, self.vdd), f"alter vtestsrc dc = {self.vdd}", "op",
                  "let level = v(vtune)", "let current = i(vmeter)", 'echo "trim_driven $&level"',
                  'echo "itest $&current"']
        body = PRESET_DECK.format(code_pins=code_pins(), bias=bias(code_nets_pins(), ["ivco", "ipresc", "ilobuf"]),
                                  vdd=self.vdd, sweep="\n".join(lines))
        log = self.deck("presets", "hushspur model fit, filter presets and the trim's test current", body)
        levels = [echoed(log, f"preset_{name}", 1)[0] for name in ("mid", "low", "high")]
        return {"vpreset": levels, "trim_held": echoed(log, "trim_held", 1)[0],
                "trim_driven": echoed(log, "trim_driven", 1)[0], "itest": echoed(log, "itest", 1)[0]}

    def pulse_run(self, name, title, pumps, offsets, vectors, columns):
        """PFD, phase monitor and pumps with the feedback edge swept over offsets (first, step, count)."""
        first, step, count = offsets
        cycles = PULSE_WARMUP + count
        t_fb = PULSE_START_S + first - PULSE_WARMUP * step
        period_fb = T_REF + step
        feedback = (f"vfbsrc fbsrc 0 pulse(0 {{vdd}} {t_fb:.6e} 50p 50p {period_fb / 2 - 50e-12:.6e} "
                    f"{period_fb:.6e})")
        return self.feedback_run(name, title, pumps, feedback, cycles, vectors, columns)

    def schedule_run(self, name, title, pumps, delays, vectors, columns, warmup=PULSE_WARMUP, t_max=PULSE_STEP_S):
        """The same deck with the feedback source's delay behind the reference source given for every cycle."""
        points = [(0.0, 0.0)]
        for cycle, delay in enumerate(delays):
            rise = PULSE_START_S + cycle * T_REF + delay
            fall = rise + T_REF / 2 - 50e-12
            points += [(rise, 0.0), (rise + 50e-12, self.vdd), (fall, self.vdd), (fall + 50e-12, 0.0)]
        feedback = "vfbsrc fbsrc 0 pwl(" + " ".join(f"{when:.12e} {level:g}" for when, level in points) + ")"
        return self.feedback_run(name, title, pumps, feedback, len(delays), vectors, columns, t_max)

    def feedback_run(self, name, title, pumps, feedback, cycles, vectors, columns, t_max=PULSE_STEP_S):
        body = PULSE_DECK.format(
            t_ref=PULSE_START_S, half_ref=T_REF / 2 - 50e-12, period_ref=T_REF, feedback=feedback, pumps=pumps,
            t_stop=PULSE_START_S + (cycles + 0.6) * T_REF, t_max=t_max, data=f"{name}.txt",
            vectors=" ".join(vectors))
        self.deck(name, title, body)
        wave = measure.read_wrdata(self.work / f"{name}.txt", columns, single_scale=True)
        return wave, cycles

    def cycles(self, wave, count):
        """Edges of each reference cycle at the PFD: ref, fb, and the rise and fall of UP and DN."""
        t = wave["time"]
        half = self.vdd / 2
        ref = measure.crossings(t, wave["ref"], half, "rise")
        fb = measure.crossings(t, wave["fb"], half, "rise")
        edges = {key: measure.crossings(t, wave[signal], half, kind)
                 for key, signal, kind in (("up_rise", "up", "rise"), ("up_fall", "up", "fall"),
                                           ("dn_rise", "dn", "rise"), ("dn_fall", "dn", "fall"))}
        if ref.size < count:
            raise BenchError(f"{ref.size} reference edges where {count} were expected")
        rows = []
        for k in range(count):
            begin, end = ref[k] - 1e-9, ref[k] + T_REF - 1e-9
            row = {"ref": ref[k], "begin": begin, "end": end}
            for key, times in list(edges.items()) + [("fb", fb)]:
                inside = times[(times > begin) & (times < end)]
                if inside.size != 1:
                    raise BenchError(f"cycle {k}: {inside.size} {key} edges")
                row[key] = inside[0]
            rows.append(row)
        return rows

    # pulses of each source alone around zero offset: delays, time constants, charges, t_PFD, t_inv
    def pump_pulses(self, levels):
        vmid = self.vdd / 2
        pumps = PUMP_SPLIT.format(bias_up=bias(code_nets(FIT_CODE), ["ivco", "ipresc", "ilobuf"], "_up"),
                                  bias_dn=bias(code_nets(FIT_CODE), ["ivco", "ipresc", "ilobuf"], "_dn"), vmid=vmid)
        columns = ["ref_in", "ref", "fb", "up", "dn", "iup", "idn", "inv_in", "inv_out"]
        vectors = ["v(ref_in)", "v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vout_up)", "i(vout_dn)",
                   "v(xcp_up.up_on)", "v(xcp_up.sw_p)"]
        wave, count = self.pulse_run("pump_pulses", "hushspur model fit, PFD pulses of each source alone",
                                     pumps, PULSE_OFFSETS_S, vectors, columns)
        t = wave["time"]
        wave["idn"] = -wave["idn"]
        rows = self.cycles(wave, count)[PULSE_WARMUP:]
        half = vmid
        pad = measure.crossings(t, wave["ref_in"], half, "rise")
        inv_in_rise = measure.crossings(t, wave["inv_in"], half, "rise")
        inv_out_fall = measure.crossings(t, wave["inv_out"], half, "fall")
        inv_in_fall = measure.crossings(t, wave["inv_in"], half, "fall")
        inv_out_rise = measure.crossings(t, wave["inv_out"], half, "rise")

        offsets, q_up, q_dn, t_pfd, t_inv, ref_delay = [], [], [], [], [], []
        for row in rows:
            window = (t >= row["begin"]) & (t <= row["end"])
            offsets.append(row["fb"] - row["ref"])
            q_up.append(np.trapezoid(wave["iup"][window], t[window]))
            q_dn.append(np.trapezoid(wave["idn"][window], t[window]))
            t_pfd.append(min(row["up_fall"], row["dn_fall"]) - max(row["up_rise"], row["dn_rise"]))
            ref_delay.append(row["ref"] - pad[pad < row["ref"]][-1])
            pick = lambda times: times[(times > row["begin"]) & (times < row["end"])][0]  # noqa: E731
            t_inv.append(0.5 * ((pick(inv_out_fall) - pick(inv_in_rise)) + (pick(inv_out_rise) - pick(inv_in_fall))))
        offsets = np.array(offsets)
        order = np.argsort(offsets)

        # source delays and time constants from the cycle nearest zero offset
        row = rows[int(np.argmin(np.abs(offsets)))]
        window = (t >= row["begin"]) & (t <= row["end"])
        shapes, from_peak = {}, {}
        for side, edge in (("up", row["ref"]), ("dn", row["fb"])):
            current = wave[f"i{side}"][window]
            start, tau_on = fits.first_order_rise(t[window], current, levels[side])
            try:
                tau_off = fits.first_order_fall(t[window], current, level=levels[side])
                from_peak[side] = 0
            except fits.FitError:
                # The slow hot pump's reset-width pulse ends before it reaches 90 % of its DC
                # level, so its fall is fitted from the pulse's own peak instead.
                tau_off = fits.first_order_fall(t[window], current)
                from_peak[side] = 1
            shapes[side] = (start - edge, tau_on, tau_off)
        return {
            "tau_up_off_from_peak": from_peak["up"], "tau_dn_off_from_peak": from_peak["dn"],
            "q_up": float(np.interp(0.0, offsets[order], np.array(q_up)[order])),
            "q_dn": float(np.interp(0.0, offsets[order], np.array(q_dn)[order])),
            "t_pfd": float(np.mean(t_pfd)), "t_inv": float(np.mean(t_inv)), "ref_delay": float(np.mean(ref_delay)),
            "up_delay": shapes["up"][0], "tau_up_on": shapes["up"][1], "tau_up_off": shapes["up"][2],
            "dn_delay": shapes["dn"][0], "tau_dn_on": shapes["dn"][1], "tau_dn_off": shapes["dn"][2],
        }

    # whole pump at the controller's code into the filter around its lock point: net charge
    # against offset, and the phase monitor's flags
    def pump_gain(self, t_inv, code, vlock, refined=REFINED_FLAGS):
        pumps = PUMP_FILTER.format(bias=bias(code_nets(code), ["ivco", "ipresc", "ilobuf"]),
                                   wires=core_wires(("cpout", "vtune")), vlock=vlock)
        low, high = (2 * t_inv + edge for edge in GAIN_OFFSETS_S)
        low = min(low, GAIN_LOWEST_S)
        count = int(round((high - low) / GAIN_STEP_S)) + 1
        wave, cycles = self.pulse_run("pump_gain", "hushspur model fit, pump charge and phase monitor around lock",
                                      pumps, (low, GAIN_STEP_S, count), GAIN_VECTORS, GAIN_COLUMNS)
        coarse = self.sweep_cycles(wave, cycles)
        offsets, differences, rises = coarse["offset"], coarse["width"], coarse["rise"]
        zero, slope = fits.charge_balance(offsets, coarse["charge"], GAIN_HALF_WIDTH_S)
        lock = int(np.argmin(np.abs(offsets - zero)))

        # Each flag edge is known only to the sweep's step there, and the gain deck's 20 ps time
        # step moves the detector's decisions by up to 1.6 ps, so the edges that are refined are
        # found again on short runs at a 5 ps step.
        brackets = {}
        for name, rising in FLAGS:
            try:
                brackets[name] = fits.flag_bracket(offsets, coarse[name], rising)
            except fits.FitError as error:
                raise BenchError(f"phase monitor, {name}: {error}") from None
        programmed = low + GAIN_STEP_S * np.arange(count)
        if refined:
            fine, passes, cpu = self.fine_edges(pumps, {name: brackets[name] for name in refined},
                                                float(np.median(offsets - programmed)))
        else:
            fine, passes, cpu = {}, 0, 0.0
        fine_cycles = sum(fine[name]["offset"].size for name in fine)
        # a flag left unrefined keeps the gain deck's own cycles, its edge half-way across one step
        for name, _ in FLAGS:
            if name not in fine:
                fine[name] = {"offset": offsets, "width": differences, "rise": rises, "flag": coarse[name]}

        # The model's PFD gives a width difference equal to the input offset, so the model takes
        # the offsets at which the flags change; the transistor widths are kept as figures.
        # phmon times the rising edges of UP and DN, so the rise basis is what it sees; the two
        # differ by the skew between UP's and DN's falls at the reset.
        edges, gaps = {}, {"offset": [], "width": []}
        for name, rising in FLAGS:
            cycles_of = fine[name]
            for basis in ("offset", "width", "rise"):
                try:
                    edges[basis, name] = fits.flag_edge(cycles_of[basis], cycles_of["flag"], rising)
                    low_side, high_side = fits.flag_bracket(cycles_of[basis], cycles_of["flag"], rising)
                except fits.FitError as error:
                    raise BenchError(f"phase monitor, {name} on the fine passes ({basis}): {error}") from None
                if basis in gaps and name in refined:
                    gaps[basis].append(high_side - low_side)
        spans = [(fine[name]["offset"].min(), fine[name]["offset"].max()) for name in refined]
        map_offsets, map_differences = width_map(
            offsets, differences, np.concatenate([fine[name]["offset"] for name in refined] + [[]]),
            np.concatenate([fine[name]["width"] for name in refined] + [[]]), spans)
        return {
            "code": code, "vlock": vlock, "charges": list(coarse["charge"]),
            "balance_offset": zero, "charge_slope": slope, "lock_difference": differences[lock],
            "offsets": list(map_offsets), "differences": list(map_differences),
            "phmon_lock": (edges["offset", "lock_early"], edges["offset", "lock_late"]),
            "phmon_mon": (edges["offset", "mon_early"], edges["offset", "mon_late"]),
            "phmon_lock_width": (edges["width", "lock_early"], edges["width", "lock_late"]),
            "phmon_mon_width": (edges["width", "mon_early"], edges["width", "mon_late"]),
            "phmon_mon_rise": (edges["rise", "mon_early"], edges["rise", "mon_late"]),
            "phmon_coarse_mon": tuple(0.5 * sum(brackets[name]) for name in ("mon_early", "mon_late")),
            "lock_fall_skew": differences[lock] - rises[lock],
            "fine_passes": passes, "fine_cycles": fine_cycles,
            "fine_offset_gap_max": max(gaps["offset"], default=math.nan),
            "fine_width_gap_max": max(gaps["width"], default=math.nan),
            "fine_cpu_s": cpu,
        }

    # the same pump, code and filter preset at another tuning voltage: the offset of zero net charge
    # and the UP - DN width difference there
    def pump_balance(self, label, code, vtune, guess):
        pumps = PUMP_FILTER.format(bias=bias(code_nets(code), ["ivco", "ipresc", "ilobuf"]),
                                   wires=core_wires(("cpout", "vtune")), vlock=vtune)
        centre = guess
        swept = {"offset": [], "charge": []}
        for attempt in range(1, BALANCE_TRIES + 1):
            first = centre - 0.5 * (BALANCE_CYCLES - 1) * GAIN_STEP_S
            name = f"pump_balance_{label}{attempt}"
            wave, cycles = self.pulse_run(name, f"hushspur model fit, pump balance at {vtune:.3f} V",
                                          pumps, (first, GAIN_STEP_S, BALANCE_CYCLES), GAIN_VECTORS, GAIN_COLUMNS)
            sweep = self.sweep_cycles(wave, cycles)
            try:
                zero, width = balance_point(sweep["offset"], sweep["charge"], sweep["width"])
                return {"label": label, "vtune": vtune, "offset": zero, "width": width, "tries": attempt}
            except fits.FitError as error:
                if attempt == BALANCE_TRIES:
                    raise BenchError(f"pump balance at {vtune:.3f} V: {error}") from None
                swept["offset"] += list(sweep["offset"])
                swept["charge"] += list(sweep["charge"])
                centre = balance_centre(swept["offset"], swept["charge"])

    def fine_edges(self, pumps, brackets, skew):
        """Each flag's cycles around its edge, from short runs that close in on it pass by pass.

        A pass spreads cycles over each flag's search span, or inside the two cycles that bracket
        its change, and a flag is done once those two lie within FINE_RESOLUTION_S of each other as
        offsets and as width differences. Every pass starts with a short warm-up of its own.
        Returns each flag's cycles, the passes run and their CPU time.
        """
        spans = {name: (low - FINE_MARGIN_S, high + FINE_MARGIN_S) for name, (low, high) in brackets.items()}
        found = {name: None for name in brackets}
        pending = {name: rising for name, rising in FLAGS if name in brackets}
        cpu = 0.0
        for number in range(1, FINE_PASSES + 1):
            targets = {}
            for name, rising in pending.items():
                if found[name] is None:
                    targets[name] = fine_offsets([spans[name]], FINE_SEARCH_STEP_S, 0.0)[0]
                else:
                    targets[name] = refined_offsets(found[name], rising)
            delays = [target - skew for name in pending for target in targets[name]]
            run = f"phmon_fine{number}"
            wave, cycles = self.schedule_run(run, f"hushspur model fit, phase monitor flags, fine pass {number}",
                                             pumps, [delays[0]] * FINE_WARMUP + delays, GAIN_VECTORS, GAIN_COLUMNS,
                                             warmup=FINE_WARMUP, t_max=FINE_MAX_STEP_S)
            cpu += self.deck_cpu[run]
            result = self.sweep_cycles(wave, cycles, FINE_WARMUP)
            start = 0
            for name in list(pending):
                chosen = slice(start, start + len(targets[name]))
                start += len(targets[name])
                found[name] = merge_cycles(found[name], {key: result[key][chosen] for key in FINE_KEYS},
                                           result[name][chosen])
                state = fine_state(found[name], pending[name])
                if state == "done":
                    del pending[name]
                elif state in ("above", "below"):
                    # the edge lies past the span searched: the next span joins on at that side
                    width = spans[name][1] - spans[name][0]
                    shift = width if state == "above" else -width
                    spans[name] = (spans[name][0] + shift, spans[name][1] + shift)
                    found[name] = None
            if not pending:
                return found, number, cpu
        raise BenchError(f"phase monitor: {', '.join(pending)} not resolved to {FINE_RESOLUTION_S * 1e12:.1f} ps "
                         f"in {FINE_PASSES} fine passes")

    def sweep_cycles(self, wave, count, warmup=PULSE_WARMUP):
        """Every cycle after the warm-up: input offset, net charge, UP - DN width and rise differences,
        and each flag's decision."""
        t = wave["time"]
        rows = self.cycles(wave, count)[warmup:]
        result = {key: [] for key in ("offset", "charge", "width", "rise") + tuple(name for name, _ in FLAGS)}
        for row in rows:
            window = (t >= row["begin"]) & (t <= row["end"])
            result["offset"].append(row["fb"] - row["ref"])
            result["charge"].append(np.trapezoid(wave["iout"][window], t[window]))
            result["width"].append((row["up_fall"] - row["up_rise"]) - (row["dn_fall"] - row["dn_rise"]))
            result["rise"].append(row["dn_rise"] - row["up_rise"])
            # each flag holds the decision of this cycle from DN's rise until the next reference edge
            for name, _ in FLAGS:
                result[name].append(np.interp(row["end"] + 0.5e-9, t, wave[name]) > self.vdd / 2)
        return {key: np.array(values) for key, values in result.items()}

    # divider: latency, and the highest frequency of a ladder that it still counts
    def divider(self, f_highest, swing):
        pieces = list(DIVIDER_PIECES) + [(ratio * f_highest, cycles) for ratio, cycles in DIVIDER_LADDER]
        knots_t, knots_phase = [0.0], [0.0]
        for frequency, cycles in pieces:
            knots_t.append(knots_t[-1] + cycles / frequency)
            knots_phase.append(knots_phase[-1] + cycles)
        body = DIVIDER_DECK.format(
            stdcells=spice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice",
            phase=" ".join(f"{t:.6e} {cycles:g}" for t, cycles in zip(knots_t, knots_phase)),
            amplitude=swing / 2, bias=bias(code_nets(FIT_CODE), ["icp", "ivco", "ilobuf"]), presc_ic=presc_ic(),
            t_stop=knots_t[-1], t_max=1 / (DIVIDER_STEPS_PER_CYCLE * pieces[-1][0]), data="divider.txt")
        self.deck("divider", f"hushspur model fit, divider at N = {MODULUS} over a frequency ladder", body)
        wave = measure.read_wrdata(self.work / "divider.txt", ["fb"], single_scale=True)
        edges = measure.crossings(wave["time"], wave["fb"], self.vdd / 2, "rise")
        latency, first, cycles, right = fits.divider_timing(edges, knots_t, knots_phase, MODULUS,
                                                            DIVIDER_LATENCY_EDGES)
        # the model's oscillator edge is a rising one, so a falling input edge adds half a cycle
        delay = latency + (first % 1) / F_5G8

        # a period belongs to the fastest piece that it overlaps
        ends = np.array(knots_t[1:])
        fastest = []
        for begin, end in zip(edges[:-1] - latency, edges[1:] - latency):
            overlap = [frequency for (frequency, _), stop, start in zip(pieces, ends, [0.0] + knots_t[1:-1])
                       if start < end and stop > begin]
            fastest.append(max(overlap))
        fastest = np.array(fastest)
        if not np.all(right[fastest <= pieces[1][0]]):
            raise BenchError(f"the divider miscounts below {pieces[1][0] / 1e9:.2f} GHz: {cycles.round(2).tolist()}")
        fmax, bracketed = None, False
        for frequency, _ in pieces[len(DIVIDER_PIECES):]:
            counted = right[fastest == frequency]
            if counted.size == 0:
                raise BenchError(f"no whole output period at {frequency / 1e9:.2f} GHz")
            if not np.all(counted):
                bracketed = True
                break
            fmax = frequency
        if fmax is None:
            raise BenchError(f"the divider miscounts at {pieces[len(DIVIDER_PIECES)][0] / 1e9:.2f} GHz, "
                             f"the first rung above the oscillator's highest frequency")
        return {"delay": float(delay), "latency": latency, "fmax": fmax, "fmax_bracketed": bracketed}

    # noise keys, from the noise bench's own functions: the oscillator and pump at the controller's
    # point, and the edges at the PFD, which need no other fit
    def noise(self, t_pfd, t_inv, band, vtune, code):
        module = importlib.import_module("noise")
        lines = []
        keys = module.loop_keys(self.env, t_pfd, t_inv, band, vtune, code, report=lines.append)
        return {"keys": keys, "figures": spice.parse_figures("\n".join(lines))}

    def noise_edges(self):
        module = importlib.import_module("noise")
        lines = []
        keys = module.edge_keys(self.env, report=lines.append)
        return {"keys": keys, "figures": spice.parse_figures("\n".join(lines))}

    # calibration counter: a short gate at the prescaler's highest output frequency, counted exactly
    def fcount(self, f_clock):
        counter = importlib.import_module("fcount_short")
        return counter.short_count(self.env, FCOUNT_CYCLES, f_clock, name="fcount_model")


def code_nets_pins():
    return " ".join(f"icp_code{bit}" for bit in range(5, -1, -1))


def worker(method, env, *args):
    """One fit in a pool process, with the CPU time of that process and its ngspice runs."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    result = getattr(Fitter(env), method)(*args)
    after = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    cpu = sum(a.ru_utime + a.ru_stime - b.ru_utime - b.ru_stime for a, b in zip(after, before))
    return result, cpu


def oscillator_tables(results, grid, vdd):
    """Every band's table: measured on the ramped bands, moved from the ramped neighbours elsewhere."""
    tables = {band: results[f"osc_band{band}"]["table"] for band in RAMPED_BANDS}
    for band in range(BANDS):
        if band in tables:
            continue
        lower = max(b for b in RAMPED_BANDS if b < band)
        upper = min(b for b in RAMPED_BANDS if b > band)
        point = results[f"osc_band{band}"]["point"]
        moved = [fits.translated_table(tables[b], float(np.interp(vdd / 2, grid, tables[b])), point)
                 for b in (lower, upper)]
        tables[band] = fits.between_bands(band, lower, upper, *moved)
    return tables


def lock_point(tables, grid, target=F_5G8):
    """Band whose table holds the target nearest the middle of the window, and the voltage there."""
    best = None
    for band, table in tables.items():
        if not (table.min() <= target <= table.max()) or np.any(np.diff(table) <= 0):
            continue
        vtune = float(np.interp(target, table, grid))
        if best is None or abs(vtune - grid.mean()) < abs(best[1] - grid.mean()):
            best = (band, vtune)
    if best is None:
        raise BenchError(f"no band holds {target / 1e9:.2f} GHz on a rising curve")
    return best


def pulse_charge(current, width, tau_on, tau_off):
    """Charge of the model's first-order pulse over a window of the given width."""
    return current * (width - (tau_on - tau_off) * (1 - math.exp(-width / tau_on)))


def window_for_charge(charge, current, tau_on, tau_off):
    """Window width whose first-order pulse carries the charge."""
    if not (charge > 0 and current > 0):
        raise BenchError(f"no window carries {charge!r} C at {current!r} A")
    width = charge / current
    for _ in range(200):
        slope = 1 - (1 - tau_off / tau_on) * math.exp(-width / tau_on)
        following = max(width - (pulse_charge(current, width, tau_on, tau_off) - charge) / (current * slope),
                        0.5 * width)
        if abs(following - width) < 1e-19:
            return following
        width = following
    return width


def pump_levels(codes, code, vtune):
    """UP and DN currents at a code with the pump output at vtune, as the model scales them."""
    if not 0 <= code < CODES:
        raise BenchError(f"code {code} lies outside 0 to {CODES - 1}")
    return (codes["iup"][code] * float(np.interp(vtune, codes["vout"], codes["iup_shape"])),
            codes["idn"][code] * float(np.interp(vtune, codes["vout"], codes["idn_shape"])))


def gain_share(gain, codes):
    """The gain deck's slope as a share of the UP current at its code and lock voltage."""
    return gain["charge_slope"] / pump_levels(codes, gain["code"], gain["vlock"])[0]


def balanced_dn_charge(pulses, gain, codes, leak):
    """In-phase DN pulse charge at the fit code that puts the model's own lock, at the gain deck's
    code and lock voltage, on the offset where the joint pump's net charge crosses zero.

    The model stretches each window so that an in-phase pulse at the fit code carries its pulse
    charge, and scales the current with the code and the output voltage; each source alone in
    phase gives a DN charge that puts the model's lock 12 to 32 ps late.
    """
    up_fit, dn_fit = codes["iup"][FIT_CODE], codes["idn"][FIT_CODE]
    t_pfd, balance = pulses["t_pfd"], gain["balance_offset"]
    up_taus = (pulses["tau_up_on"], pulses["tau_up_off"])
    dn_taus = (pulses["tau_dn_on"], pulses["tau_dn_off"])
    up_stretch = window_for_charge(pulses["q_up"], up_fit, *up_taus) - t_pfd
    iup, idn = pump_levels(codes, gain["code"], gain["vlock"])
    reset = max(0.0, balance) + t_pfd
    up_charge = pulse_charge(iup, reset + up_stretch, *up_taus)
    dn_width = window_for_charge(up_charge + leak / F_REF, idn, *dn_taus)
    dn_stretch = dn_width - (reset - balance)
    return pulse_charge(dn_fit, t_pfd + dn_stretch, *dn_taus)


def balance_point(offsets, charges, widths):
    """Offset of zero net charge on a short sweep, and the UP - DN width difference there."""
    offsets, charges, widths = (np.asarray(values, dtype=float) for values in (offsets, charges, widths))
    if not (offsets.ndim == 1 and offsets.size == charges.size == widths.size):
        raise fits.FitError("the sweep needs an offset, a charge and a width difference for every cycle")
    if not np.all(np.isfinite(widths)):
        raise fits.FitError("a width difference is not finite")
    zero, slope = fits.charge_balance(offsets, charges, GAIN_HALF_WIDTH_S)
    if not slope > 0:
        raise fits.FitError(f"the net charge falls with the offset ({slope:.3g} C/s)")
    order = np.argsort(offsets)
    return zero, float(np.interp(zero, offsets[order], widths[order]))


def balance_centre(offsets, charges):
    """Where the next balance sweep is centred: between the two nearest cycles of opposite charge
    when the sweeps so far hold both signs, else where a straight line through the charges crosses
    zero."""
    offsets, charges = np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float)
    order = np.argsort(offsets, kind="stable")
    offsets, charges = offsets[order], charges[order]
    if offsets.size >= 2 and np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges)):
        change = np.nonzero((charges[:-1] < 0) & (charges[1:] > 0))[0]
        if change.size:
            k = change[-1]
            return float(offsets[k] - charges[k] * (offsets[k + 1] - offsets[k]) / (charges[k + 1] - charges[k]))
    try:
        return fits.charge_line(offsets, charges)[0]
    except fits.FitError as error:
        raise BenchError(str(error)) from None


def balance_voltages(vlock, vdd):
    """Labels and tuning voltages of the balance sweeps: the window's edges, less any too near the lock
    voltage."""
    if not (np.isfinite(vlock) and np.isfinite(vdd) and 2 * WINDOW_MARGIN_V < vdd):
        raise BenchError(f"no balance window for a lock voltage of {vlock!r} V at vdd {vdd!r} V")
    edges = (("bottom", WINDOW_MARGIN_V), ("top", vdd - WINDOW_MARGIN_V))
    return [(label, volts) for label, volts in edges if abs(volts - vlock) >= BALANCE_GAP_V]


def balance_table(gain, points):
    """The balance at each tuning voltage, ascending, with the gain deck's at the lock voltage and each
    offset's shift from that one."""
    lock = {"label": "lock", "vtune": gain["vlock"], "offset": gain["balance_offset"],
            "width": width_difference(gain["offsets"], gain["differences"], gain["balance_offset"])}
    rows = sorted([lock] + [dict(point) for point in points], key=lambda row: row["vtune"])
    voltages = [row["vtune"] for row in rows]
    if np.any(np.diff(voltages) <= 0):
        raise BenchError(f"the balance voltages {voltages} repeat")
    for row in rows:
        if not all(np.isfinite(row[key]) for key in ("vtune", "offset", "width")):
            raise BenchError(f"the balance at {row['vtune']!r} V is not finite")
        row["shift"] = row["offset"] - lock["offset"]
    return {"points": rows, "vtune": voltages, "shift": [row["shift"] for row in rows]}


def parameter_file(corner, vdd, temp, header, parts):
    """The model's parameter file, one quantity a line."""
    osc, port, codes, network, preset, pulses, gain, divider = (
        parts[key] for key in ("osc", "port", "codes", "filter", "presets", "pulses", "gain", "divider"))

    def row(name, *values):
        return f"{name} " + " ".join(f"{value:.6g}" for value in values)

    lines = [header.rstrip("\n"), f"corner {corner}", row("vdd", vdd), row("temp", temp), row("f_ref", F_REF), "",
             "# oscillator", row("vco_vtune", *osc["grid"])]
    lines += [row(f"vco_band{band}", *osc["tables"][band]) for band in range(BANDS)]
    lines += [row("cport_vtune", port["vtune"]), row("cport", port["capacitance"][0]), "",
              "# pump", row("iup_code", *codes["iup"]), row("idn_code", *codes["idn"]),
              row("pump_vout", *codes["vout"]), row("iup_shape", *codes["iup_shape"]),
              row("idn_shape", *codes["idn_shape"]), row("t_pfd", pulses["t_pfd"]), row("t_inv", pulses["t_inv"]),
              row("pump_gain", gain_share(gain, codes))]
    # The loop bench's step set is fitted at its own lock point alone, where the shift is zero, and
    # its settling run stays within a few mV of it, so that set carries no balance table.
    if "balance" in parts:
        lines += [row("balance_vtune", *parts["balance"]["vtune"]), row("balance_shift", *parts["balance"]["shift"])]
    lines += [row("up_delay", pulses["up_delay"]), row("dn_delay", pulses["dn_delay"])]
    lines += [row(name, pulses[name]) for name in ("tau_up_on", "tau_up_off", "tau_dn_on", "tau_dn_off")]
    lines += [row("q_up_pulse", pulses["q_up"]),
              row("q_dn_pulse", balanced_dn_charge(pulses, gain, codes, network["leak"])),
              row("leak", network["leak"]),
              row("itest", preset["itest"]), "", "# filter"]
    lines += [row(name, network[name]) for name in ("c1", "r2", "c2", "r3", "c3")]
    lines += [row("vpreset", *preset["vpreset"]), "", "# divider, reference, phase monitor",
              row("div_delay", divider["delay"]), row("div_fmax", divider["fmax"]), row("ref_delay", pulses["ref_delay"]),
              row("phmon_mon", *gain["phmon_mon"]), row("phmon_lock", *gain["phmon_lock"])]
    if parts.get("noise"):
        lines += ["", "# noise"] + [row(name, *values) for name, values in parts["noise"].items()]
    return "\n".join(lines) + "\n"


def fine_offsets(brackets, step, margin):
    """Offsets of the fine sweep: for each (low, high) bracket, evenly spaced from margin below low to
    margin above high, no further apart than step."""
    if not (step > 0 and margin >= 0):
        raise BenchError(f"a fine step of {step!r} s with a margin of {margin!r} s")
    groups = []
    for low, high in brackets:
        if not (np.isfinite(low) and np.isfinite(high) and high > low):
            raise BenchError(f"bracket {low!r} to {high!r} s does not rise")
        intervals = int(math.ceil((high - low + 2 * margin) / step - 1e-9))
        groups.append(list(np.linspace(low - margin, high + margin, intervals + 1)))
    return groups


def merge_cycles(found, cycles, flags):
    """A flag's fine cycles so far with a pass's new ones, in rising offset."""
    new = {key: np.asarray(cycles[key], dtype=float) for key in FINE_KEYS}
    new["flag"] = np.asarray(flags, dtype=bool)
    if found is not None:
        new = {key: np.concatenate([found[key], new[key]]) for key in new}
    order = np.argsort(new["offset"], kind="stable")
    return {key: values[order] for key, values in new.items()}


def refined_offsets(found, rising, step=FINE_STEP_S):
    """Offsets inside the two cycles that bracket a flag's change, no further apart than step as offsets
    or, at the slope between those two, as width differences."""
    try:
        low, high = fits.flag_bracket(found["offset"], found["flag"], rising)
        width_low, width_high = fits.flag_bracket(found["width"], found["flag"], rising)
    except fits.FitError as error:
        raise BenchError(f"phase monitor on the fine passes: {error}") from None
    intervals = max(2, math.ceil((high - low) / step - 1e-9), math.ceil((width_high - width_low) / step - 1e-9))
    return list(np.linspace(low, high, intervals + 1)[1:-1])


def fine_state(found, rising, resolution=FINE_RESOLUTION_S):
    """'done' when a flag's change is bracketed to the resolution as offsets and as width differences,
    'refine' when it is bracketed more widely, and 'above' or 'below' when the cycles show no change
    and the edge lies past them at that side."""
    flags = found["flag"]
    if np.all(flags == flags[0]):
        # before the edge a rising flag reads false and a falling one true
        return "above" if flags[0] != rising else "below"
    try:
        gaps = [np.subtract(*fits.flag_bracket(found[basis], flags, rising)[::-1]) for basis in ("offset", "width")]
    except fits.FitError as error:
        raise BenchError(f"phase monitor on the fine passes: {error}") from None
    return "done" if max(gaps) <= resolution * (1 + 1e-9) else "refine"


def width_map(offsets, differences, fine_offsets, fine_differences, spans):
    """The width differences against offset of both sweeps, the fine cycles standing in for the coarse
    ones inside each fine span."""
    offsets, differences = np.asarray(offsets, dtype=float), np.asarray(differences, dtype=float)
    outside = np.ones(offsets.size, dtype=bool)
    for low, high in spans:
        outside &= ~((offsets >= low) & (offsets <= high))
    merged_offsets = np.concatenate([offsets[outside], np.asarray(fine_offsets, dtype=float)])
    merged_differences = np.concatenate([differences[outside], np.asarray(fine_differences, dtype=float)])
    order = np.argsort(merged_offsets, kind="stable")
    merged_offsets, merged_differences = merged_offsets[order], merged_differences[order]
    # overlapping fine spans may repeat an offset to within rounding; the first is kept
    keep = np.concatenate([[True], np.diff(merged_offsets) > 1e-15])
    return merged_offsets[keep], merged_differences[keep]


def width_difference(offsets, differences, offset):
    """Transistor UP minus DN width difference at an input offset, between the gain deck's cycles."""
    offsets = np.asarray(offsets, dtype=float)
    differences = np.asarray(differences, dtype=float)
    if offsets.ndim != 1 or offsets.size != differences.size or offsets.size < 2:
        raise BenchError("the width map needs an offset and a width difference for every cycle")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(differences))) or np.any(np.diff(offsets) <= 0):
        raise BenchError("the width map's offsets must be finite and grow from cycle to cycle")
    if not (np.isfinite(offset) and offsets[0] <= offset <= offsets[-1]):
        raise BenchError(f"offset {offset * 1e12:.1f} ps lies outside the gain deck's sweep")
    return float(np.interp(offset, offsets, differences))


def phase_monitor_figures(model, gain, t_inv):
    """The phase monitor's flag changes as transistor width differences, against 2 t_inv +- 20 ps."""
    for name in ("phasemon_early_edge_offset_ps", "phasemon_late_edge_offset_ps"):
        if name not in model:
            raise BenchError(f"the model program printed no {name}")
    figures = {}
    for side in ("early", "late"):
        offset = model[f"phasemon_{side}_edge_offset_ps"] * 1e-12
        figures[f"phasemon_{side}_edge_ps"] = width_difference(gain["offsets"], gain["differences"], offset) * 1e12
    figures["phasemon_design_early_ps"] = (2 * t_inv - PHASEMON_HALF_WIDTH_S) * 1e12
    figures["phasemon_design_late_ps"] = (2 * t_inv + PHASEMON_HALF_WIDTH_S) * 1e12
    figures["phasemon_edge_error_ps"] = max(
        abs(figures["phasemon_early_edge_ps"] - figures["phasemon_design_early_ps"]),
        abs(figures["phasemon_late_edge_ps"] - figures["phasemon_design_late_ps"]))
    for channel in ("5g6", "5g8"):
        name = f"phasemon_lock_{channel}_difference_ps"
        if name not in model:
            raise BenchError(f"the model program printed no {name}")
        offset = model[name] * 1e-12
        if gain["offsets"][0] <= offset <= gain["offsets"][-1]:
            figures[f"phasemon_lock_{channel}_width_difference_ps"] = width_difference(
                gain["offsets"], gain["differences"], offset) * 1e12
    return figures


def fit_figures(parts):
    """The fits as figures, in the units that a reader checks them in."""
    osc, port, codes, network, preset, pulses, gain, divider, count = (
        parts[key] for key in ("osc", "port", "codes", "filter", "presets", "pulses", "gain", "divider", "fcount"))
    grid = osc["grid"]
    figures = {}
    for band in range(BANDS):
        figures[f"vco_band{band}_low_ghz"] = np.interp(WINDOW_MARGIN_V, grid, osc["tables"][band]) / 1e9
        figures[f"vco_band{band}_high_ghz"] = np.interp(grid[-1] + TABLE_MARGIN_V - WINDOW_MARGIN_V, grid,
                                                        osc["tables"][band]) / 1e9
    figures["vco_fit_residual_max_mhz"] = max(osc["residual"].values()) / 1e6
    figures["vco_swing_top_min_v"] = min(osc["swing"].values())
    figures["vco_swing_bottom_min_v"] = min(osc["swing_bottom"].values())
    figures["band_5g8"] = osc["band"]
    figures["vtune_5g8_v"] = osc["vlock"]
    figures["kv_5g8_mhz_v"] = osc["kv"] / 1e6
    for frequency, capacitance, conductance in zip(PORT_FREQUENCIES, port["capacitance"], port["conductance"]):
        figures[f"cport_{frequency / 1e6:.0f}mhz_pf"] = capacitance * 1e12
        figures[f"gport_{frequency / 1e6:.0f}mhz_us"] = conductance * 1e6
    for code in (8, FIT_CODE, 63):
        figures[f"iup_c{code}_ua"] = codes["iup"][code] * 1e6
        figures[f"idn_c{code}_ua"] = codes["idn"][code] * 1e6
    figures["ratio_c24"] = codes["idn"][FIT_CODE] / codes["iup"][FIT_CODE]
    for label, up, dn in zip(("lo", "mid", "hi"), codes["iup_shape"], codes["idn_shape"]):
        figures[f"iup_shape_{label}"] = up
        figures[f"idn_shape_{label}"] = dn
    figures["t_pfd_ps"] = pulses["t_pfd"] * 1e12
    figures["t_inv_ps"] = pulses["t_inv"] * 1e12
    figures["up_delay_ps"] = pulses["up_delay"] * 1e12
    figures["dn_delay_ps"] = pulses["dn_delay"] * 1e12
    for name in ("tau_up_on", "tau_up_off", "tau_dn_on", "tau_dn_off"):
        figures[f"{name}_ps"] = pulses[name] * 1e12
    figures["tau_up_off_from_peak"] = pulses["tau_up_off_from_peak"]
    figures["tau_dn_off_from_peak"] = pulses["tau_dn_off_from_peak"]
    figures["q_up_pulse_fc"] = pulses["q_up"] * 1e15
    figures["q_dn_pulse_fc"] = pulses["q_dn"] * 1e15
    figures["q_dn_pulse_balanced_fc"] = balanced_dn_charge(pulses, gain, codes, network["leak"]) * 1e15
    trimmed = parts["trim"]
    figures["trim_band_fit"] = trimmed["band"]
    figures["trim_code_fit"] = trimmed["code"]
    figures["trim_count_delta_fit"] = trimmed["delta"]
    figures["trim_held_ghz"] = trimmed["f_held"] / 1e9
    figures["trim_driven_ghz"] = trimmed["f_driven"] / 1e9
    figures["trim_held_v"] = trimmed["held_v"]
    figures["trim_driven_v"] = trimmed["driven_v"]
    figures["trim_vlock_v"] = trimmed["vlock"]
    figures["trim_kv_mhz_v"] = trimmed["kv"] / 1e6
    figures["pump_gain_lock_v"] = gain["vlock"]
    figures["pump_gain_iup_ua"] = pump_levels(codes, gain["code"], gain["vlock"])[0] * 1e6
    figures["pump_gain_fit"] = gain_share(gain, codes)
    figures["balance_offset_ps"] = gain["balance_offset"] * 1e12
    figures["balance_width_difference_ps"] = gain["lock_difference"] * 1e12
    for point in parts["balance"]["points"]:
        label = point["label"]
        figures[f"balance_{label}_v"] = point["vtune"]
        figures[f"balance_{label}_offset_ps"] = point["offset"] * 1e12
        figures[f"balance_{label}_width_ps"] = point["width"] * 1e12
        figures[f"balance_{label}_shift_ps"] = point["shift"] * 1e12
    figures["leak_na"] = network["leak"] * 1e9
    figures["itest_ua"] = preset["itest"] * 1e6
    figures["itest_vtune_v"] = preset["trim_driven"]
    figures["trim_held_vtune_v"] = preset["trim_held"]
    figures["c1_pf"] = network["c1"] * 1e12
    figures["r2_kohm"] = network["r2"] / 1e3
    figures["c2_pf"] = network["c2"] * 1e12
    figures["r3_kohm"] = network["r3"] / 1e3
    figures["c3_pf"] = network["c3"] * 1e12
    figures["filter_fit_error_pct"] = network["error"] * 100
    for label, level in zip(("mid", "low", "high"), preset["vpreset"]):
        figures[f"vpreset_{label}_v"] = level
    figures["div_delay_ps"] = divider["delay"] * 1e12
    figures["div_latency_ps"] = divider["latency"] * 1e12
    figures["div_fmax_ghz"] = divider["fmax"] / 1e9
    figures["div_fmax_bracketed"] = int(divider["fmax_bracketed"])
    figures["ref_delay_ps"] = pulses["ref_delay"] * 1e12
    for window in ("lock", "mon"):
        figures[f"phmon_{window}_lo_ps"], figures[f"phmon_{window}_hi_ps"] = (
            edge * 1e12 for edge in gain[f"phmon_{window}"])
        figures[f"phmon_{window}_lo_width_ps"], figures[f"phmon_{window}_hi_width_ps"] = (
            edge * 1e12 for edge in gain[f"phmon_{window}_width"])
    figures["phmon_mon_lo_rise_ps"], figures["phmon_mon_hi_rise_ps"] = (edge * 1e12 for edge in gain["phmon_mon_rise"])
    figures["phmon_mon_lo_coarse_ps"], figures["phmon_mon_hi_coarse_ps"] = (
        edge * 1e12 for edge in gain["phmon_coarse_mon"])
    figures["phmon_fine_passes"] = gain["fine_passes"]
    figures["phmon_fine_cycles"] = gain["fine_cycles"]
    figures["phmon_fine_offset_step_max_ps"] = gain["fine_offset_gap_max"] * 1e12
    figures["phmon_fine_width_step_max_ps"] = gain["fine_width_gap_max"] * 1e12
    figures["pfd_fall_skew_at_balance_ps"] = gain["lock_fall_skew"] * 1e12
    figures["fcount_expected"] = count["fcount_short_expected"]
    figures["fcount_read"] = count["fcount_short_read"]
    figures["fcount_error"] = count["fcount_short_error"]
    return figures


def run_model(params, out, band, code):
    """The model program on a parameter file, its pump gain taken at a band and code: its figures,
    and its own CPU time."""
    if not MODEL.is_file():
        raise BenchError(f"no model program at {MODEL}; build it with make -f model/Makefile model")
    out.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([str(MODEL), str(params), "--out", str(out), "--gain-band", str(band),
                           "--gain-code", str(code)], capture_output=True, text=True)
    (out / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the model program failed (exit {done.returncode}): {done.stderr.strip()[:300]}")
    figures = spice.parse_figures(done.stdout)
    for name in ("lock_time_us", "hold_5g6_ps", "bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_deg",
                 "div_headroom_pct", "freqmon_error_ppm", "pump_gain_model"):
        if name not in figures:
            raise BenchError(f"the model program printed no {name}")
    return figures


def gain_error_pct(model_gain, fitted_gain):
    """The model's own pump gain against the fitted one, in per cent of the fitted one."""
    for name, value in (("model", model_gain), ("fitted", fitted_gain)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BenchError(f"the {name} pump gain {value!r} is not a positive number")
    return 100 * abs(model_gain / fitted_gain - 1)


# Ranks of the fits on the pool's queue: the chain that ends in the gain deck, its fine runs and the
# balance runs is the longest, so its fits go first and the others fill the second process.
CHAIN, OSCILLATOR, OTHER = 0, 1, 2


def run_fits(env, cpu):
    """Every fit on WORKERS processes, each queued as soon as the fits it needs are done and started
    by rank, the gain deck's chain first."""
    results = {}
    ready, order, queued = [], itertools.count(), set()

    def queue(rank, name, method, *args):
        queued.add(name)
        heapq.heappush(ready, (rank, next(order), name, method, args))

    queue(CHAIN, "trim", "controller_trim")
    queue(CHAIN, "pump_codes", "pump_codes")
    for band in range(BANDS):
        queue(OSCILLATOR, f"osc_band{band}", "oscillator", band, band in RAMPED_BANDS)
    for name in ("filter_network", "presets", "noise_edges"):
        queue(OTHER, name, name)

    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        running = {}

        def start():
            while ready and len(running) < WORKERS:
                _, _, name, method, args = heapq.heappop(ready)
                running[pool.submit(worker, method, env, *args)] = name

        try:
            start()
            while running:
                done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
                for job in done:
                    name = running.pop(job)
                    results[name], cpu[name] = job.result()
                    print(f"fit {name} done, {cpu[name]:.1f} CPU s", file=sys.stderr)
                    if name == "pump_gain":
                        gain = results[name]
                        for label, vtune in balance_voltages(gain["vlock"], env.vdd):
                            guess = gain["balance_offset"] + BALANCE_SLOPE_S_V * (vtune - gain["vlock"])
                            queue(CHAIN, f"balance_{label}", "pump_balance", label, gain["code"], vtune, guess)
                    if name == "pump_codes":
                        codes = results[name]
                        levels = {"up": codes["iup_window"][1], "dn": codes["idn_window"][1]}
                        queue(CHAIN, "pump_pulses", "pump_pulses", levels)
                    elif name.startswith("osc_band") and all(f"osc_band{band}" in results for band in range(BANDS)):
                        tables = oscillator_tables(results, table_grid(env.vdd), env.vdd)
                        results["tables"] = tables
                        results["lock"] = lock_point(tables, table_grid(env.vdd))
                        f_highest = max(float(table.max()) for table in tables.values())
                        # the fastest band at the top of its ramp drives the divider's ladder
                        swing = results["osc_band0"]["swing"]
                        for later, extra in (("port", results["lock"]), ("divider", (f_highest, swing)),
                                             ("fcount", (f_highest / 4,))):
                            queue(OTHER, later, later, *extra)
                    # the gain deck runs at the controller's code and lock voltage
                    if "pump_gain" not in queued and all(key in results for key in ("trim", "pump_pulses")):
                        trimmed = results["trim"]
                        queue(CHAIN, "pump_gain", "pump_gain", results["pump_pulses"]["t_inv"],
                              trimmed["code"], trimmed["vlock"])
                        # the noise fit runs at every corner, beside the others, at the trimmed point
                        queue(OTHER, "noise", "noise", results["pump_pulses"]["t_pfd"],
                              results["pump_pulses"]["t_inv"], trimmed["band"], trimmed["vlock"], trimmed["code"])
                start()
        except Exception:
            for job in running:
                job.cancel()
            raise
    return results


def main(argv=None):
    parser = spice.add_arguments(argparse.ArgumentParser(description=__doc__))
    parser.add_argument("--params-only", action="store_true", help="write the parameter file and stop")
    parser.add_argument("--output", type=Path, help="parameter file to write (default: params.txt in the run folder)")
    args = parser.parse_args(argv)
    # the run folder only says where ngspice works, so the recorded command leaves it out
    words = list(sys.argv[1:] if argv is None else argv)
    if "--run" in words:
        del words[words.index("--run"):words.index("--run") + 2]
    command = " ".join(["python3 benches/model.py"] + words)

    try:
        env = spice.environment(argparse.Namespace(corner=args.corner, run=args.run))
        spice.prepare_run_dir(env.workdir)
        temp = float(os.environ.get("SIGNOFF_TEMP", spice.CORNERS.get(env.corner, (None, None, 27))[2]))
        cpu = {}

        if not (ROOT / "benches" / "noise.py").is_file():
            raise BenchError("benches/noise.py is missing, so no noise keys can be fitted")
        results = run_fits(env, cpu)
        grid = table_grid(env.vdd)
        osc = {"grid": grid, "tables": results["tables"]}
        for key in ("residual", "swing", "swing_bottom"):
            osc[key] = {band: results[f"osc_band{band}"][key] for band in range(BANDS)}
        osc["band"], osc["vlock"] = results["lock"]
        osc["kv"] = float(np.interp(osc["vlock"], grid, np.gradient(osc["tables"][osc["band"]], grid)))
        names = {"pump_codes": "codes", "filter_network": "filter", "presets": "presets", "pump_pulses": "pulses",
                 "pump_gain": "gain", "port": "port", "divider": "divider", "fcount": "fcount"}
        parts = {part: results[name] for name, part in names.items()}
        parts["osc"] = osc
        parts["trim"] = results["trim"]
        parts["balance"] = balance_table(parts["gain"], [results[name] for name in sorted(results)
                                                         if name.startswith("balance_")])
        cpu["phmon_fine"] = parts["gain"]["fine_cpu_s"]

        parts["noise"] = importlib.import_module("noise").ordered({**results["noise"]["keys"],
                                                                    **results["noise_edges"]["keys"]})

        header = (f"# Generated by benches/model.py from transistor fits at {env.corner} "
                  f"(command: {command}); do not edit.\n")
        params = args.output or env.workdir / "params.txt"
        params.parent.mkdir(parents=True, exist_ok=True)
        params.write_text(parameter_file(env.corner, env.vdd, temp, header, parts))

        figures = fit_figures(parts)
        figures.update(results["noise"]["figures"])
        figures.update(results["noise_edges"]["figures"])
        if not args.params_only:
            model = run_model(params, env.workdir / "model", parts["trim"]["band"], parts["trim"]["code"])
            cpu["model"] = model.pop("cpu_s", 0.0)
            figures.update(model)
            figures["pump_gain_model_error_pct"] = gain_error_pct(model["pump_gain_model"], figures["pump_gain_fit"])
            figures.update(phase_monitor_figures(model, parts["gain"], parts["pulses"]["t_inv"]))
    except (BenchError, fits.FitError, spice.NgspiceError, spice.SetupError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")
    if figures["fcount_error"] != 0:
        print(f"note: the calibration counter read {figures['fcount_read']:g} for {figures['fcount_expected']:g}",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
