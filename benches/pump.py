#!/usr/bin/env python3
"""Ratioed charge pump: delays, currents, ratio, lock-point ripple and reference spur."""

import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hushspur import measure, spice  # noqa: E402

F_REF = 200e6
T_REF = 1 / F_REF
F_TARGET = 29 * F_REF
CODES = (8, 24, 63)
TRIM_CODE = 24
BAND = (1, 0, 0)
KV_DEFAULT_HZ_V = 300e6
C_PORT = 0.35e-12
KV_STEP_V = 0.05
WINDOW_MARGIN_V = 0.3

# timing of the transient decks
T_START = 2e-9
SEARCH_PERIODS = 10
SEARCH_AVERAGE = 5
RIPPLE_PERIODS = 18
RIPPLE_WINDOW = 8
SEARCH_STEPS = 2
CHARGE_TOLERANCE = 1e-15
T_STEP = 4e-12
T_STEP_LOOP = 8e-12
T_STEP_VCO = 3.4e-12
VCO_RUN = 12e-9
VCO_WINDOW = (6e-9, 12e-9)

PREAMBLE = """{title}
.include {header}
.include {netlist}
.include {root}/benches/driver.spice
.options method=trap reltol=1e-4 abstol=1e-13

vdd vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}
"""

BIAS = """* bias block at a fixed pump code, with its other tails sunk by diodes
{code_sources}
xbias icp_code5 icp_code4 icp_code3 icp_code2 icp_code1 icp_code0 icp ivco ipresc ilobuf vdd 0 bias
vicp icp icp_cp 0
xsink_presc ipresc ipresc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xsink_lobuf ilobuf ilobuf 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
cwire_icp icp_cp 0 100f
"""

SINK_VCO = "xsink_vco ivco ivco 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u\n"

FALLBACK_BIAS = """* bench current mirror in place of the bias block
iref vdd iref_d {{code}}*1.5625u
xmref iref_d iref_d 0 0 sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmp1 pm_d iref_d 0 0 sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmp2 pm_d pm_d vddb vddb sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp3 icp_cp pm_d vddb vddb sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
vicp icp icp_cp 0
cwire_icp icp_cp 0 100f
"""


class BenchError(RuntimeError):
    """A run that gives no figure."""


def code_sources(code):
    bits = [(code >> bit) & 1 for bit in range(5, -1, -1)]
    return "\n".join(f"vcode{5 - index} icp_code{5 - index} 0 {'{vdd}' if value else 0}"
                     for index, value in enumerate(bits))


def measures(log):
    """Every 'name = number' that a .meas line printed, with any trig, targ or window words after it."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)", log):
        found[name.lower()] = float(value)
    return found


def header_vdd(header):
    found = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not found:
        raise BenchError(f"{header} sets no .param vdd")
    return float(found[-1])


def cells_present(netlist):
    text = Path(netlist).read_text().lower()
    return {name for name in re.findall(r"(?m)^\.subckt\s+(\S+)", text)}


def lf_drawn_r2(root=ROOT):
    text = Path(root, "analog", "lf.spice").read_text()
    match = re.search(r"(?im)^(xr2\s+\S+\s+\S+\s+\S+\s+rppd\s+.*)$", text)
    if not match:
        raise BenchError("analog/lf.spice has no Xr2 rppd line")
    return match[1].split(None, 4)[4]


class Bench:
    def __init__(self, env):
        self.env = env
        self.work = env.workdir
        self.vdd = header_vdd(env.header)
        cells = cells_present(env.netlist)
        missing = {"pfd", "cp", "lf"} - cells
        if missing:
            raise BenchError(f"netlist lacks {', '.join(sorted(missing))}")
        self.have_bias = "bias" in cells
        self.have_vco = "vco" in cells
        self.have_refbuf = "refbuf" in cells
        self.figures = {}
        self.notes = []

    def deck(self, name, title, body, may_fail=()):
        text = PREAMBLE.format(title=title, header=self.env.header, netlist=self.env.netlist, root=ROOT) + body
        path = self.work / f"{name}.spice"
        path.write_text(text + "\n.end\n")
        return spice.run_ngspice(path, self.work, self.work / f"{name}.log", may_fail=may_fail)

    def bias(self, code, vco=False):
        """The pump's bias at a code; the oscillator's tail is sunk by a diode unless it runs."""
        sink = "" if vco else SINK_VCO
        if self.have_bias:
            return BIAS.format(code_sources=code_sources(code)) + sink
        return FALLBACK_BIAS.format(code=code) + ("iivco vddb ivco 100u\n" if vco else "")

    # pump currents at the window's ends and middle
    def currents(self):
        vdd = self.vdd
        points = (WINDOW_MARGIN_V, vdd / 2, vdd - WINDOW_MARGIN_V)
        results = {}
        for code in CODES:
            body = self.bias(code) + f"""
