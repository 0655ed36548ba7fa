#!/usr/bin/env python3
"""Noise keys of the loop model at a corner: oscillator and varactor bias, pump, reference and divider."""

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
VARACTOR_SWEEP = "dec 5 1k 1G"

# varactor gate gains: two runs with currents of both signs into one gate after another
GATE_CURRENT = 3e-6
GATE_SEGMENT_CYCLES = 10
GATE_TAIL_CYCLES = 6
GATE_RAMP = 50e-12
GATE_STEPS_PER_CYCLE = 50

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

GATE_DECK = """hushspur oscillator varactor gate gains, gate currents of {sign} {current:.3e} A
{oscillator}
{sources}
.ic v(outp)={{vdd/2+0.1}} v(outn)={{vdd/2-0.1}} {state}
.control
set num_threads=1
option method=trap rshunt=1e9 gmin=1e-11 itl1=400 itl2=400
save v(outp) v(outn) {gates}
tran {step:.4e} {stop:.5e} 0 {step:.4e}
wrdata {data} v(outp) v(outn) {gates}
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
* the varactor gates weighted by their tuning gains (MHz/V)
{varactor_sum}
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
noise v({varactor_node}) vforce_p {varactor_sweep}
setplot noise1
wrdata {stem}_varactor.txt onoise_spectrum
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


# divider: the feedback edge's CMOS path from the prescaler output to the PFD
DIVIDER_CLOCK = F_TARGET * 7 / 29
DIVIDER_NODES = ("fbb", "fbp", "fbd", "fb")
# small enough that no kick turns an edge back on these nodes of 5 to 130 fF
DIVIDER_KICK_CHARGE = {"fbb": 0.25e-15, "fbp": 0.5e-15, "fbd": 1e-15, "fb": 2e-15}
DIVIDER_KICKS = 8
DIVIDER_WINDOW = (40e-12, 40e-12)
DIVIDER_SETTLE = 3e-9

DIVIDER_PATH = """.subckt divider_path clk_src vdd vddb
xdclk clk_src pclk vddb 0 bench_driver
xdhigh vddb high vddb 0 bench_driver
xdref 0 ref vddb 0 bench_driver
xcounters pclk high mc fb fb_cnt vdd 0 counters
xpfd ref fb up dn vdd 0 pfd

* prescaler's modulus input, calibration counter's clock, pump and monitor inputs, route to the logic
cload_mc mc 0 25f
cload_fcount pclk 0 15f
cload_up up 0 20f
cload_dn dn 0 20f
cload_fb_cnt fb_cnt 0 100f

* estimated wire loads
cwire_pclk pclk 0 40f
cwire_mc mc 0 20f
cwire_fb fb 0 60f
cwire_ref ref 0 60f
.ends divider_path
"""

# The prescaler's output is stood in for by a bench driver at its mean rate, 7 cycles a feedback edge.
DIVIDER_KICK_DECK = """hushspur divider feedback edge sensitivity, kicks of both signs
.include {header}
.include {netlist}
.include {root}/benches/driver.spice
{path}
vdd vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}

* prescaler output rate with 50 ps edges
vclk clk_src 0 pulse(0 {{vdd}} 0 50p 50p {high:.6e} {period:.6e})
xplus clk_src vdd vddb divider_path
xminus clk_src vdd vddb divider_path
{kicks}
.control
set num_threads=1
* the counters' dynamic nodes found no operating point at ss and -40 C without the shunts
option method=trap rshunt=1e9 gmin=1e-11 itl1=400 itl2=400
save v(xplus.fb) v(xminus.fb) v(xplus.pclk) {saved}
tran 0.1p {stop:.5e} 0 200p
wrdata {data} v(xplus.fb) v(xminus.fb) v(xplus.pclk) {saved}
.endc
.end
"""

DIVIDER_FROZEN_DECK = """hushspur divider noise at frozen points of its feedback edge
.include {header}
.include {netlist}
.include {root}/benches/driver.spice
{path}
vdd vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}

vclk clk_src 0 dc 0
xpath clk_src vdd vddb divider_path

