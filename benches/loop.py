#!/usr/bin/env python3
"""Closed loop at 5.8 GHz: oscillator fit, settling run, transistor run, and the model's step against it."""

import argparse
import concurrent.futures
import multiprocessing
import os
import resource
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench  # noqa: E402
from hushspur import calibration, measure, spice, step, trim  # noqa: E402

F_REF = 200e6
N_DIV = 29
F_TARGET = N_DIV * F_REF
ICP_CODE_FIT = 24
# The drawn pump locks with the edges about 20 ps apart at most, and the settling run's first offset
# comes out about 50 ps short of LATE_S at ss_hot, where the feedback driver is slower than its
# typical delay: 200 ps keeps the step from first to locked offset above 100 ps at every corner
# (150 ps gave 143.6, 80.0 and 179.7 ps at tt, ss_hot and ff_cold).
LATE_S = 200e-12
T_STEP_MAX = 3.4e-12
SETTLE_STEP_MAX = 20e-12
SETTLE_S = 0.8e-6
TRANSISTOR_CYCLES = 10
FIT_S = 8e-9
FIT_WINDOW_S = (3e-9, 8e-9)
FIT_RAMP_V = 0.02
PRE_S = 9e-9
PRE_REF_S = 1e-9
FB_DRIVER_S = 115e-12
FIRST_FB_AFTER_S = 5e-9
PUMP_ON_S = 1.5e-9
LF_C2_NODE = "c2top"
SETTLE_WRAP_S = 3e-9
# The offset is held through the pump's enable transient, and the charge table starts at the
# tenth reference cycle after enable, within which the pump must repeat itself.
CHARGE_SETTLED = 10
# from 38 ps ahead of the first offset to 352 ps behind it, across the charge balance at every corner
CHARGE_SWEEP_PS = (-38.0, 26.0, 16)

SUPPLIES = """vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
"""


def transient(vectors):
    """Control block of every deck here: one thread, a transient to t_stop, the vectors written."""
    return (".control\nset num_threads=1\noption method=trap rshunt=1e9 gmin=1e-11 itl1=400 itl2=400\n"
            f"save {vectors}\ntran 1p {{t_stop:.4e}} 0 {{t_max:.3e}}\nwrdata {{data}} {vectors}\n"
            "rusage all\n.endc\n.end\n")


# oscillator with its real loads, tuning line driven by a slow ramp
FIT_DECK = """hushspur oscillator fit, band {band}, vtune {vtune:.3f} V
.include {header}
.include {netlist}
.include {root}/benches/driver.spice
.include {root}/benches/mixer_load.spice
{supplies}
{controls}
vtune vt 0 pwl(0 {v0:.5f} {t_stop:.4e} {v1:.5f})
xbias icp_code5 icp_code4 icp_code3 icp_code2 icp_code1 icp_code0 icp ivco ipresc ilobuf vdd 0 bias
xicpload icp icp 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xvco vt band2 band1 band0 ivco outp outn vdd 0 vco
xlobuf outp outn lo_p lo_n ilobuf vdd 0 lobuf
xpresc outp outn mc ipresc pclk vdd 0 presc
* the counters' clock input stands in as its gate load, since they do not load the tank
cload_counters pclk 0 15f
xdmc 0 mc vddb 0 bench_driver
xmixp lo_p 0 mixer_load
xmixn lo_n 0 mixer_load
{wires}
.ic v(outp)={{vdd/2+0.1}} v(outn)={{vdd/2-0.1}} {presc_ic}
""" + transient("v(outp) v(outn) i(vtune)")

# transistor pfd, pump, filter, bias and reference path of the two behavioural-oscillator decks
PUMP_LOOP = """xrefbuf ref_in ref vdd 0 refbuf
xrefdiv2 ref clk100 rst_n vdd 0 refdiv2
xpfd ref fb up dn vdd 0 pfd
xcp up dn cp_en up_test icp {pump_out} vdd 0 cp
{sense}xlf cpout vtune lf_preset vpreset_sel1 vpreset_sel0 vdd 0 lf
xbias icp_code5 icp_code4 icp_code3 icp_code2 icp_code1 icp_code0 icp ivco ipresc ilobuf vdd 0 bias
xphmon up dn mon_early mon_late lock_early lock_late vdd 0 phmon
xivcoload ivco ivco 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xipload ipresc ipresc 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xilload ilobuf ilobuf 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cload_clk100 clk100 0 50f
{wires}"""

# transistor pfd, pump, filter, bias and reference path; oscillator and divider behavioural
SETTLE_DECK = """hushspur settling run, behavioural oscillator and divider
.include {header}
.include {netlist}
.include {root}/benches/driver.spice
{supplies}
{reference}
{controls}
{blocks}

* oscillator fitted at this corner: phase error in cycles against 5.8 GHz, tuning-port capacitance
cport vtune 0 {cport:.4e}
bdf dfreq 0 v={{({f0:.6e} + {k1:.6e}*(v(vtune)-{vfit:.5f}) + {k2:.6e}*(v(vtune)-{vfit:.5f})**2 - {ftarget:.6e})*1e-9}}
aphase dfreq phase_error integrate_ghz
.model integrate_ghz int(gain=1e9 out_ic=0 out_lower_limit=-1e6 out_upper_limit=1e6 limit_range=1e-3)
* divider by 29, restored by the counters' output stage
bfb fbraw 0 v={{vdd/2*(1+tanh(40*sin(2*pi*({ftarget:.6e}*time + v(phase_error) + {ph0:.6f})/{n})))}}
xdfb fbraw fb vddb 0 bench_driver

.ic v(cpout)={vpre:.5f} v(vtune)={vpre:.5f} v(xlf.{c2}) = {vpre:.5f}
""" + transient("v(ref) v(fb) v(vtune) v(phase_error)")