xdup upsrc up vddb 0 bench_driver
xddn dnsrc dn vddb 0 bench_driver
vupsrc upsrc 0 0
vdnsrc dnsrc 0 0
ven en 0 {{vdd}}
vtest up_test 0 0
xcp up dn en up_test icp_cp out vdd 0 cp
vout out 0 {vdd / 2}
Xr2copy r2a 0 0 {lf_drawn_r2()}
vr2 r2a 0 1
.control
alter vupsrc dc = {vdd}
dc vout {points[0]} {points[2]} {points[1] - points[0]}
let iup = i(vout)
let iup0 = iup[0]
let iup1 = iup[1]
let iup2 = iup[2]
echo "iup_a $&iup0 $&iup1 $&iup2"
alter vupsrc dc = 0
alter vdnsrc dc = {vdd}
dc vout {points[0]} {points[2]} {points[1] - points[0]}
let idn = -i(vout)
let idn0 = idn[0]
let idn1 = idn[1]
let idn2 = idn[2]
echo "idn_a $&idn0 $&idn1 $&idn2"
op
let icp = i(vicp)
let r2 = -1/i(vr2)
echo "icp_a $&icp"
echo "r2_a $&r2"
.endc
"""
            log = self.deck(f"currents_code{code}", f"pump currents at code {code}", body)
            found = {}
            for key in ("iup_a", "idn_a", "icp_a", "r2_a"):
                match = re.search(rf"(?m)^{key} (.*)$", log)
                if not match:
                    raise BenchError(f"currents at code {code}: {key} missing")
                values = [float(word.strip("{}")) for word in match[1].split()]
                if not all(math.isfinite(value) for value in values):
                    raise BenchError(f"currents at code {code}: {key} not a number")
                found[key] = values
            if len(found["iup_a"]) != 3 or len(found["idn_a"]) != 3:
                raise BenchError(f"currents at code {code}: sweep incomplete")
            results[code] = found
        return points, results

    # PFD reset width and the UP-path inverter delay, reference and feedback in phase
    def delays(self):
        # measures start a nanosecond before the fourth reference edge, so that a stray pulse
        # from the PFD's power-up state cannot shift the count of edges
        window = T_START + 3 * T_REF - 1e-9
        body = self.bias(TRIM_CODE) + self.edges(0.0) + f"""
