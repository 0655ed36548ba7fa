#!/usr/bin/env python3
"""Noise keys of the loop model at typical: oscillator phase noise, pump noise current, reference floor."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hushspur import measure, noise, spice  # noqa: E402

F_REF = 200e6
T_REF = 1 / F_REF
F_TARGET = 29 * F_REF
ICP_CODE_TYPICAL = 24

# oscillator kicks: two runs, kicked with +q and -q at the same instants
KICKS = 20
KICK_CYCLES = 5
SETTLE_CYCLES = 8
TAIL_CYCLES = 20
PHASE_STRIDE = 7
KICK_CHARGE = 20e-15
KICK_WIDTH = 2e-12
STEPS_PER_CYCLE = 80
SKIP_CYCLES = 1.0
ISF_HARMONICS = 5

# frozen points of the cycle for .noise
FROZEN_POINTS = 16
OFFSETS_HZ = np.logspace(4, 8, 17)
FROZEN_SWEEP = "dec 5 1k 100G"

# lock point search, for hand runs without a band and tuning voltage
SEARCH_STEP = 3.4e-12
SEARCH_STOP = 3e-9
SEARCH_WINDOW = (1.2e-9, 3e-9)
SEARCH_ITERATIONS = 4

# pump
PUMP_SWEEP = "dec 10 1k 50G"
CORNER_FIT_HZ = (1e3, 20e6)

# reference buffer: kicks from the source edge's midpoint onwards
REF_KICKS = 10
REF_WINDOW = (120e-12, 40e-12)
# wide and small enough that no kick turns an edge back
REF_KICK_CHARGE = {"mid": 0.5e-15, "ref": 2e-15}
REF_KICK_WIDTH = 5e-12
REF_EDGE_LEAD = 2e-9
REF_NOISE_SWEEP = "dec 1 1G 10G"

OSCILLATOR = """.include {header}
.include {netlist}
.include {root}/benches/driver.spice
.include {root}/benches/mixer_load.spice

vdd vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}

* static logic levels for band, pump code and modulus
xdhigh vddb high vddb 0 bench_driver
xdlow 0 low vddb 0 bench_driver

* bias block; icp is sunk by a diode, since the pump is not in this deck
xbias {code} icp ivco ipresc ilobuf vdd 0 bias
* the loop bench's fit deck sinks icp the same way
xicpload icp icp 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* oscillator at its 5.8 GHz point, tuning line stiff
vtune vtune 0 {vtune:.5f}
xvco vtune {band} ivco outp outn vdd 0 vco

* next stages: prescaler held at divide by 4, LO buffer with its mixer loads
xpresc outp outn low ipresc pclk vdd 0 presc
cload_counters pclk 0 15f
xlobuf outp outn lo_p lo_n ilobuf vdd 0 lobuf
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
"""

# a legal prescaler state, since its latch ring has no DC solution of its own
PRESCALER_STATE = " ".join(f"v(xpresc.{latch}p)={{vdd}} v(xpresc.{latch}n)={{vdd-0.45}}"
                           for latch in ("m1", "q1", "m2", "q2", "m3", "q3"))

SEARCH_DECK = """hushspur oscillator frequency, band {band_number}, vtune {vtune:.4f} V
{oscillator}
.ic v(outp)={{vdd/2+0.1}} v(outn)={{vdd/2-0.1}} {state}
.control
set num_threads=1
option method=trap rshunt=1e9 gmin=1e-11 itl1=400 itl2=400
save v(outp) v(outn)
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata {data} v(outp) v(outn)
.endc
.end
"""

KICK_DECK = """hushspur oscillator impulse sensitivity, kicks of {sign} {charge:.3e} C
{oscillator}
ikick_p 0 outp pwl(
{kicks_p})
ikick_n 0 outn pwl(
{kicks_n})
.ic v(outp)={{vdd/2+0.1}} v(outn)={{vdd/2-0.1}} {state}
.control
set num_threads=1
option method=trap rshunt=1e9 gmin=1e-11 itl1=400 itl2=400
save v(outp) v(outn)
tran {step:.4e} {stop:.5e} 0 {step:.4e}
wrdata {data} v(outp) v(outn)
.endc
.end
"""

# KLU gives wrong .noise results, so the default solver is set explicitly. The operating point with
# held nodes never converges by plain Newton steps, so noopiter goes to gmin stepping at once.
FROZEN_DECK = """hushspur oscillator noise at frozen points of its cycle
{oscillator}
vforce_p outp 0 dc {vdd_half} ac 1
vforce_n outn 0 dc {vdd_half}
hdiff_p sense_diff diff_mid vforce_p 1
hdiff_n diff_mid 0 vforce_n -1
hcommon_p sense_common common_mid vforce_p 0.5
hcommon_n common_mid 0 vforce_n 0.5
.nodeset {state}
.control
set num_threads=1
option sparse noopiter
{points}
.endc
.end
"""

FROZEN_POINT = """alter vforce_p dc = {vp:.6f}
alter vforce_n dc = {vn:.6f}
noise v(sense_diff) vforce_p {sweep}
setplot noise1
wrdata {stem}_diff.txt onoise_spectrum
destroy all
noise v(sense_common) vforce_p {sweep}
setplot noise1
wrdata {stem}_common.txt onoise_spectrum
destroy all
"""

PUMP_DECK = """hushspur pump output noise in its frozen switch states
.include {header}
.include {netlist}
.include {root}/benches/driver.spice