# the settling run's transistor part with the feedback phase programmed, pump current measured
CHARGE_DECK = """hushspur pump charge against offset, settling run's pump and filter at code {code}
.include {header}
.include {netlist}
.include {root}/benches/driver.spice
{supplies}
{reference}
{controls}
{blocks}

* oscillator held at 5.8 GHz, its phase stepped between feedback edges
cport vtune 0 {cport:.4e}
vphase phase_error 0 pwl({phase})
bfb fbraw 0 v={{vdd/2*(1+tanh(40*sin(2*pi*({ftarget:.6e}*time + v(phase_error) + {ph0:.6f})/{n})))}}
xdfb fbraw fb vddb 0 bench_driver

.ic v(cpout)={vpre:.5f} v(vtune)={vpre:.5f} v(xlf.{c2}) = {vpre:.5f}
""" + transient("v(ref) v(fb) i(vsense)")

# every block on transistors
CORE_DECK = """hushspur transistor loop, {title}
.include {header}
.include {netlist}
.include {root}/analog/pll_core.spice
.include {root}/benches/driver.spice
.include {root}/benches/mixer_load.spice
{supplies}
{reference}
{controls}
xcore ref_in rst_n cp_en up_test lf_preset vpreset_sel1 vpreset_sel0
+ band2 band1 band0 icp_code5 icp_code4 icp_code3 icp_code2 icp_code1 icp_code0 s
+ fc_gate fc_clear q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ clk100 fb_cnt lo_p lo_n mon_early mon_late lock_early lock_late vdd 0 pll_core
xmixp lo_p 0 mixer_load
xmixn lo_n 0 mixer_load
cload_clk100 clk100 0 50f
cload_fbcnt fb_cnt 0 20f
.ic v(xcore.cpout)={vpre:.5f} v(xcore.vtune)={vpre:.5f} v(xcore.xlf.{c2})={vpre:.5f}
+ v(xcore.outp)={{vdd/2+0.1}} v(xcore.outn)={{vdd/2-0.1}}
+ {presc_ic} {counters_ic}
""" + transient("v(xcore.ref) v(xcore.fb) v(xcore.outp) v(xcore.outn) v(xcore.vtune) i(vdd)")

# estimated wire loads, as in pll_core
WIRES = {
    "fit": ["outp 30f", "outn 30f", "pclk 40f", "mc 20f", "ivco 100f", "ipresc 100f", "ilobuf 100f", "icp 100f"],
    "settle": ["ref 60f", "fb 60f", "up 20f", "dn 20f", "cpout 40f", "vtune 100f", "icp 100f"],
}


def divider_ic(prefix):
    """A legal divider state for the operating point, which has no stable DC solution of its own."""
    presc = " ".join(f"v({prefix}xpresc.{latch}p)={{vdd}} v({prefix}xpresc.{latch}n)={{vdd-0.45}}"
                     for latch in ("m1", "q1", "m2", "q2", "m3", "q3"))
    counters = " ".join(f"v({prefix}xcounters.{node})={{vdd}}" for node in ("q1b", "q2b", "q3b", "q4b"))
    return presc, counters


def wires(kind):
    return "\n".join(f"cwire_{entry.split()[0]} {entry.split()[0]} 0 {entry.split()[1]}"
                     for entry in WIRES[kind])


def pump_loop(sensed):
    """The two decks' transistor blocks; a sensed pump output runs through a 0 V source."""
    return PUMP_LOOP.format(pump_out="cpsense" if sensed else "cpout",
                            sense="vsense cpsense cpout 0\n" if sensed else "", wires=wires("settle"))


def controls(band, code, cp_en_at=None):
    """Logic inputs, each from a driver as a logic output would be."""
    levels = {
        "rst_n": 1, "up_test": 0, "lf_preset": 0, "vpreset_sel1": 0, "vpreset_sel0": 0,
        "s": 1, "fc_gate": 0, "fc_clear": 1,
    }
    levels.update({f"band{bit}": (band >> bit) & 1 for bit in range(3)})
    levels.update({f"icp_code{bit}": (code >> bit) & 1 for bit in range(6)})
    lines = []
    for name, level in levels.items():
        # two inversions in the driver, so its input sits at the wanted level
        source = "vddb" if level else "0"
        lines.append(f"xd{name} {source} {name} vddb 0 bench_driver")
    if cp_en_at is not None:
        lines.append(f"vcpen cpensrc 0 pwl(0 0 {cp_en_at:.5e} 0 {cp_en_at + 50e-12:.5e} {{vdd}})")
        lines.append("xdcp_en cpensrc cp_en vddb 0 bench_driver")
    else:
        lines.append("xdcp_en 0 cp_en vddb 0 bench_driver")
    return "\n".join(lines)