xpfd ref fb up dn vdd 0 pfd
cwire_up up 0 20f
cwire_dn dn 0 20f
ven en 0 {{vdd}}
vtest up_test 0 0
xcp up dn en up_test icp_cp out vdd 0 cp
vout out 0 {self.vdd / 2}
.tran {T_STEP / 2} {T_START + 6 * T_REF - 1e-9} 0 {T_STEP / 2}
.meas tran up_rise when v(up)={{vdd/2}} rise=1 td={window}
.meas tran up_fall when v(up)={{vdd/2}} fall=1 td={window}
.meas tran dn_rise when v(dn)={{vdd/2}} rise=1 td={window}
.meas tran dn_fall when v(dn)={{vdd/2}} fall=1 td={window}
.meas tran t_pfd param='min(up_fall,dn_fall)-max(up_rise,dn_rise)'
.meas tran inv_in_rise when v(xcp.up_on)={{vdd/2}} rise=1 td={window}
.meas tran inv_out_fall when v(xcp.sw_p)={{vdd/2}} fall=1 td={window}
.meas tran inv_in_fall when v(xcp.up_on)={{vdd/2}} fall=1 td={window}
.meas tran inv_out_rise when v(xcp.sw_p)={{vdd/2}} rise=1 td={window}
.meas tran t_inv param='0.5*((inv_out_fall-inv_in_rise)+(inv_out_rise-inv_in_fall))'
.meas tran dn_in_rise when v(dn)={{vdd/2}} rise=1 td={window}
.meas tran dn_sw_rise when v(xcp.sw_n)={{vdd/2}} rise=1 td={window}
.meas tran up_in_rise when v(up)={{vdd/2}} rise=1 td={window}
.meas tran up_sw_fall when v(xcp.sw_p)={{vdd/2}} fall=1 td={window}
.meas tran up_gate_rise when v(xcp.up_on)={{vdd/2}} rise=1 td={window}
.meas tran ref_in_rise when v(ref)={{vdd/2}} rise=1 td={window}
.meas tran fb_in_rise when v(fb)={{vdd/2}} rise=1 td={window}
"""
        log = self.deck("delays", "PFD reset width and t_inv", body)
        values = measures(log)
        needed = ("t_pfd", "t_inv", "dn_in_rise", "dn_sw_rise", "up_in_rise", "up_gate_rise", "up_sw_fall",
                  "ref_in_rise", "fb_in_rise")
        for name in needed:
            if name not in values:
                raise BenchError(f"delays: measure {name} missing")
        t_pfd, t_inv = values["t_pfd"], values["t_inv"]
        if not (50e-12 < t_pfd < 1e-9 and 1e-12 < t_inv < 200e-12):
            raise BenchError(f"delays out of range: t_pfd {t_pfd:g} s, t_inv {t_inv:g} s")
        return {
            "t_pfd": t_pfd,
            "t_inv": t_inv,
            "dn_path": values["dn_sw_rise"] - values["dn_in_rise"],
            "up_path": values["up_sw_fall"] - values["up_in_rise"],
            "up_path_before_inverter": values["up_gate_rise"] - values["up_in_rise"],
            "ref_path_skew": values["ref_in_rise"] - values["fb_in_rise"],
        }

    # time from the input edge to half the settled current, each source alone, pulsed 1 ns at f_ref
    def turn_on(self, iup, idn):
        times = {}
        for side, level in (("up", iup), ("dn", idn)):
            other = "dn" if side == "up" else "up"
            sign = 1 if side == "up" else -1
            body = self.bias(TRIM_CODE) + f"""
v{side}src {side}src 0 pulse(0 {{vdd}} 2n 50p 50p 1n {T_REF})
v{other}src {other}src 0 0
xd{side} {side}src {side} vddb 0 bench_driver
xd{other} {other}src {other} vddb 0 bench_driver
cwire_up up 0 20f
cwire_dn dn 0 20f
ven en 0 {{vdd}}
vtest up_test 0 0
xcp up dn en up_test icp_cp out vdd 0 cp
vout out 0 {self.vdd / 2}
.tran {T_STEP / 2} 21.5n 0 {T_STEP / 2}
.meas tran edge when v({side})={{vdd/2}} rise=1 td=16.5n
.meas tran settled when i(vout)={sign * 0.5 * level} {"rise" if sign > 0 else "fall"}=1 td=16.5n
"""
            log = self.deck(f"turnon_{side}", f"pump turn-on, {side} source alone", body)
            values = measures(log)
            if "edge" not in values or "settled" not in values:
                raise BenchError(f"turn-on of the {side} source: measure missing")
            times[side] = values["settled"] - values["edge"]
        return times

    def edges(self, fb_delay):
        """Reference through the reference buffer when it exists, feedback from a bench driver."""
        half = T_REF / 2 - 50e-12
        ref_path = ("xrefbuf ref_in ref vdd 0 refbuf\ncwire_refin ref_in 0 100f\n"
                    if self.have_refbuf else "rrefpad ref_in ref 1\n")
        return f"""