* clock and the counters' nodes held
vforce_clk xpath.pclk 0 dc 0 ac 1
{forces}
.control
set num_threads=1
option sparse noopiter
{points}
.endc
.end
"""

DIVIDER_FROZEN_POINT = """alter vforce_clk dc = {v_clk:.6f}
{alters}
noise v(sense_0) vforce_clk {sweep}
setplot noise1
wrdata div_frozen_{index:02d}.txt onoise_spectrum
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
        self.gates = noise.varactor_gates(Path(env.netlist).read_text())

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

    # tuning gain of each varactor gate
    def gate_gains(self, band, vtune, code):
        period = 1 / F_TARGET
        start = SETTLE_CYCLES * period
        segment = GATE_SEGMENT_CYCLES * period
        stop = start + len(self.gates) * segment + GATE_TAIL_CYCLES * period
        nodes = " ".join(f"v(xvco.{gate})" for gate in self.gates)
        runs = {}
        for sign, name in ((1, "gate_plus"), (-1, "gate_minus")):
            sources = []
            for k, gate in enumerate(self.gates):
                on, off = start + k * segment, start + (k + 1) * segment
                level = sign * GATE_CURRENT
                shape = [(0.0, 0.0), (on, 0.0), (on + GATE_RAMP, level), (off, level), (off + GATE_RAMP, 0.0)]
                sources.append(f"igate_{k} 0 xvco.{gate} pwl(\n{pwl_text(shape)})")
            self.run(name, GATE_DECK.format(
                oscillator=self.oscillator(band, vtune, code), sign="+" if sign > 0 else "-", current=GATE_CURRENT,
                sources="\n".join(sources), state=PRESCALER_STATE, gates=nodes,
                step=period / GATE_STEPS_PER_CYCLE, stop=stop, data=f"{name}.txt"))
            runs[name] = measure.read_wrdata(self.work / f"{name}.txt", ["outp", "outn"] + self.gates)

        edges = {}
        for name, wave in runs.items():
            edges[name] = measure.crossings(wave["time"], wave["outp"] - wave["outn"], 0.0, "rise")
        plus, minus = noise.pair_crossings(edges["gate_plus"], edges["gate_minus"], period)
        _, shifts = noise.phase_shifts(plus, minus, plus)
        means = {name: noise.cycle_means(runs[name]["time"], np.array([runs[name][gate] for gate in self.gates]),
                                         rising)
                 for name, rising in (("gate_plus", plus), ("gate_minus", minus))}
        periods = 0.5 * (np.diff(plus) + np.diff(minus))
        gains, residual = noise.gate_gains(shifts[1:], means["gate_plus"], means["gate_minus"], periods)
        return dict(zip(self.gates, gains)), residual

    # device noise at frozen points
    def frozen_noise(self, band, vtune, code, isf, gains):
        varactor_sum, previous = [], "0"
        for k, gate in enumerate(self.gates):
            varactor_sum.append(f"evar_{k} var_sum_{k} {previous} xvco.{gate} 0 {gains[gate] * 1e-6:.6e}")
            previous = f"var_sum_{k}"
        points = "".join(FROZEN_POINT.format(vp=vp, vn=vn, sweep=FROZEN_SWEEP, stem=f"frozen_{j:02d}",
                                             varactor_node=previous, varactor_sweep=VARACTOR_SWEEP)
                         for j, (vp, vn) in enumerate(zip(isf["outp"], isf["outn"])))
        self.run("frozen", FROZEN_DECK.format(oscillator=self.oscillator(band, vtune, code), vdd_half=self.vdd / 2,
                                              state=PRESCALER_STATE, points=points,
                                              varactor_sum="\n".join(varactor_sum)))

        # frequency noise of the gates, averaged over the cycle's points
        varactor = []
        for j in range(FROZEN_POINTS):
            f, density = spectrum(self.work / f"frozen_{j:02d}_varactor.txt")
            varactor.append(density * 1e12)
        varactor = (f, np.mean(varactor, axis=0))

        spectra = {"diff": [], "common": []}
        frequencies = None
        for j in range(FROZEN_POINTS):
            for kind in spectra:
                f, density = spectrum(self.work / f"frozen_{j:02d}_{kind}.txt")
                if frequencies is not None and not np.array_equal(f, frequencies):
                    raise RuntimeError("the frozen sweeps differ in frequency")
                frequencies = f
                spectra[kind].append(density)
        return frequencies, {kind: np.array(rows) for kind, rows in spectra.items()}, varactor

    def oscillator_noise(self, band, vtune, code):
        isf = self.impulse_sensitivity(band, vtune, code)
        gains, gain_residual = self.gate_gains(band, vtune, code)
        frequencies, spectra, varactor = self.frozen_noise(band, vtune, code, isf, gains)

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
        varactor_dbc = noise.fm_noise_dbc(OFFSETS_HZ, noise.loglog_interp(varactor[0], varactor[1], OFFSETS_HZ))
        isf.update(dbc=dbc, shares=shares, gamma_rms=float(np.sqrt(np.mean(gamma ** 2))),
                   common_pushing=float(pushing), frequencies=frequencies, spectra=spectra,
                   gate_gains=gains, gate_gain_residual=gain_residual, varactor_dbc=varactor_dbc,
                   total_dbc=noise.power_sum_dbc(dbc, varactor_dbc))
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

    # divider
    def divider_run(self, name, stop, kicks, held=()):
        period = 1 / DIVIDER_CLOCK
        columns = ["plus", "minus", "pclk"] + [f"held_{k}" for k in range(len(held))]
        saved = " ".join(f"v(xplus.xcounters.{node})" for node in held)
        text = DIVIDER_KICK_DECK.format(**self.files(), path=DIVIDER_PATH, high=period / 2 - 50e-12, period=period,
                                        kicks=divider_kick_text(kicks), saved=saved, stop=stop, data=f"{name}.txt")
        self.run(name, text)
        return measure.read_wrdata(self.work / f"{name}.txt", columns)

    def divider_floor(self):
        level = self.vdd / 2
        edge_period = 7 / DIVIDER_CLOCK
        netlist = Path(self.env.netlist).read_text()
        inner = [node for node in DIVIDER_NODES if node != "fb"]
        held = inner + noise.held_nodes(netlist, "counters", inner)

        # the first feedback edge after the counters have settled, and the clock edge that starts it;
        # this run also gives the levels of the frozen points
        wave = self.divider_run("div_edge", DIVIDER_SETTLE + 1.5 * edge_period, {}, held)
        levels = {node: wave[f"held_{k}"] for k, node in enumerate(held)}
        levels["fb"], levels["pclk"] = wave["plus"], wave["pclk"]
        rising = measure.crossings(wave["time"], wave["plus"], level, "rise")
        # The counters' state after the operating point sets where the first edge falls, so the
        # window of one and a half edge periods can hold two.
        rising = rising[rising > DIVIDER_SETTLE]
        if rising.size == 0:
            raise RuntimeError("the divider gave no feedback edge after it settled")
        clock = measure.crossings(wave["time"], wave["pclk"], level, "rise")
        clock = clock[clock < rising[0]]
        if clock.size == 0 or rising[0] - clock[-1] > edge_period / 7:
            raise RuntimeError("no clock edge within a clock period before the feedback edge")
        first = rising[0]
        offsets = np.linspace(clock[-1] - DIVIDER_WINDOW[0], first + DIVIDER_WINDOW[1], DIVIDER_KICKS) - first
        edge_time = wave["time"]

        # edge 0 stays unkicked, then one node after another
        count = offsets.size
        edges = first + edge_period * np.arange(len(DIVIDER_NODES) * count + 1)
        kicks = {node: edges[1 + k * count:1 + (k + 1) * count] + offsets for k, node in enumerate(DIVIDER_NODES)}
        wave = self.divider_run("div_kicks", edges[-1] + edge_period / 2, kicks)
        starts = edges + offsets[0]
        plus, minus = (first_crossings(wave["time"], wave[copy], level, starts, edge_period / 2)
                       for copy in ("plus", "minus"))
        shift = (plus - minus) / 2
        sensitivity = {node: shift[1 + k * count:1 + (k + 1) * count] / DIVIDER_KICK_CHARGE[node]
                       for k, node in enumerate(DIVIDER_NODES)}
        # The retiming flip-flop's output floats from the clock's fall, so its sensitivity is already
        # high when the window opens; that phase is checked below instead.
        floating = []
        for node, values in sensitivity.items():
            peak = np.max(np.abs(values))
            if peak == 0 or abs(values[-1]) > 0.1 * peak:
                raise RuntimeError(f"the kick window does not cover the divider's {node} node")
            if abs(values[0]) > 0.1 * peak:
                floating.append(node)

        # Frozen points on the first edge. Every inner node of the counters is held at its level
        # there, since the dynamic nodes have no DC solution of their own; the nodes that drive a
        # kicked node through a channel stay free, so their devices' noise reaches it.
        times = first + offsets
        forces, sense = [], [f"sense_{k}" for k in range(len(DIVIDER_NODES))] + ["0"]
        for k, node in enumerate(held):
            forces.append(f"vhold_{k} xpath.xcounters.{node} 0 dc 0")
        forces.append("vhold_fb xpath.fb 0 dc 0")
        for k, node in enumerate(DIVIDER_NODES):
            source = "vhold_fb" if node == "fb" else f"vhold_{held.index(node)}"
            forces.append(f"hsense_{node} {sense[k]} {sense[k + 1]} {source} 1")
        points = ""
        for j, time in enumerate(times):
            alters = [f"alter vhold_{k} dc = {np.interp(time, edge_time, levels[node]):.6f}"
                      for k, node in enumerate(held)]
            alters.append(f"alter vhold_fb dc = {np.interp(time, edge_time, levels['fb']):.6f}")
            alters += [f"alter hsense_{node} gain = {sensitivity[node][j]:.6e}" for node in DIVIDER_NODES]
            points += DIVIDER_FROZEN_POINT.format(index=j, v_clk=np.interp(time, edge_time, levels["pclk"]),
                                                  alters="\n".join(alters), sweep=REF_NOISE_SWEEP)
        self.run("div_frozen", DIVIDER_FROZEN_DECK.format(**self.files(), path=DIVIDER_PATH,
                                                          forces="\n".join(forces), points=points))
        # thermal floor, above the flicker corner
        weighted = np.array([spectrum(self.work / f"div_frozen_{j:02d}.txt")[1].min() for j in range(count)])
        variance = noise.timing_variance(offsets, weighted)

        # a floating node gathers noise for the half clock period before the window at the first
        # point's density; that part is added and must stay small
        before = 0.5 * weighted[0] * 0.5 / DIVIDER_CLOCK if floating else 0.0
        if before > 0.1 * variance:
            raise RuntimeError(f"the divider's {', '.join(floating)} node gathers noise before the kick window")
        sigma = np.sqrt(variance + before)
        return dict(sigma=sigma, dbc=noise.edge_floor_dbc(sigma, F_REF), offsets=offsets,
                    sensitivity=sensitivity, weighted=weighted, floating_share=before / (variance + before))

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