def reference(first_edge):
    """200 MHz with 50 ps edges, held low until its first edge, through a driver and the pad wire."""
    if first_edge is None:
        return "xdref 0 ref_in_drv vddb 0 bench_driver\nrrefpad ref_in_drv ref_in 50"
    return "\n".join([
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {first_edge - 25e-12:.6e} 50p 50p "
        f"{0.5 / F_REF - 50e-12:.6e} {1 / F_REF:.6e})",
        "xdref refsrc ref_in_drv vddb 0 bench_driver",
        "cwire_refin ref_in_drv 0 100f",
        "rrefpad ref_in_drv ref_in 50",
    ])


class Bench:
    def __init__(self, env):
        self.env = env
        self.vdd = env.vdd
        self.cpu = {}
        self.lock = threading.Lock()

    def run(self, name, text, columns):
        deck = self.env.workdir / f"{name}.spice"
        deck.write_text(text)
        log = spice.run_ngspice(deck, self.env.workdir, self.env.workdir / f"{name}.log")
        with self.lock:
            self.cpu[name] = analysis_seconds(log, name)
        return measure.read_wrdata(self.env.workdir / f"{name}.txt", columns)

    def common(self):
        return dict(header=self.env.header, netlist=self.env.netlist, root=ROOT,
                    supplies=SUPPLIES)

    # oscillator fit
    def fit_point(self, band, vtune, code):
        name = f"fit_b{band}_{vtune:.3f}"
        text = FIT_DECK.format(
            **self.common(), band=band, vtune=vtune, controls=controls(band, code),
            v0=vtune - FIT_RAMP_V / 2, v1=vtune + FIT_RAMP_V / 2, t_stop=FIT_S,
            t_max=T_STEP_MAX, wires=wires("fit"), presc_ic=divider_ic("")[0], data=f"{name}.txt")
        wave = self.run(name, text, ["outp", "outn", "ivtune"])
        time = wave["time"]
        edges = measure.crossings(time, wave["outp"] - wave["outn"], 0.0, "rise")
        inside = edges[(edges >= FIT_WINDOW_S[0]) & (edges <= FIT_WINDOW_S[1])]
        if inside.size < 10:
            raise RuntimeError(f"{name}: the oscillator gave {inside.size} cycles in the fit window")
        frequency = (inside.size - 1) / (inside[-1] - inside[0])
        window = (time >= inside[0]) & (time <= inside[-1])
        current = -np.trapezoid(wave["ivtune"][window], time[window]) / (inside[-1] - inside[0])
        cport = current / (FIT_RAMP_V / FIT_S)
        return frequency, cport

    def controller_trim(self):
        """The controller's band, trim levels and code from the shared calibration decks."""
        def run(path, log_path):
            log = spice.run_ngspice(path, self.env.workdir, log_path)
            with self.lock:
                self.cpu[path.stem] = analysis_seconds(log, path.stem)
            return log

        return calibration.controller_trim(self.env, N_DIV, trim.g0_reset(), run=run)

    def fit_oscillator(self, code, band=None):
        """f(vtune) as a quadratic through three points on a band: the given one, or else the one
        holding 5.8 GHz at vdd/2."""
        middle = self.vdd / 2
        points, spacing = {}, None
        if band is None:
            f4, _ = self.fit_point(4, middle, code)
            f3, _ = self.fit_point(3, middle, code)
            spacing = f3 - f4
            if spacing <= 0:
                raise RuntimeError("band 3 does not lie above band 4")
            band = int(np.clip(4 - round((F_TARGET - f4) / spacing), 0, 7))
            points = {4: f4, 3: f3}
        f_mid = points[band] if band in points else self.fit_point(band, middle, code)[0]
        low = max(0.3, middle - 0.15)
        high = min(self.vdd - 0.3, middle + 0.15)
        f_low, c_low = self.fit_point(band, low, code)
        f_high, c_high = self.fit_point(band, high, code)
        volts = np.array([low, middle, high])
        freqs = np.array([f_low, f_mid, f_high])
        k2, k1, f0 = np.polyfit(volts - middle, freqs, 2)
        roots = np.roots([k2, k1, f0 - F_TARGET])
        roots = roots[np.isreal(roots)].real + middle
        inside = roots[(roots >= 0.3) & (roots <= self.vdd - 0.3)]
        if inside.size == 0:
            raise RuntimeError(f"band {band} does not reach 5.8 GHz inside the tuning window")
        vlock = float(inside[np.argmin(abs(inside - middle))])
        kv = k1 + 2 * k2 * (vlock - middle)
        return dict(band=band, spacing=spacing, f0=f0, k1=k1, k2=k2, vfit=middle,
                    vlock=vlock, kv=kv, cport=0.5 * (c_low + c_high))

    # run 1: settling with the behavioural oscillator and divider
    def settle(self, fit, code, ref_delay):
        first_fb = SETTLE_WRAP_S
        phase0 = N_DIV - first_fb * F_TARGET
        # the feedback driver's delay was measured at typical; the offsets below are taken at the PFD
        first_ref = first_fb + FB_DRIVER_S + LATE_S - ref_delay
        cp_en_at = first_ref + PUMP_ON_S
        text = SETTLE_DECK.format(
            **self.common(), reference=reference(first_ref),
            controls=controls(fit["band"], code, cp_en_at=cp_en_at),
            blocks=pump_loop(sensed=False), cport=fit["cport"], f0=fit["f0"], k1=fit["k1"],
            k2=fit["k2"], vfit=fit["vfit"], ph0=phase0, n=N_DIV, vpre=fit["vlock"], ftarget=F_TARGET,
            c2=LF_C2_NODE, t_stop=first_ref + SETTLE_S, t_max=SETTLE_STEP_MAX,
            data="settle.txt")
        wave = self.run("settle", text, ["ref", "fb", "vtune", "phase_error"])
        time = wave["time"]
        ref = measure.crossings(time, wave["ref"], self.vdd / 2, "rise")
        fb = measure.crossings(time, wave["fb"], self.vdd / 2, "rise")
        ref_kept, offsets = measure.edge_pairs(ref, fb)
        if ref_kept.size == 0 or ref_kept[0] != ref[0]:
            raise RuntimeError("the settling run's first reference edge has no feedback edge of its own")
        # oscillator edges where the behavioural phase passes whole cycles
        phase = F_TARGET * time + wave["phase_error"] + phase0
        cycles = np.arange(np.ceil(phase[0]), np.floor(phase[-1]))
        osc_edges = np.interp(cycles, phase, time)
        ppm = measure.freq_error_ppm(osc_edges, N_DIV, F_REF, window=(ref[-11], ref[-1]))
        return dict(ref=ref_kept, offsets=offsets, ppm=ppm, vtune=wave["vtune"], time=time, cp_en_at=cp_en_at)

    # the settling run's pump at its code and start, offset held and then swept
    def pump_charge(self, fit, code, ref_delay, iup):
        """Net pump charge of each reference cycle: the first pulses after enable, then against offset.

        The deck is the settling run's own, so the first reference edge, the enable and the first
        offset fall where they fall there. The offset is held up to cycle CHARGE_SETTLED after
        enable, then stepped once a cycle. Charges are returned as shares of the UP current at the
        code (s): the enable pulses against the settled charge at the held offset, and the table
        from cycle CHARGE_SETTLED on.
        """
        first_ref = SETTLE_WRAP_S + FB_DRIVER_S + LATE_S - ref_delay
        cp_en_at = first_ref + PUMP_ON_S
        start, step_size, count = CHARGE_SWEEP_PS
        shifts = [0.0] * (CHARGE_SETTLED + 1) + [(start + step_size * k) * 1e-12 for k in range(count)]
        # A later feedback edge is a phase behind. Each change ramps in mid-period, clear of the edges.
        points = ["0 0"]
        for cycle in range(1, len(shifts)):
            if shifts[cycle] != shifts[cycle - 1]:
                wrap = SETTLE_WRAP_S + (cycle - 1) / F_REF
                points.append(f"{wrap + 0.6e-9:.5e} {-shifts[cycle - 1] * F_TARGET:.6f}")
                points.append(f"{wrap + 1.6e-9:.5e} {-shifts[cycle] * F_TARGET:.6f}")
        t_stop = first_ref + ref_delay + (len(shifts) - 1) / F_REF + 4.5e-9
        text = CHARGE_DECK.format(
            **self.common(), code=code, reference=reference(first_ref),
            controls=controls(fit["band"], code, cp_en_at=cp_en_at), blocks=pump_loop(sensed=True),
            cport=fit["cport"], phase=" ".join(points), ftarget=F_TARGET,
            ph0=N_DIV - SETTLE_WRAP_S * F_TARGET, n=N_DIV, vpre=fit["vlock"], c2=LF_C2_NODE,
            t_stop=t_stop, t_max=SETTLE_STEP_MAX, data="pump_charge.txt")
        wave = self.run("pump_charge", text, ["ref", "fb", "isense"])
        time = wave["time"]
        ref = measure.crossings(time, wave["ref"], self.vdd / 2, "rise")
        fb = measure.crossings(time, wave["fb"], self.vdd / 2, "rise")
        ref_kept, offsets = measure.edge_pairs(ref, fb)
        if ref_kept.size != len(shifts) or ref_kept[0] != ref[0]:
            raise RuntimeError(f"pump_charge: {ref_kept.size} paired cycles where {len(shifts)} were run")
        if ref_kept[-1] + 4e-9 > time[-1]:
            raise RuntimeError("pump_charge: the run ends inside its last cycle")
        charges = []
        for edge in ref_kept:
            window = (time >= edge - 1e-9) & (time < edge + 4e-9)
            charges.append(np.trapezoid(wave["isense"][window], time[window]))
        return charge_tables(offsets, np.array(charges) / iup, code, iup)

    # run 2: every block on transistors for ten reference cycles
    def core(self, name, title, fit, code, first_ref, cp_en_at, t_stop):
        text = CORE_DECK.format(
            **self.common(), title=title, reference=reference(first_ref),
            controls=controls(fit["band"], code, cp_en_at=cp_en_at), vpre=fit["vlock"],
            c2=LF_C2_NODE, t_stop=t_stop, t_max=T_STEP_MAX, data=f"{name}.txt",
            presc_ic=divider_ic("xcore.")[0], counters_ic=divider_ic("xcore.")[1])
        return self.run(name, text, ["ref", "fb", "outp", "outn", "vtune", "idd"])

    def reference_path(self, fit, code):
        """Open run with the pump tristated: feedback edges and the reference path's delay."""
        pre = self.core("core_open", "pump off, feedback edges", fit, code, PRE_REF_S, None, PRE_S)
        ref = measure.crossings(pre["time"], pre["ref"], self.vdd / 2, "rise")
        fb = measure.crossings(pre["time"], pre["fb"], self.vdd / 2, "rise")
        later = fb[fb > FIRST_FB_AFTER_S]
        if ref.size == 0 or later.size == 0:
            raise RuntimeError("the open run gave no reference or no feedback edge")
        return ref[0] - PRE_REF_S, later[0]

    def transistors(self, fit, code, ref_delay, fb_edge):
        first_ref = fb_edge + LATE_S - ref_delay
        t_stop = first_ref + (TRANSISTOR_CYCLES + 0.6) / F_REF
        wave = self.core("core", "ten reference cycles", fit, code, first_ref,
                         first_ref + PUMP_ON_S, t_stop)
        time = wave["time"]
        ref = measure.crossings(time, wave["ref"], self.vdd / 2, "rise")
        fb = measure.crossings(time, wave["fb"], self.vdd / 2, "rise")
        ref_kept, offsets = measure.edge_pairs(ref, fb)
        osc = measure.crossings(time, wave["outp"] - wave["outn"], 0.0, "rise")
        counts = [int(np.sum((osc > fb[k]) & (osc <= fb[k + 1]))) for k in range(len(fb) - 1)
                  if fb[k] >= ref[0] - 1e-9]
        vtune = np.interp([ref_kept[0], ref_kept[-1]], time, wave["vtune"])
        last = (time >= ref[-6]) & (time <= ref[-1])
        power = -self.vdd * np.trapezoid(wave["idd"][last], time[last]) / (ref[-1] - ref[-6])
        return dict(ref=ref_kept, offsets=offsets, counts=counts, power=power,
                    vtune_move=vtune[1] - vtune[0])