vrefsrc refsrc 0 pulse(0 {{vdd}} {T_START} 50p 50p {half} {T_REF})
xdref refsrc refdrv vddb 0 bench_driver
rrefpad refdrv ref_in 50
{ref_path}cwire_ref ref 0 60f
vfbsrc fbsrc 0 pulse(0 {{vdd}} {T_START + fb_delay} 50p 50p {half} {T_REF})
xdfb fbsrc fb vddb 0 bench_driver
cwire_fb fb 0 60f
"""

    # oscillator frequency at one tuning voltage on the 5.8 GHz band
    def vco_point(self, vtune, name):
        body = self.bias(TRIM_CODE, vco=True) + self.band() + f"""
vtune tune 0 {vtune}
xvco tune band2 band1 band0 ivco outp outn vdd 0 vco
cload_p outp 0 30f
cload_n outn 0 30f
* measurement probe only, it loads nothing
eprobe outd 0 outp outn 1
.ic v(outp)={{vdd/2+0.1}} v(outn)={{vdd/2-0.1}}
.tran {T_STEP_VCO} {VCO_RUN} 0 {T_STEP_VCO}
.meas tran span trig v(outd) val=0 rise=10 targ v(outd) val=0 rise=40
"""
        log = self.deck(name, f"VCO at {vtune:.3f} V", body)
        values = measures(log)
        if "span" not in values or not values["span"] > 0:
            raise BenchError(f"{name}: the oscillator gave no 40 cycles")
        return 30 / values["span"]

    def vco_pair(self, low, high, name):
        return self.vco_point(low, f"{name}_low"), self.vco_point(high, f"{name}_high")

    def band(self):
        return "".join(f"vband{2 - index} band{2 - index} 0 {'{vdd}' if bit else 0}\n" for index, bit in enumerate(BAND))

    def kv(self):
        if not self.have_vco:
            self.notes.append("kv_source: default 300 MHz/V, no vco cell in the netlist")
            return KV_DEFAULT_HZ_V, self.vdd / 2, 0
        middle = self.vdd / 2
        f_low, f_high = self.vco_pair(middle - KV_STEP_V, middle + KV_STEP_V, "vco_mid")
        slope = (f_high - f_low) / (2 * KV_STEP_V)
        if not slope > 0:
            raise BenchError(f"VCO gain not positive at vdd/2: {f_low:g} Hz to {f_high:g} Hz")
        f_mid = 0.5 * (f_low + f_high)
        lock = middle + (F_TARGET - f_mid) / slope
        lock = min(max(lock, WINDOW_MARGIN_V + KV_STEP_V), self.vdd - WINDOW_MARGIN_V - KV_STEP_V)
        if abs(lock - middle) > 0.02:
            f_low, f_high = self.vco_pair(lock - KV_STEP_V, lock + KV_STEP_V, "vco_lock")
            slope = (f_high - f_low) / (2 * KV_STEP_V)
            if not slope > 0:
                raise BenchError(f"VCO gain not positive at the lock point {lock:.3f} V")
        self.figures["vco_f_mid_ghz"] = f_mid / 1e9
        self.notes.append("kv_source: VCO transient at two tuning voltages around the lock point")
        return slope, lock, 1

    # PFD, pump and filter around the lock point
    def loop_run(self, name, fb_delay, periods, vlock, write=False):
        # stop between edges, since a breakpoint at the stop time can stall the step control
        t_stop = T_START + periods * T_REF - 1e-9
        if self.have_vco:
            # The oscillator is held still (no tail current) so that its varactors load the tuning
            # line at their bias while the run keeps 2 ps steps instead of 50 a VCO cycle.
            vco = self.band() + """xvco vtune band2 band1 band0 vco_still outp outn vdd 0 vco