vdd vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}

* static logic levels for the pump code, enable and test input
xdhigh vddb high vddb 0 bench_driver
xdlow 0 low vddb 0 bench_driver

* bias block at the code
xbias {code} icp ivco ipresc ilobuf vdd 0 bias
* other tails sunk by diodes of the oscillator tail's input size
xsink_vco ivco ivco 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xsink_presc ipresc ipresc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xsink_lobuf ilobuf ilobuf 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* UP and DN held by drivers as the PFD would hold them
vup up_src 0 dc 0
vdn dn_src 0 dc 0
xdup up_src up vddb 0 bench_driver
xddn dn_src dn vddb 0 bench_driver
xcp up dn high low icp out vdd 0 cp

* output held at the lock point; the sense node reads its current
vhold out 0 dc {vlock:.5f} ac 1
hsense sense 0 vhold 1

* estimated wire loads
cwire_up up 0 20f
cwire_dn dn 0 20f
cwire_icp icp 0 100f
.control
set num_threads=1
option sparse
{states}
.endc
.end
"""

PUMP_STATE = """alter vup dc = {up}
alter vdn dc = {dn}
noise v(sense) vhold {sweep}
setplot noise1
wrdata pump_{name}.txt onoise_spectrum
destroy all
"""

# buffer with its source path and next stages; the edge runs hold two copies
REFERENCE_PATH = """.subckt reference_path ref_src vdd vddb
xdref ref_src ref_drv vddb 0 bench_driver
cwire_refin ref_drv 0 100f
rrefpad ref_drv ref_in 50
xrefbuf ref_in ref vdd 0 refbuf

* next stages: PFD with its feedback input low, reference divider out of reset
xdhigh vddb high vddb 0 bench_driver
xdfb 0 fb vddb 0 bench_driver
xpfd ref fb up dn vdd 0 pfd
xrefdiv2 ref clk100 high vdd 0 refdiv2
* pump and monitor inputs
cload_up up 0 20f
cload_dn dn 0 20f
cload_clk100 clk100 0 50f

* estimated wire loads
cwire_ref ref 0 60f
cwire_fb fb 0 60f
.ends reference_path
"""

# Both copies share one time grid, so the solver's own timing error cancels in their difference.
# The source falls slowly because only rising edges are measured and a slow fall takes fewer steps.
REF_KICK_DECK = """hushspur reference buffer edge sensitivity, kicks of both signs
.include {header}
.include {netlist}
.include {root}/benches/driver.spice
{path}
vdd vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}

