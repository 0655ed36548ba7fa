#!/usr/bin/env python3
"""Closed loop on transistors at 5.8 GHz, started near lock with the reference 100 ps late."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hushspur import measure, spice  # noqa: E402

F_REF = 200e6
N_DIV = 29
F_TARGET = N_DIV * F_REF
BAND = (1, 0, 0)
ICP_CODE = 24
LATE_S = 100e-12
T_STEP_MAX = 3.4e-12
RUN_S = 0.8e-6
PRE_S = 14e-9
FIRST_FB_AFTER_S = 8e-9
VCO_WINDOW_S = (5e-9, 12e-9)

DECK = """hushspur closed loop, {title}
.include {header}
.include {netlist}
.include {root}/analog/pll_core.spice
.include {root}/benches/driver.spice
.include {root}/benches/mixer_load.spice

vdd vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}
vmix vmix 0 0.6

* reference: 50 ps edges, held low until its first edge
vrefsrc refsrc 0 pulse(0 {{vdd}} {t_ref_in} 50p 50p {half_ref} {period_ref})
xdref refsrc refdrv vddb 0 bench_driver
cwire_refin refdrv 0 100f
rrefpad refdrv ref_in 50

* controls from the logic
vcpen cpensrc 0 pwl(0 0 {t_en} 0 {t_en_end} {{vdd}})
xdcpen cpensrc cp_en vddb 0 bench_driver
{controls}

xcore ref_in rst_n cp_en up_test lf_preset vpreset_sel1 vpreset_sel0
+ band2 band1 band0 icp_code5 icp_code4 icp_code3 icp_code2 icp_code1 icp_code0 s
+ fc_gate fc_clear q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ clk100 fb_cnt lo_p lo_n mon_early mon_late lock_early lock_late vdd 0 pll_core

* mixer load on each LO output
xmixp lo_p vmix mixer_load
xmixn lo_n vmix mixer_load
cload_clk100 clk100 0 50f
cload_fbcnt fb_cnt 0 20f

* tuning line preset near lock, oscillator kicked
.ic v(xcore.cpout)={vpre} v(xcore.vtune)={vpre} {c2_ic}
+ v(xcore.outp)={{vdd/2+0.1}} v(xcore.outn)={{vdd/2-0.1}}

.control
set num_threads=1
option method=trap
save v(xcore.ref) v(xcore.fb) v(xcore.outp) v(xcore.outn) v(xcore.vtune) i(vdd)
tran 1p {t_stop} 0 {t_max}
wrdata {data} v(xcore.ref) v(xcore.fb) v(xcore.outp) v(xcore.outn) v(xcore.vtune) i(vdd)
.endc
.end
"""

COLUMNS = ["ref", "fb", "outp", "outn", "vtune", "idd"]


def controls():
    """Static inputs, each from a driver as a logic output would be."""
    code = [(ICP_CODE >> bit) & 1 for bit in range(5, -1, -1)]
    levels = {
        "rst_n": 1, "up_test": 0, "lf_preset": 0, "vpreset_sel1": 0, "vpreset_sel0": 0,
        "band2": BAND[0], "band1": BAND[1], "band0": BAND[2], "s": 1,
        "fc_gate": 0, "fc_clear": 1,
    }
    levels.update({f"icp_code{5 - index}": bit for index, bit in enumerate(code)})
    lines = []
    for name, level in levels.items():
        # the driver inverts twice, so its input sits at the wanted level
        source = "vddb" if level else "0"
        lines.append(f"xd{name} {source} {name} vddb 0 bench_driver")
    return "\n".join(lines)


def c2_node_ic(vpre):
    node = spice.lf_c2_node()
    return f"v(xcore.xlf.{node})={vpre}" if node else ""


def write_deck(env, name, title, vpre, t_stop, t_ref_in, t_en):
    data = f"{name}.txt"
    text = DECK.format(
        title=title, header=env.header, netlist=env.netlist, root=ROOT,
        t_ref_in=f"{t_ref_in:.6e}", half_ref=f"{0.5 / F_REF - 50e-12:.6e}",
        period_ref=f"{1 / F_REF:.6e}", t_en=f"{t_en:.6e}", t_en_end=f"{t_en + 50e-12:.6e}",
        controls=controls(), vpre=f"{vpre:.5f}", c2_ic=c2_node_ic(vpre),
        t_stop=f"{t_stop:.6e}", t_max=f"{T_STEP_MAX:.3e}", data=data,
    )
    deck = env.workdir / f"{name}.spice"
    deck.write_text(text)
    return deck, env.workdir / data


def simulate(env, name, title, vpre, t_stop, t_ref_in, t_en):
    deck, data = write_deck(env, name, title, vpre, t_stop, t_ref_in, t_en)
    spice.run_ngspice(deck, env.workdir, env.workdir / f"{name}.log")
    return measure.read_wrdata(data, COLUMNS)


def vco_edges(wave):
    return measure.crossings(wave["time"], wave["outp"] - wave["outn"], 0.0, "rise")


def open_loop(env, vpre, tag):
    """Pump tristated, tuning line held: the loaded oscillator's frequency and the feedback edges."""
    wave = simulate(env, f"open_{tag}", f"open loop at vtune {vpre:.3f} V", vpre,
                    PRE_S, 1e-9, 1.0)
    edges = vco_edges(wave)
    frequency = measure.mean_frequency(edges, *VCO_WINDOW_S)
    return frequency, wave