cload_p outp 0 30f
cload_n outn 0 30f
"""
        else:
            side = math.sqrt(C_PORT / 1.5e-15) * 1e6
            vco = f"Xcport vtune 0 cap_cmim w={side:.2f}u l={side:.2f}u\n"
        step = T_STEP_LOOP
        t0 = T_START + (periods - (RIPPLE_WINDOW if write else SEARCH_AVERAGE)) * T_REF
        save = ""
        if write:
            save = f"""
.control
set wr_singlescale
set wr_vecnames
run
linearize v(vtune) i(vsense)
wrdata {self.work}/{name}.txt v(vtune) i(vsense)
.endc
"""
        body = self.bias(TRIM_CODE) + self.edges(fb_delay) + vco + f"""
xpfd ref fb up dn vdd 0 pfd
cwire_up up 0 20f
cwire_dn dn 0 20f
ven en 0 {{vdd}}
vtest up_test 0 0
xcp up dn en up_test icp_cp cpout vdd 0 cp
vsense cpout lfin 0
cwire_cpout cpout 0 40f
vpreset preset 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
xlf lfin vtune preset sel1 sel0 vdd 0 lf
cwire_vtune vtune 0 100f
.ic v(lfin)={vlock} v(vtune)={vlock} v(xlf.c2top)={vlock}
.tran {step / 2} {t_stop} 0 {step}
.meas tran charge integ i(vsense) from={t0} to={t_stop}
.meas tran ref_edge when v(ref)={{vdd/2}} rise=last
.meas tran fb_edge when v(fb)={{vdd/2}} rise=last
.meas tran up_width_a trig v(up) val={{vdd/2}} rise=last targ v(up) val={{vdd/2}} fall=last
.meas tran dn_width_a trig v(dn) val={{vdd/2}} rise=last targ v(dn) val={{vdd/2}} fall=last
.meas tran vtune_end find v(vtune) at={t_stop - 1e-12}
""" + save
        log = self.deck(name, f"PFD, pump and filter near lock, fb {fb_delay * 1e12:.1f} ps late", body)
        values = measures(log)
        for key in ("charge", "ref_edge", "fb_edge", "up_width_a", "dn_width_a", "vtune_end"):
            if key not in values:
                raise BenchError(f"{name}: measure {key} missing")
        cycles = RIPPLE_WINDOW if write else SEARCH_AVERAGE
        return {
            "charge_per_cycle": values["charge"] / cycles,
            "offset": values["fb_edge"] - values["ref_edge"],
            "up_width": values["up_width_a"],
            "dn_width": values["dn_width_a"],
            "vtune_end": values["vtune_end"],
            "t_stop": t_stop,
            "t0": t0,
        }

    def ripple(self, t_inv, skew, vlock):
        # the ratioed pump locks with the reference early by 2 t_inv: bracket that and interpolate
        guess = 2 * t_inv + skew
        tried = []
        for index, delay in enumerate((guess - 20e-12, guess + 20e-12)):
            run = self.loop_run(f"lock_search{index}", delay, SEARCH_PERIODS, vlock)
            tried.append((delay, run["charge_per_cycle"]))
        for index in range(2, 3 + SEARCH_STEPS):
            (d1, q1), (d2, q2) = tried[-2], tried[-1]
            if abs(q2) < CHARGE_TOLERANCE:
                delay = d2
                break
            if q1 == q2:
                raise BenchError("net charge does not move with the offset")
            delay = d2 - q2 * (d2 - d1) / (q2 - q1)
            if index == 2 + SEARCH_STEPS:
                break
            run = self.loop_run(f"lock_search{index}", delay, SEARCH_PERIODS, vlock)
            tried.append((delay, run["charge_per_cycle"]))
        final = self.loop_run("lock_ripple", delay, RIPPLE_PERIODS, vlock, write=True)

        data = measure.read_wrdata(self.work / "lock_ripple.txt", ["vtune", "isense"], single_scale=True)
        t, v = data["time"], data["vtune"]
        t1 = min(final["t_stop"], t[-1])
        t0 = t1 - RIPPLE_WINDOW * T_REF
        inside = (t >= t0) & (t <= t1)
        # the residual net charge leaves a ramp, which a locked loop would null: take it out
        slope, intercept = np.polyfit(t[inside] - t0, v[inside], 1)
        flat = v - (slope * (t - t0) + intercept)
        dv = measure.fourier_component(t, flat, F_REF, t0, t1)
        return dv, final, delay, slope

    def run(self):
        points, currents = self.currents()
        delays = self.delays()
        t_inv, t_pfd = delays["t_inv"], delays["t_pfd"]
        target = 2 * t_inv / t_pfd + 1
        labels = ("lo", "mid", "hi")
        errors = []
        for code in CODES:
            for index, label in enumerate(labels):
                iup = currents[code]["iup_a"][index]
                idn = currents[code]["idn_a"][index]
                if not (iup > 0 and idn > 0):
                    raise BenchError(f"code {code} at {points[index]:.2f} V: a pump current is not positive")
                self.figures[f"iup_ua_c{code}_{label}"] = iup * 1e6
                self.figures[f"idn_ua_c{code}_{label}"] = idn * 1e6
                errors.append((idn / iup) / target - 1)
            middle = currents[code]["idn_a"][1] / currents[code]["iup_a"][1]
            self.figures[f"ratio_c{code}_mid"] = middle
            window = [currents[code]["idn_a"][i] / currents[code]["iup_a"][i] / middle - 1 for i in range(3)]
            self.figures[f"ratio_window_pct_c{code}"] = 100 * measure.worst(window)[0]
        self.figures["icp_ua_c24"] = currents[TRIM_CODE]["icp_a"][0] * 1e6
        self.figures["t_inv_ps"] = t_inv * 1e12
        self.figures["t_pfd_ps"] = t_pfd * 1e12
        self.figures["dn_path_ps"] = delays["dn_path"] * 1e12
        self.figures["up_path_ps"] = delays["up_path"] * 1e12
        self.figures["ratio_target"] = target
        turn_on = self.turn_on(currents[TRIM_CODE]["iup_a"][1], currents[TRIM_CODE]["idn_a"][1])
        self.figures["turn_on_up_ps"] = turn_on["up"] * 1e12
        self.figures["turn_on_dn_ps"] = turn_on["dn"] * 1e12
        self.figures["ratio_error_pct"] = 100 * abs(measure.worst(errors)[0])
        r2 = currents[TRIM_CODE]["r2_a"][0]
        self.figures["r2_kohm"] = r2 / 1e3
        self.figures["icp_r2_v"] = currents[TRIM_CODE]["iup_a"][1] * r2

        kv, vlock, measured = self.kv()
        self.figures["kv_mhz_v"] = kv / 1e6
        self.figures["kv_measured"] = measured
        self.figures["vtune_lock_v"] = vlock
        dv, final, delay, slope = self.ripple(t_inv, delays["ref_path_skew"], vlock)
        self.figures["lock_offset_ps"] = final["offset"] * 1e12
        self.figures["fb_delay_ps"] = delay * 1e12
        self.figures["up_width_ps"] = final["up_width"] * 1e12
        self.figures["dn_width_ps"] = final["dn_width"] * 1e12
        self.figures["residual_fc"] = final["charge_per_cycle"] * 1e15
        self.figures["vtune_drift_uv_per_cycle"] = slope * T_REF * 1e6
        self.figures["ripple_uv"] = dv * 1e6
        self.figures["spur_dbc"] = measure.spur_dbc(kv, dv, F_REF)


def main(argv=None):
    parser = spice.add_arguments(argparse.ArgumentParser(description=__doc__))
    args = parser.parse_args(argv)
    try:
        env = spice.environment(args)
        spice.prepare_run_dir(env.workdir)
        bench = Bench(env)
        bench.run()
    except (BenchError, spice.NgspiceError, spice.SetupError, ValueError, OSError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1
    for note in bench.notes:
        print(note)
    for name, value in bench.figures.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