* 200 MHz source with 50 ps rising edges
vrefsrc ref_src 0 pulse(0 {{vdd}} {first:.6e} 50p 1n {high:.6e} {period:.6e})
xplus ref_src vdd vddb reference_path
xminus ref_src vdd vddb reference_path

ikick_plus_mid 0 xplus.xrefbuf.mid pwl(
{plus_mid})
ikick_plus_ref 0 xplus.ref pwl(
{plus_ref})
ikick_minus_mid 0 xminus.xrefbuf.mid pwl(
{minus_mid})
ikick_minus_ref 0 xminus.ref pwl(
{minus_ref})
.control
set num_threads=1
option method=trap
save v(xplus.ref) v(xminus.ref) v(xplus.xrefbuf.mid) v(xplus.ref_in)
tran 0.1p {stop:.5e} 0 200p
wrdata {data} v(xplus.ref) v(xminus.ref) v(xplus.xrefbuf.mid) v(xplus.ref_in)
.endc
.end
"""

# Each point weighs the two nodes' noise currents by their edge sensitivities, so that their
# correlation is kept.
REF_FROZEN_DECK = """hushspur reference buffer noise at frozen points of its edge
.include {header}
.include {netlist}
.include {root}/benches/driver.spice

vdd vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}

* buffer input and both of its nodes held
vforce_in ref_in 0 dc 0 ac 1
xrefbuf ref_in ref vdd 0 refbuf
vforce_mid xrefbuf.mid 0 dc 0
vforce_ref ref 0 dc 0
hsense_mid sense sense_part vforce_mid 1
hsense_ref sense_part 0 vforce_ref 1