def divider_node(copy, node):
    return f"{copy}.{node}" if node == "fb" else f"{copy}.xcounters.{node}"


def divider_kick_text(kicks):
    """Kick sources of both copies: {node: times}."""
    lines = []
    for side, sign in (("plus", 1), ("minus", -1)):
        for node, times in kicks.items():
            pulses = triangle_pulses([(t, sign) for t in times], DIVIDER_KICK_CHARGE[node], REF_KICK_WIDTH)
            lines.append(f"ikick_{side}_{node} 0 {divider_node('x' + side, node)} pwl(\n{pwl_text(pulses)})")
    return "\n".join(lines)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Laps:
    """CPU time of each stage, reported as it ends."""

    def __init__(self, report):
        self.report = report
        self.start = self.last = cpu_seconds()

    def __call__(self, name):
        now = cpu_seconds()
        self.report(f"cpu_noise_{name}_s = {now - self.last:.1f}")
        self.last = now


def loop_keys(env, t_pfd, t_inv, band=None, vtune=None, icp_code=ICP_CODE_TYPICAL, report=print):
    """Oscillator and pump noise keys, {name: [values]}, at the environment's corner.

    t_pfd and t_inv come from the pump bench's fits (s); band and vtune are the 5.8 GHz lock point,
    searched here when not given, and icp_code the pump's code there. Figures go to `report`, one
    'name = value' a line.
    """
    lap = Laps(report)
    bench = NoiseBench(env)
    if band is None or vtune is None:
        band, vtune = bench.lock_point(icp_code)
        lap("search")
    report(f"noise_band = {band}")
    report(f"noise_vtune_v = {vtune:.4f}")
    report(f"noise_icp_code = {icp_code}")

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
    for gate, gain in osc["gate_gains"].items():
        report(f"gate_gain_{gate}_mhz_per_v = {gain * 1e-6:.2f}")
    report(f"gate_gain_sum_mhz_per_v = {sum(osc['gate_gains'].values()) * 1e-6:.2f}")
    report(f"gate_gain_fit_residual_mrad = {osc['gate_gain_residual'] * 1e3:.4f}")
    for offset, label in ((1e5, "100khz"), (1e6, "1mhz"), (1e7, "10mhz")):
        for name, curve in (("", "total_dbc"), ("_tank", "dbc"), ("_varactor", "varactor_dbc")):
            value = np.interp(np.log10(offset), np.log10(OFFSETS_HZ), osc[curve])
            report(f"vco_pn{name}_{label}_dbc = {value:.2f}")
    for name, share in osc["shares"].items():
        report(f"vco_pn_tank_share_{name}_1mhz = {np.interp(6, np.log10(OFFSETS_HZ), share):.3f}")
    lap("oscillator")

    pump = bench.pump_noise(icp_code, vtune, t_pfd, t_inv)
    report(f"noise_cp_pa_rthz = {np.sqrt(pump['white']) * 1e12:.3f}")
    report(f"noise_cp_corner_hz = {pump['corner']:.4e}")
    report(f"noise_cp_fit_error_db = {pump['fit_error_db']:.2f}")
    lap("pump")
    return {
        "noise_offset_hz": list(OFFSETS_HZ),
        "noise_vco_dbc": list(osc["dbc"]),
        "noise_varactor_dbc": list(osc["varactor_dbc"]),
        "noise_cp": [pump["white"]],
        "noise_cp_corner": [pump["corner"]],
    }