def find_lock_voltage(env, vdd):
    """Secant search on the loaded oscillator for the tuning voltage of 5.8 GHz."""
    points = []
    for vpre in (0.45 * vdd, 0.55 * vdd):
        frequency, wave = open_loop(env, vpre, f"{len(points)}")
        points.append((vpre, frequency))
    for attempt in range(4):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            raise RuntimeError("oscillator frequency does not move with the tuning voltage")
        vnext = v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0)
        if not 0.2 <= vnext <= vdd - 0.2:
            raise RuntimeError(f"5.8 GHz needs vtune {vnext:.3f} V, outside the window")
        frequency, wave = open_loop(env, vnext, f"{len(points)}")
        points.append((vnext, frequency))
        if abs(frequency - F_TARGET) / F_TARGET < 1e-3:
            break
    (v0, f0), (v1, f1) = points[-2], points[-1]
    kv = (f1 - f0) / (v1 - v0)
    return points[-1][0], points[-1][1], kv, wave


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    spice.add_arguments(parser)
    args = parser.parse_args()
    env = spice.environment(args)
    vdd = env.vdd

    # lock point of the loaded oscillator
    vlock, f_open, kv, wave = find_lock_voltage(env, vdd)
    ref_pfd = measure.crossings(wave["time"], wave["ref"], vdd / 2, "rise")
    refbuf_delay = ref_pfd[0] - (1e-9 + 25e-12)
    fb_open = measure.crossings(wave["time"], wave["fb"], vdd / 2, "rise")
    fb_first = fb_open[fb_open > FIRST_FB_AFTER_S][0]
    print(f"vlock_v = {vlock:.4f}")
    print(f"f_open_ghz = {f_open / 1e9:.6f}")
    print(f"kv_mhz_v = {kv / 1e6:.1f}")

    # closed loop, reference first edge 100 ps after the feedback edge
    t_ref_in = fb_first + LATE_S - refbuf_delay - 25e-12
    t_en = t_ref_in + 1.5e-9
    t_stop = t_ref_in + RUN_S
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wave = simulate(env, "closed", "closed loop at 5.8 GHz", vlock, t_stop, t_ref_in, t_en)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    time = wave["time"]
    ref_edges = measure.crossings(time, wave["ref"], vdd / 2, "rise")
    fb_edges = measure.crossings(time, wave["fb"], vdd / 2, "rise")
    offsets = measure.edge_offsets(ref_edges, fb_edges)
    wander = measure.lock_wander_ps(offsets, last=10)
    step = measure.step_ps(offsets, last=10)
    edges = vco_edges(wave)
    ppm = measure.freq_error_ppm(edges, N_DIV, F_REF, window=(ref_edges[-11], ref_edges[-1]))
    locked = (time >= ref_edges[-21]) & (time <= ref_edges[-1])
    power = -vdd * np.trapezoid(wave["idd"][locked], time[locked]) / (time[locked][-1] - time[locked][0])

    np.savetxt(env.workdir / "offsets.csv",
               np.column_stack([ref_edges[:len(offsets)], offsets]),
               delimiter=",", header="ref_edge_s,offset_s", comments="")
    print(f"first_offset_ps = {offsets[0] / 1e-12:.2f}")
    print(f"locked_offset_ps = {np.mean(offsets[-10:]) / 1e-12:.2f}")
    print(f"lock_wander_ps = {wander:.3f}")
    print(f"freq_error_signed_ppm = {ppm:.3f}")
    print(f"freq_error_ppm = {abs(ppm):.3f}")
    print(f"step_ps = {step:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_s = {cpu_s:.1f}")
    print(f"cpu_s_per_us = {cpu_s / (RUN_S / 1e-6):.1f}")


if __name__ == "__main__":
    main()