def charge_tables(offsets, shares, code, iup, settled=CHARGE_SETTLED):
    """The pump_charge deck's cycles split into the enable table and the settled charge table.

    Cycle 0 comes before enable and cycles 1 to settled - 1 are the enable pulses, each kept as its
    charge less the settled charge at the same held offset (cycle settled). The table holds the
    cycles from settled on, in rising offset.
    """
    offsets = np.asarray(offsets, dtype=float)
    shares = np.asarray(shares, dtype=float)
    if offsets.ndim != 1 or offsets.shape != shares.shape or offsets.size < settled + 3:
        raise RuntimeError(f"pump_charge: {offsets.size} cycles, {settled + 3} or more needed")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(shares))):
        raise RuntimeError("pump_charge: an offset or a charge is not a finite number")
    if np.ptp(offsets[:settled + 1]) > 1e-12:
        raise RuntimeError("pump_charge: the offset moved while it was held through the enable")
    order = np.argsort(offsets[settled:])
    table_offsets = offsets[settled:][order]
    if np.any(np.diff(table_offsets) <= 0):
        raise RuntimeError("pump_charge: the swept offsets do not rise")
    return dict(code=code, enable=shares[1:settled] - shares[settled], enable_offset=float(offsets[settled]),
                offsets=table_offsets, shares=shares[settled:][order], first_offset=float(offsets[0]), iup=iup)