def edge_keys(env, report=print):
    """Reference buffer and divider floors at the PFD, {name: [values]}, at the environment's corner."""
    lap = Laps(report)
    bench = NoiseBench(env)
    ref = bench.reference_floor()
    report(f"ref_jitter_fs = {ref['sigma'] * 1e15:.3f}")
    report(f"noise_ref_dbc = {ref['dbc']:.2f}")
    lap("reference")

    div = bench.divider_floor()
    report(f"div_jitter_fs = {div['sigma'] * 1e15:.3f}")
    report(f"div_floating_share = {div['floating_share']:.4f}")
    report(f"noise_div_dbc = {div['dbc']:.2f}")
    lap("divider")
    return {"noise_ref_dbc": [ref["dbc"]], "noise_div_dbc": [div["dbc"]]}


KEY_ORDER = ("noise_offset_hz", "noise_vco_dbc", "noise_varactor_dbc", "noise_cp", "noise_cp_corner",
             "noise_ref_dbc", "noise_div_dbc")


def model_keys(env, t_pfd, t_inv, band=None, vtune=None, icp_code=ICP_CODE_TYPICAL, report=print):
    """Every noise key of the model, in the parameter file's order."""
    start = cpu_seconds()
    keys = {**loop_keys(env, t_pfd, t_inv, band, vtune, icp_code, report), **edge_keys(env, report)}
    report(f"cpu_noise_s = {cpu_seconds() - start:.1f}")
    return ordered(keys)


def ordered(keys):
    """The noise keys in the parameter file's order; every one must be there."""
    missing = [name for name in KEY_ORDER if name not in keys]
    if missing:
        raise ValueError(f"noise keys missing: {', '.join(missing)}")
    return {name: keys[name] for name in KEY_ORDER}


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