* next stages as in the edge runs
xdhigh vddb high vddb 0 bench_driver
xdfb 0 fb vddb 0 bench_driver
xpfd ref fb up dn vdd 0 pfd
xrefdiv2 ref clk100 high vdd 0 refdiv2
cload_up up 0 20f
cload_dn dn 0 20f
cload_clk100 clk100 0 50f
cwire_ref ref 0 60f
cwire_fb fb 0 60f
.control
set num_threads=1
option sparse noopiter
{points}
.endc
.end
"""

REF_FROZEN_POINT = """alter vforce_in dc = {v_in:.6f}
alter vforce_mid dc = {v_mid:.6f}
alter vforce_ref dc = {v_ref:.6f}
alter hsense_mid gain = {h_mid:.6e}
alter hsense_ref gain = {h_ref:.6e}
noise v(sense) vforce_in {sweep}
setplot noise1
wrdata ref_frozen_{index:02d}.txt onoise_spectrum
destroy all
"""


def code_pins(code):
    return " ".join("high" if (code >> bit) & 1 else "low" for bit in range(5, -1, -1))


def band_pins(band):
    return " ".join("high" if (band >> bit) & 1 else "low" for bit in range(2, -1, -1))


def pwl_text(points):
    """PWL pairs, four to a continuation line."""
    pairs = [f"{time:.6e} {value:.6e}" for time, value in points]
    return "\n".join("+ " + " ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4))


def triangle_pulses(times, charge, width):
    """PWL corners of triangular current pulses, each carrying `charge`, centred on `times`."""
    points = [(0.0, 0.0)]
    peak = 2 * charge / width
    for time, sign in times:
        points += [(time - width / 2, 0.0), (time, sign * peak), (time + width / 2, 0.0)]
    return points


def first_crossings(time, value, level, starts, span):
    """The first rising crossing after each start, which must come within span."""
    found = measure.crossings(time, value, level, "rise")
    index = np.searchsorted(found, starts)
    if np.any(index >= found.size) or np.any(found[np.minimum(index, found.size - 1)] > starts + span):
        raise RuntimeError("an input edge gave no output edge")
    return found[index]


def spectrum(path):
    data = measure.read_wrdata(path, ["density"], scale="frequency")
    density = data["density"] ** 2
    if np.any(density <= 0):
        raise RuntimeError(f"{path}: zero or negative noise density")
    return data["frequency"], density


class NoiseBench:
    def __init__(self, env):
        self.env = env
        self.vdd = env.vdd
        self.work = env.workdir

    def run(self, name, text):
        deck = self.work / f"{name}.spice"
        deck.write_text(text)
        return spice.run_ngspice(deck, self.work, self.work / f"{name}.log")

    def files(self):
        return dict(header=self.env.header, netlist=self.env.netlist, root=ROOT)

    def oscillator(self, band, vtune, code):
        return OSCILLATOR.format(**self.files(), code=code_pins(code), band=band_pins(band), vtune=vtune)

    # oscillator frequency for the lock point search
    def frequency(self, band, vtune, code):
        name = f"search_b{band}_{vtune:.4f}"
        self.run(name, SEARCH_DECK.format(
            oscillator=self.oscillator(band, vtune, code), band_number=band, vtune=vtune,
            state=PRESCALER_STATE, step=SEARCH_STEP, stop=SEARCH_STOP, data=f"{name}.txt"))
        wave = measure.read_wrdata(self.work / f"{name}.txt", ["outp", "outn"])
        edges = measure.crossings(wave["time"], wave["outp"] - wave["outn"], 0.0, "rise")
        edges = edges[(edges >= SEARCH_WINDOW[0]) & (edges <= SEARCH_WINDOW[1])]
        if edges.size < 5:
            raise RuntimeError(f"{name}: the oscillator gave {edges.size} cycles in the window")
        return (edges.size - 1) / (edges[-1] - edges[0])

    def lock_point(self, code):
        """Band holding 5.8 GHz nearest the middle of the window, and its tuning voltage."""
        middle = self.vdd / 2
        f4 = self.frequency(4, middle, code)
        f3 = self.frequency(3, middle, code)
        spacing = f3 - f4
        if spacing <= 0:
            raise RuntimeError("band 3 does not lie above band 4")
        band = int(np.clip(4 - round((F_TARGET - f4) / spacing), 0, 7))
        known = {4: f4, 3: f3}
        points = [(middle, known[band] if band in known else self.frequency(band, middle, code))]
        vtune = middle + 0.05 if points[0][1] < F_TARGET else middle - 0.05
        for _ in range(SEARCH_ITERATIONS):
            vtune = float(np.clip(vtune, 0.3, self.vdd - 0.3))
            points.append((vtune, self.frequency(band, vtune, code)))
            (v0, f0), (v1, f1) = points[-2], points[-1]
            if abs(f1 - F_TARGET) < 1e-4 * F_TARGET or f1 == f0:
                break
            vtune = v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0)
        if abs(points[-1][1] - F_TARGET) > 2e-3 * F_TARGET:
            raise RuntimeError(f"band {band} does not reach 5.8 GHz inside the tuning window")
        return band, points[-1][0]

    # impulse sensitivity
    def kick_runs(self, band, vtune, code):
        period = 1 / F_TARGET
        times, nodes = [], []
        for k in range(KICKS):
            # outp and outn take turns; an outn kick at phase x is an outp kick at x + 0.5. The
            # phases are visited out of order, so that no kick's step looks like the slow tail.
            node = "p" if k % 2 == 0 else "n"
            mapped = ((PHASE_STRIDE * k) % KICKS + 0.5) / KICKS
            phase = mapped if node == "p" else (mapped - 0.5) % 1.0
            times.append((SETTLE_CYCLES + k * KICK_CYCLES + phase) * period)
            nodes.append(node)
        stop = (SETTLE_CYCLES + KICKS * KICK_CYCLES + TAIL_CYCLES) * period
        runs = {}
        for sign, name in ((1, "kick_plus"), (-1, "kick_minus")):
            text = KICK_DECK.format(
                oscillator=self.oscillator(band, vtune, code), sign="+" if sign > 0 else "-",
                charge=KICK_CHARGE, state=PRESCALER_STATE, step=period / STEPS_PER_CYCLE, stop=stop,
                kicks_p=pwl_text(triangle_pulses([(t, sign) for t, n in zip(times, nodes) if n == "p"],
                                                 KICK_CHARGE, KICK_WIDTH)),
                kicks_n=pwl_text(triangle_pulses([(t, sign) for t, n in zip(times, nodes) if n == "n"],
                                                 KICK_CHARGE, KICK_WIDTH)),
                data=f"{name}.txt")
            self.run(name, text)
            runs[name] = measure.read_wrdata(self.work / f"{name}.txt", ["outp", "outn"])
        return np.array(times), np.array(nodes), runs["kick_plus"], runs["kick_minus"]

    def impulse_sensitivity(self, band, vtune, code):
        kick_times, nodes, plus, minus = self.kick_runs(band, vtune, code)
        edges = {}
        for name, wave in (("plus", plus), ("minus", minus)):
            vd = wave["outp"] - wave["outn"]
            rise = measure.crossings(wave["time"], vd, 0.0, "rise")
            fall = measure.crossings(wave["time"], vd, 0.0, "fall")
            edges[name] = (rise, np.sort(np.concatenate([rise, fall])))
        period = np.median(np.diff(edges["plus"][0]))
        rise_plus, rise_minus = noise.pair_crossings(edges["plus"][0], edges["minus"][0], period)
        all_plus, all_minus = noise.pair_crossings(edges["plus"][1], edges["minus"][1], period)

        # The runs differ only in the kicks' sign, so the oscillator's own slow settling cancels.
        times, shifts = noise.phase_shifts(all_plus, all_minus, rise_plus)
        before = times < kick_times[0]
        if np.max(np.abs(shifts[before])) > 1e-6:
            raise RuntimeError("the two kick runs differ before the first kick")

        phases = noise.kick_phases(kick_times, (rise_plus + rise_minus) / 2)
        phases_p = np.where(nodes == "p", phases, (phases + 0.5) % 1.0)
        fit = noise.fit_kick_response(times, shifts, kick_times, phases_p, SKIP_CYCLES * period, period,
                                      guard=KICK_WIDTH)
        fast_p, residual = noise.fourier_fit(phases_p, fit["delta"] / KICK_CHARGE, ISF_HARMONICS)

        # tank charge swing, from the differential step right after each kick
        steps = []
        for time in kick_times:
            after = time + KICK_WIDTH / 2
            before_kick = time - KICK_WIDTH / 2
            difference = [np.interp(t, plus["time"], plus["outp"] - plus["outn"])
                          - np.interp(t, minus["time"], minus["outp"] - minus["outn"]) for t in (before_kick, after)]
            steps.append(abs(difference[1] - difference[0]) / 2)
        c_diff = KICK_CHARGE / (2 * np.mean(steps))

        # one cycle just before the middle kick, averaged over both runs, for the frozen points
        middle = kick_times[KICKS // 2]
        cycle = {}
        for name, wave, rise in (("plus", plus, rise_plus), ("minus", minus, rise_minus)):
            start = rise[np.searchsorted(rise, middle) - 2]
            length = rise[np.searchsorted(rise, start) + 1] - start
            grid = start + length * np.arange(FROZEN_POINTS) / FROZEN_POINTS
            fine = start + length * np.linspace(0, 1, 400)
            cycle[name] = (np.interp(grid, wave["time"], wave["outp"]), np.interp(grid, wave["time"], wave["outn"]),
                           np.max(np.abs(np.interp(fine, wave["time"], wave["outp"] - wave["outn"]))))
        outp = (cycle["plus"][0] + cycle["minus"][0]) / 2
        outn = (cycle["plus"][1] + cycle["minus"][1]) / 2
        amplitude = (cycle["plus"][2] + cycle["minus"][2]) / 2

        return dict(f0=1 / period, fast_p=fast_p, slow=fit["slow"] / KICK_CHARGE, tau_slow=fit["tau_slow"],
                    tau_fast=fit["tau_fast"], fit_residual=fit["residual"] / KICK_CHARGE,
                    fourier_residual=residual, samples=(phases_p, fit["delta"] / KICK_CHARGE),
                    c_diff=c_diff, amplitude=amplitude, outp=outp, outn=outn)

    # device noise at frozen points
    def frozen_noise(self, band, vtune, code, isf):
        points = "".join(FROZEN_POINT.format(vp=vp, vn=vn, sweep=FROZEN_SWEEP, stem=f"frozen_{j:02d}")
                         for j, (vp, vn) in enumerate(zip(isf["outp"], isf["outn"])))
        self.run("frozen", FROZEN_DECK.format(oscillator=self.oscillator(band, vtune, code), vdd_half=self.vdd / 2,
                                              state=PRESCALER_STATE, points=points))
        spectra = {"diff": [], "common": []}
        frequencies = None
        for j in range(FROZEN_POINTS):
            for kind in spectra:
                f, density = spectrum(self.work / f"frozen_{j:02d}_{kind}.txt")
                if frequencies is not None and not np.array_equal(f, frequencies):
                    raise RuntimeError("the frozen sweeps differ in frequency")
                frequencies = f
                spectra[kind].append(density)
        return frequencies, {kind: np.array(rows) for kind, rows in spectra.items()}

    def oscillator_noise(self, band, vtune, code):
        isf = self.impulse_sensitivity(band, vtune, code)
        frequencies, spectra = self.frozen_noise(band, vtune, code, isf)

        # outp's sensitivity and, by the pair's symmetry, outn's half a cycle later
        x = np.arange(FROZEN_POINTS) / FROZEN_POINTS
        h_p = noise.fourier_value(isf["fast_p"], x)
        h_n = noise.fourier_value(isf["fast_p"], x + 0.5)
        s0, s1c, s1s = isf["slow"]
        slow_p = s0 + s1c * np.cos(2 * np.pi * x) + s1s * np.sin(2 * np.pi * x)
        slow_n = s0 - s1c * np.cos(2 * np.pi * x) - s1s * np.sin(2 * np.pi * x)
        sources = {
            "diff": (spectra["diff"], (h_p - h_n) / 2, (slow_p - slow_n) / 2, isf["tau_slow"]),
            "common": (spectra["common"], h_p + h_n, slow_p + slow_n, isf["tau_slow"]),
        }
        dbc, shares = noise.oscillator_phase_noise(OFFSETS_HZ, isf["f0"], x, frequencies, sources)

        # normalized to the tank's differential charge swing; a DC current into both nodes moves the
        # frequency by the common sensitivity's mean, its slow part included
        gamma = (h_p - h_n) * isf["c_diff"] * isf["amplitude"]
        pushing = (np.mean(h_p + h_n) + np.mean(slow_p + slow_n)) / (2 * np.pi)
        isf.update(dbc=dbc, shares=shares, gamma_rms=float(np.sqrt(np.mean(gamma ** 2))),
                   common_pushing=float(pushing), frequencies=frequencies, spectra=spectra)
        return isf

    # pump
    def pump_noise(self, code, vlock, t_pfd, t_inv):
        states = (("up", 1, 0), ("dn", 0, 1), ("both", 1, 1), ("off", 0, 0))
        text = PUMP_DECK.format(**self.files(), code=code_pins(code), vlock=vlock, states="".join(
            PUMP_STATE.format(name=name, up=up * self.vdd, dn=dn * self.vdd, sweep=PUMP_SWEEP)
            for name, up, dn in states))
        self.run("pump", text)
        spectra, frequencies = {}, None
        for name, _, _ in states:
            f, density = spectrum(self.work / f"pump_{name}.txt")
            if frequencies is not None and not np.array_equal(f, frequencies):
                raise RuntimeError("the pump sweeps differ in frequency")
            frequencies, spectra[name] = f, density
        offsets = frequencies[(frequencies >= CORNER_FIT_HZ[0]) & (frequencies <= CORNER_FIT_HZ[1])]
        gated = noise.gated_pump_noise(offsets, frequencies, spectra, t_pfd + 2 * t_inv, t_pfd, T_REF)
        white, corner, error_db = noise.white_and_corner(offsets, gated)
        return dict(white=white, corner=corner, fit_error_db=error_db, offsets=offsets, gated=gated,
                    spectra=spectra, frequencies=frequencies)

    # reference buffer
    def edge_runs(self, name, stop, kicks):
        sides = {}
        for side, sign in (("plus", 1), ("minus", -1)):
            for node in ("mid", "ref"):
                sides[f"{side}_{node}"] = pwl_text(triangle_pulses(
                    [(t, sign) for t in kicks.get(node, [])], REF_KICK_CHARGE[node], REF_KICK_WIDTH))
        text = REF_KICK_DECK.format(**self.files(), path=REFERENCE_PATH, first=REF_EDGE_LEAD - 25e-12,
                                    high=T_REF / 2 - 1.05e-9, period=T_REF, stop=stop, data=f"{name}.txt", **sides)
        self.run(name, text)
        return measure.read_wrdata(self.work / f"{name}.txt", ["plus", "minus", "mid", "ref_in"])

    def reference_floor(self):
        level = self.vdd / 2

        # kick window: from before the buffer's input moves to past its output's crossing
        wave = self.edge_runs("ref_edge", REF_EDGE_LEAD + 1e-9, {})
        edge_in = measure.crossings(wave["time"], wave["ref_in"], level, "rise")
        edge_out = measure.crossings(wave["time"], wave["plus"], level, "rise")
        if edge_in.size != 1 or edge_out.size != 1 or edge_out[0] <= edge_in[0]:
            raise RuntimeError("the buffer's first edge was not found")
        offsets = np.linspace(edge_in[0] - REF_WINDOW[0], edge_out[0] + REF_WINDOW[1], REF_KICKS) - REF_EDGE_LEAD

        # edge 0 stays unkicked for the frozen points; then the buffer's inner node, then its output
        count = offsets.size
        source_edges = REF_EDGE_LEAD + T_REF * np.arange(2 * count + 1)
        kicks = {"mid": source_edges[1:count + 1] + offsets, "ref": source_edges[count + 1:] + offsets}
        wave = self.edge_runs("ref_kicks", source_edges[-1] + T_REF / 2, kicks)
        plus, minus = (first_crossings(wave["time"], wave[copy], level, source_edges, T_REF / 2)
                       for copy in ("plus", "minus"))
        shift = (plus - minus) / 2
        sensitivity = {"mid": shift[1:count + 1] / REF_KICK_CHARGE["mid"],
                       "ref": shift[count + 1:] / REF_KICK_CHARGE["ref"]}
        for node, values in sensitivity.items():
            peak = np.max(np.abs(values))
            if peak == 0 or max(abs(values[0]), abs(values[-1])) > 0.1 * peak:
                raise RuntimeError(f"the kick window does not cover the {node} node's sensitivity")

        # frozen points on the unkicked first edge
        frozen_times = source_edges[0] + offsets
        levels = [np.interp(frozen_times, wave["time"], wave[key]) for key in ("ref_in", "mid", "plus")]
        points = "".join(REF_FROZEN_POINT.format(index=j, v_in=v_in, v_mid=v_mid, v_ref=v_ref, h_mid=h_mid,
                                                 h_ref=h_ref, sweep=REF_NOISE_SWEEP)
                         for j, (v_in, v_mid, v_ref, h_mid, h_ref)
                         in enumerate(zip(*levels, sensitivity["mid"], sensitivity["ref"])))
        self.run("ref_frozen", REF_FROZEN_DECK.format(**self.files(), points=points))
        # thermal floor, above the flicker corner
        weighted = np.array([spectrum(self.work / f"ref_frozen_{j:02d}.txt")[1].min() for j in range(count)])
        sigma = np.sqrt(noise.timing_variance(offsets, weighted))
        return dict(sigma=sigma, dbc=noise.edge_floor_dbc(sigma, F_REF), offsets=offsets,
                    sensitivity=sensitivity, weighted=weighted)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def model_keys(env, t_pfd, t_inv, band=None, vtune=None, icp_code=ICP_CODE_TYPICAL, report=print):
    """The model's noise keys, {name: [values]}, measured at the environment's corner (typical).

    t_pfd and t_inv come from the pump bench's fits (s); band and vtune are the 5.8 GHz lock point,
    searched here when not given. Figures go to `report`, one 'name = value' a line.
    """
    start = cpu_seconds()
    stage = [start]

    def lap(name):
        now = cpu_seconds()
        report(f"cpu_noise_{name}_s = {now - stage[0]:.1f}")
        stage[0] = now

    bench = NoiseBench(env)
    if band is None or vtune is None:
        band, vtune = bench.lock_point(icp_code)
        lap("search")
    report(f"noise_band = {band}")
    report(f"noise_vtune_v = {vtune:.4f}")

    osc = bench.oscillator_noise(band, vtune, icp_code)
    report(f"noise_f0_ghz = {osc['f0'] / 1e9:.4f}")
    report(f"isf_rms = {osc['gamma_rms']:.4f}")
    report(f"isf_fit_residual_rad_per_fc = {osc['fit_residual'] * 1e-15:.3e}")
    report(f"isf_fourier_residual_rad_per_fc = {osc['fourier_residual'] * 1e-15:.3e}")
    report(f"isf_tau_amplitude_cycles = {osc['tau_fast'] * osc['f0']:.2f}")
    report(f"isf_tau_slow_ns = {osc['tau_slow'] * 1e9:.2f}")
    report(f"isf_common_pushing_khz_per_ua = {osc['common_pushing'] * 1e-9:.3f}")
    report(f"tank_c_diff_pf = {osc['c_diff'] * 1e12:.4f}")
    report(f"tank_amplitude_diff_v = {osc['amplitude']:.4f}")
    for offset, label in ((1e5, "100khz"), (1e6, "1mhz"), (1e7, "10mhz")):
        report(f"vco_pn_{label}_dbc = {np.interp(np.log10(offset), np.log10(OFFSETS_HZ), osc['dbc']):.2f}")
    for name, share in osc["shares"].items():
        report(f"vco_pn_share_{name}_1mhz = {np.interp(6, np.log10(OFFSETS_HZ), share):.3f}")
    lap("oscillator")

    pump = bench.pump_noise(icp_code, vtune, t_pfd, t_inv)
    report(f"noise_cp_pa_rthz = {np.sqrt(pump['white']) * 1e12:.3f}")
    report(f"noise_cp_corner_hz = {pump['corner']:.4e}")
    report(f"noise_cp_fit_error_db = {pump['fit_error_db']:.2f}")
    lap("pump")

    ref = bench.reference_floor()
    report(f"ref_jitter_fs = {ref['sigma'] * 1e15:.3f}")
    report(f"noise_ref_dbc = {ref['dbc']:.2f}")
    lap("reference")

    report(f"cpu_noise_s = {cpu_seconds() - start:.1f}")
    return {
        "noise_offset_hz": list(OFFSETS_HZ),
        "noise_vco_dbc": list(osc["dbc"]),
        "noise_cp": [pump["white"]],
        "noise_cp_corner": [pump["corner"]],
        "noise_ref_dbc": [ref["dbc"]],
    }


def parameter_lines(keys):
    """Lines of the model's parameter file for the noise keys."""
    return "".join(f"{name} " + " ".join(f"{value:.6e}" for value in values) + "\n" for name, values in keys.items())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    spice.add_arguments(parser)
    parser.add_argument("--t-pfd-ps", type=float, required=True, help="PFD reset width from the pump bench")
    parser.add_argument("--t-inv-ps", type=float, required=True, help="UP-path inverter delay from the pump bench")
    parser.add_argument("--band", type=int, help="band of the 5.8 GHz lock point (searched when not given)")
    parser.add_argument("--vtune", type=float, help="tuning voltage of the 5.8 GHz lock point")
    parser.add_argument("--icp-code", type=int, default=ICP_CODE_TYPICAL)
    args = parser.parse_args()
    env = spice.environment(args)
    keys = model_keys(env, args.t_pfd_ps * 1e-12, args.t_inv_ps * 1e-12, args.band, args.vtune, args.icp_code)
    (env.workdir / "noise.params").write_text(parameter_lines(keys))


if __name__ == "__main__":
    main()