def controller_code(fit, presets, network, g0):
    """The controller's code on the settling run's band, from the settling run's own oscillator fit."""
    held, driven = trim.trim_levels(presets["vpreset"][1], presets["itest"], network["leak"], network["r2"])
    f_held, f_driven = settle_frequency(fit, [held, driven])
    code, delta = trim.trim(float(f_held), float(f_driven), N_DIV, g0)
    return dict(code=code, delta=delta, f_held=float(f_held), f_driven=float(f_driven), held_v=held,
                driven_v=driven)


def analysis_seconds(log, name):
    """ngspice's own count of the run's analysis time, from 'rusage all'."""
    for line in log.splitlines():
        if line.startswith("Total analysis time (seconds)"):
            return float(line.split("=")[1])
    raise RuntimeError(f"{name}: ngspice printed no analysis time")




class StepFits:
    """The block fits that the model's step run reads, one after another on a worker process of their own."""

    def __init__(self, env):
        self.env = env
        self.cpu = {}
        # Fork the worker before any thread starts, so that it stays a plain child whose CPU time
        # comes back to this process when the pool is shut down.
        self.pool = concurrent.futures.ProcessPoolExecutor(
            max_workers=1, mp_context=multiprocessing.get_context("fork"))
        # the parameter file's presets, filter and pump currents first
        self.jobs = {name: self.pool.submit(model_bench.worker, method, env)
                     for name, method in (("presets", "presets"), ("filter", "filter_network"),
                                          ("pump_codes", "pump_codes"))}

    def early(self, name):
        result, self.cpu[name] = self.jobs[name].result()
        return result

    def call(self, name, method, *args):
        result, self.cpu[name] = self.pool.submit(model_bench.worker, method, self.env, *args).result()
        return result

    def run(self, oscillator):
        """Presets, filter and pump at once; the gain deck at the code, then the band's table and the
        divider, once the settling lane has the band and code."""
        parts = {name: self.early(name) for name in ("presets", "filter")}
        parts["codes"] = self.early("pump_codes")
        levels = {"up": parts["codes"]["iup_window"][1], "dn": parts["codes"]["idn_window"][1]}
        parts["pulses"] = self.call("pump_pulses", "pump_pulses", levels)

        chosen = oscillator.result()
        # the step set's phase monitor edges only flag cycles and steer nothing, so they keep the
        # gain deck's brackets and the fine runs are left to the model bench
        parts["gain"] = self.call("pump_gain", "pump_gain", parts["pulses"]["t_inv"], chosen["code"], chosen["vlock"],
                                  ())
        band = chosen["band"]
        table = self.call("oscillator", "oscillator", band, True)
        grid = model_bench.table_grid(self.env.vdd)
        _, vlock = model_bench.lock_point({band: table["table"]}, grid)
        # Fitter.divider always climbs its ladder for div_fmax, here only above this band
        parts["divider"] = self.call("divider", "divider", float(table["table"].max()), table["swing"])
        parts["osc"] = {"grid": grid, "tables": {other: table["table"] for other in range(model_bench.BANDS)}}
        kv = float(np.interp(vlock, grid, np.gradient(table["table"], grid)))
        return dict(parts=parts, band=band, vlock=vlock, kv=kv, grid=grid, table=table["table"])

    def close(self):
        self.pool.shutdown(cancel_futures=True)


def step_parameters(env, command, fitted, fit, charge, div_delay):
    """The step run's parameter file: the model bench's block fits with the settling run's own
    oscillator, C_port and feedback delay, and the joint pump's charge against offset."""
    band = fitted["band"]
    temp = float(os.environ.get("SIGNOFF_TEMP", spice.CORNERS.get(env.corner, (None, None, 27))[2]))
    header = (f"# Generated by benches/loop.py from transistor fits at {env.corner} (command: {command}); "
              "do not edit.\n"
              "# The oscillator table, cport and div_delay are the settling run's own behavioural oscillator "
              "and feedback driver, so that both runs share them. Every band repeats the table and div_fmax "
              f"comes from a ladder above band {band} alone, which the step run never reads, since it holds "
              f"band {band} and every controller pin.\n")
    grid = fitted["grid"]
    table = settle_frequency(fit, grid)
    parts = dict(fitted["parts"])
    parts["osc"] = {"grid": grid, "tables": {other: table for other in range(model_bench.BANDS)}}
    parts["port"] = {"vtune": fit["vlock"], "capacitance": [fit["cport"]]}
    parts["divider"] = dict(parts["divider"], delay=div_delay)
    text = model_bench.parameter_file(env.corner, env.vdd, temp, header, parts)

    def row(name, values):
        return f"{name} " + " ".join(f"{value:.6g}" for value in values)

    return text + "\n".join([
        "", "# joint pump at the step's code, shares of its UP current",
        f"charge_code {charge['code']}", row("charge_offset", charge["offsets"]),
        row("charge_net", charge["shares"]), row("charge_enable", charge["enable"])]) + "\n"


def settle_frequency(fit, vtune):
    """The settling run's behavioural oscillator."""
    offset = np.asarray(vtune) - fit["vfit"]
    return fit["f0"] + fit["k1"] * offset + fit["k2"] * offset ** 2


def charge_balance(charge):
    """Offset at which the joint pump's net charge a cycle is zero, and its slope there as a share of Iup."""
    offsets, shares = charge["offsets"], charge["shares"]
    crossing = np.nonzero((shares[:-1] > 0) != (shares[1:] > 0))[0]
    if crossing.size == 0:
        raise RuntimeError("the joint pump's net charge does not change sign over the swept offsets")
    k = crossing[0]
    slope = (shares[k + 1] - shares[k]) / (offsets[k + 1] - offsets[k])
    return offsets[k] - shares[k] / slope, slope


def model_start(settle):
    """The settling run's start at the PFD, in its own time base."""
    first_ref = settle["ref"][0]
    late = -settle["offsets"][0]
    return dict(first_feedback=first_ref - late, late=late,
                # cp_en reaches the pump through a bench driver, as the feedback does
                pump_on=settle["cp_en_at"] + FB_DRIVER_S,
                cycles=int(round((settle["ref"][-1] - first_ref) * F_REF)) + 1)


def model_step(params, out, band, code, vtune, start):
    """The model program's phase-step run: its cycles, and its own CPU time."""
    if not model_bench.MODEL.is_file():
        raise RuntimeError(f"no model program at {model_bench.MODEL}; build it with make -f model/Makefile model")
    command = [str(model_bench.MODEL), str(params), "--step", "--band", str(band), "--code", str(code),
               "--vtune", f"{vtune:.6f}", "--late", f"{start['late']:.6e}",
               "--first-feedback", f"{start['first_feedback']:.6e}", "--pump-on", f"{start['pump_on']:.6e}",
               "--cycles", str(start["cycles"]), "--out", str(out)]
    done = subprocess.run(command, capture_output=True, text=True)
    out.with_suffix(".log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"the model's step run failed (exit {done.returncode}): {done.stderr.strip()[:300]}")
    figures = spice.parse_figures(done.stdout)
    if "cpu_s" not in figures:
        raise RuntimeError("the model's step run printed no cpu_s")
    return step.read_model_step(out), figures["cpu_s"]


def model_comparison(env, command, fit, code, settle, fitted, charge):
    """The model's step run against the settling run: figures in print order, and the model's CPU time."""
    # The model runs on the settling run's own oscillator fit, C_port and feedback delay, from its preset,
    # and its pump windows follow the charge that the settling run's pump and filter deliver at the
    # step's code. The model bench's own table is printed beside it (model_table_*) as a check of the
    # two oscillator fits, which differ by the varactor gate feeds.
    start = model_start(settle)
    params = env.workdir / "step_params.txt"
    params.write_text(step_parameters(env, command, fitted, fit, charge, start["first_feedback"] - SETTLE_WRAP_S))
    offsets = settle["offsets"]
    step_size = measure.step_ps(offsets) * 1e-12
    run, model_cpu = model_step(params, env.workdir / "model_step.csv", fit["band"], code, fit["vlock"], start)
    largest, cycle = step.largest_difference(settle["ref"], offsets, run["reference_s"], run["offset_s"], F_REF)
    pct = step.error_pct(largest, step_size)
    inside = run["reference_s"] <= settle["ref"][-1] + 0.5 / F_REF
    table_error = (np.interp(fit["vlock"], fitted["grid"], fitted["table"]) / F_TARGET - 1) * 1e6
    balance, slope = charge_balance(charge)

    parts = fitted["parts"]
    codes, pulses, gain, network = parts["codes"], parts["pulses"], parts["gain"], parts["filter"]
    figures = {
        "model_first_offset_ps": f"{run['offset_s'][0] / 1e-12:.2f}",
        "model_locked_offset_ps": f"{np.mean(run['offset_s'][inside][-10:]) / 1e-12:.2f}",
        "model_error_ps": f"{largest / 1e-12:.2f}",
        "model_error_cycle": f"{cycle}",
        "model_error_pct": f"{pct:.2f}",
        "model_step_div_delay_ps": f"{(start['first_feedback'] - SETTLE_WRAP_S) / 1e-12:.1f}",

        # the joint pump in the settling run's deck at the step's code
        "charge_balance_offset_ps": f"{balance / 1e-12:.2f}",
        "charge_gain": f"{slope:.4f}",
        "charge_table_first_cycle": f"{CHARGE_SETTLED}",
        "charge_enable_offset_ps": f"{charge['enable_offset'] / 1e-12:.2f}",

        # the model bench's own oscillator table at this corner
        "model_table_vtune_v": f"{fitted['vlock']:.4f}",
        "model_table_kv_mhz_v": f"{fitted['kv'] / 1e6:.1f}",
        "model_table_freq_at_preset_ppm": f"{table_error:.1f}",

        # the model's fitted blocks
        "model_iup_ua": f"{codes['iup'][code] / 1e-6:.2f}",
        "model_idn_ua": f"{codes['idn'][code] / 1e-6:.2f}",
        "model_pump_gain": f"{model_bench.gain_share(gain, codes):.4f}",
        "model_balance_offset_ps": f"{gain['balance_offset'] / 1e-12:.2f}",
        "model_t_pfd_ps": f"{pulses['t_pfd'] / 1e-12:.1f}",
        "model_up_delay_ps": f"{pulses['up_delay'] / 1e-12:.1f}",
        "model_dn_delay_ps": f"{pulses['dn_delay'] / 1e-12:.1f}",
        "model_div_delay_ps": f"{parts['divider']['delay'] / 1e-12:.1f}",
    }
    for name, scale, unit in (("c1", 1e-12, "pf"), ("r2", 1e3, "kohm"), ("c2", 1e-12, "pf"), ("r3", 1e3, "kohm"),
                              ("c3", 1e-12, "pf")):
        figures[f"model_{name}_{unit}"] = f"{network[name] / scale:.4f}"
    model_offsets = step.matched_offsets(settle["ref"], run["reference_s"], run["offset_s"], F_REF)
    return figures, model_cpu, model_offsets


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    spice.add_arguments(parser)
    args = parser.parse_args()
    command = "python3 benches/loop.py " + " ".join(sys.argv[1:])
    env = spice.environment(args)
    spice.prepare_run_dir(env.workdir)
    bench = Bench(env)
    fits = StepFits(env)

    # two lanes of one ngspice run at a time
    oscillator = concurrent.futures.Future()
    opened = concurrent.futures.Future()
    results = {}
    errors = []

    def settling_lane():
        # the settling run's own oscillator is fitted on the band that the controller's search keeps
        trimmed = bench.controller_trim()
        fit = bench.fit_oscillator(ICP_CODE_FIT, band=trimmed["band"])
        code = trimmed["code"]
        oscillator.set_result(dict(fit, code=code, trim=trimmed))
        ref_delay, fb_edge = bench.reference_path(fit, code)
        opened.set_result((ref_delay, fb_edge))
        results["settle"] = bench.settle(fit, code, ref_delay)

    def transistor_lane():
        results["fitted"] = fits.run(oscillator)
        fit = oscillator.result()
        ref_delay, fb_edge = opened.result()
        iup = results["fitted"]["parts"]["codes"]["iup"][fit["code"]]
        results["charge"] = bench.pump_charge(fit, fit["code"], ref_delay, iup)
        results["core"] = bench.transistors(fit, fit["code"], ref_delay, fb_edge)

    def lane(name, work):
        try:
            work()
        except Exception as error:  # reported below, and the bench fails
            errors.append(f"{name}: {error}")
            for future in (oscillator, opened):
                try:
                    future.set_exception(RuntimeError(f"the {name} lane failed"))
                except concurrent.futures.InvalidStateError:
                    pass

    threads = [threading.Thread(target=lane, args=("settling", settling_lane)),
               threading.Thread(target=lane, args=("transistor", transistor_lane))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    fits.close()
    if errors:
        sys.exit("loop bench failed: " + "; ".join(errors))

    fit = oscillator.result()
    code = fit["code"]
    ref_delay, _ = opened.result()
    print(f"band = {fit['band']}")
    print(f"vlock_v = {fit['vlock']:.4f}")
    print(f"kv_mhz_v = {fit['kv'] / 1e6:.1f}")
    print(f"cport_pf = {fit['cport'] / 1e-12:.4f}")
    print(f"icp_code = {code}")
    print(f"trim_count_delta = {fit['trim']['delta']}")
    print(f"trim_held_ghz = {fit['trim']['f_held'] / 1e9:.6f}")
    print(f"trim_driven_ghz = {fit['trim']['f_driven'] / 1e9:.6f}")
    print(f"trim_held_v = {fit['trim']['held_v']:.4f}")
    print(f"trim_driven_v = {fit['trim']['driven_v']:.4f}")
    print(f"ref_path_delay_ps = {ref_delay / 1e-12:.1f}")

    # settling run: lock figures
    settle = results["settle"]
    offsets = settle["offsets"]
    print(f"first_offset_ps = {offsets[0] / 1e-12:.2f}")
    print(f"locked_offset_ps = {np.mean(offsets[-10:]) / 1e-12:.2f}")
    print(f"lock_wander_ps = {measure.lock_wander_ps(offsets):.3f}")
    print(f"step_ps = {measure.step_ps(offsets):.2f}")
    print(f"freq_error_signed_ppm = {settle['ppm']:.4f}")
    print(f"freq_error_ppm = {abs(settle['ppm']):.4f}")

    # transistor run: count, sign of the correction, power
    # A feedback edge early against the reference (negative offset) must pull the tuning line
    # down. The offset itself can still drift the wrong way for a few cycles, because the line
    # moves by tens of millivolts from its preset while the oscillator starts.
    core = results["core"]
    moved = core["offsets"][-1] - core["offsets"][0]
    right = np.sign(core["vtune_move"]) == np.sign(core["offsets"][0])
    matched = min(len(core["offsets"]), len(offsets))
    print(f"tr_fb_count_min = {min(core['counts'])}")
    print(f"tr_fb_count_max = {max(core['counts'])}")
    print(f"tr_first_offset_ps = {core['offsets'][0] / 1e-12:.2f}")
    print(f"tr_last_offset_ps = {core['offsets'][-1] / 1e-12:.2f}")
    print(f"tr_correction_ps = {moved / 1e-12:.2f}")
    print(f"tr_vtune_move_mv = {core['vtune_move'] * 1e3:.1f}")
    print(f"tr_correction_right_sign = {int(right)}")
    print(f"tr_vs_settle_max_ps = {np.max(np.abs(core['offsets'][:matched] - offsets[:matched])) / 1e-12:.2f}")
    print(f"power_mw = {core['power'] * 1e3:.3f}")

    # model's step against the settling run
    try:
        figures, model_cpu, model_offsets = model_comparison(env, command, fit, code, settle, results["fitted"],
                                                             results["charge"])
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"loop bench failed: model comparison: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    # the enable pulses' extra charge, each against the settled pump at the same offset
    charge = results["charge"]
    for cycle, share in enumerate(charge["enable"], start=1):
        print(f"charge_enable_cycle{cycle}_fc = {share * charge['iup'] / 1e-15:.3f}")
    np.savetxt(bench.env.workdir / "offsets.csv", np.column_stack([settle["ref"], offsets, model_offsets]),
               delimiter=",", header=",".join(step.OFFSETS_COLUMNS), comments="")
    print(f"note: model_error_pct compares the model's step run ({env.workdir / 'model_step.csv'}) with the "
          f"settling run {env.workdir / 'settle.spice'} (oscillator and divider behavioural and fitted at "
          f"{env.corner}, every other block on transistors) over all {len(offsets)} of its cycles")

    for name, seconds in bench.cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    for name, seconds in fits.cpu.items():
        print(f"cpu_step_{name}_s = {seconds:.1f}")
    print(f"cpu_step_fits_s = {sum(fits.cpu.values()):.1f}")
    print(f"cpu_step_model_s = {model_cpu:.2f}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")


if __name__ == "__main__":
    main()
