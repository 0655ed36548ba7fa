#!/usr/bin/env python3
"""Bandwidth and phase margin of the linear loop after trim, from an ngspice AC run of the filter and pump."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hushspur import spice  # noqa: E402

F_REF = 200e6
ICP_STEP = 12.5e-6
ICP_CODE_TYPICAL = 24
CODES = (8, 63)
IBIAS_PER_CODE = 1.5625e-6
DIV_DELAY = 0.3e-9
PUMP_GAINS = (0.88, 1.0)
AIM_HZ = 4e6
CHANNELS = (("5g8", 29), ("5g6", 28))

# VCO bench at each corner: K_VCO (Hz/V) and tuning voltage at each channel's lock point
# (signoff sim signoff/hushspur.toml vco --corner CORNER)
OSCILLATOR = {
    "tt": {"5g8": (445.11e6, 0.5923), "5g6": (383.33e6, 0.7269)},
    "ss_hot": {"5g8": (505.18e6, 0.4156), "5g6": (487.50e6, 0.6133)},
    "ff_cold": {"5g8": (440.51e6, 0.7572), "5g6": (309.84e6, 0.5389)},
}

# Small-signal port capacitance on the 5.8 GHz band (python3 benches/cport.py --corner CORNER --band B),
# the larger of the 20 MHz and 60 MHz values, at 0.3 V, vdd/2 and vdd - 0.3 V (F). The 5.6 GHz
# channel uses the same curve: band 6 at its typical lock point reads 0.439 pF against 0.444 pF here.
C_PORT = {
    "tt": (0.6909e-12, 0.5097e-12, 0.3541e-12),
    "ss_hot": (0.6563e-12, 0.4738e-12, 0.3446e-12),
    "ff_cold": (0.7276e-12, 0.5438e-12, 0.3663e-12),
}

# filter and pump output, both sources off; a current at one node, voltages at both
DECK = """loop filter and pump output at {corner}
.include {header}
.include {lf}
.include {cp}

vdd vdd 0 {vdd}
vup up 0 0
vdn dn 0 0
ven en 0 {vdd}
vtest up_test 0 0
iibias vdd ibias {ibias:.4e}
xcp up dn en up_test ibias in vdd 0 cp

vpreset preset 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
xlf in vtune preset sel1 sel0 vdd 0 lf

* wire loads of the core, as in pll_core
cwire_cpout in 0 40f
cwire_vtune vtune 0 100f

* holds the floating filter at the lock voltage for the operating point only
rhold in hold 1e12
vhold hold 0 {vlock}
iin 0 in dc 0 ac 1
ivtune 0 vtune dc 0 ac 0

* R2 alone at DC; in the trim its C2 switch adds under 1 %
xr2copy r2a r2b 0 {r2_line}
vr2 r2a 0 0.1
vr2b r2b 0 0

.control
set num_threads=1
op
let r2_ohm = 0.1/(-i(vr2))
echo "r2_ohm = $&r2_ohm"
ac dec {points} {f_start} {f_stop}
let z11 = v(in)
let z21 = v(vtune)
wrdata {data_in} real(z11) imag(z11) real(z21) imag(z21)
alter @iin[acmag] = 0
alter @ivtune[acmag] = 1
ac dec {points} {f_start} {f_stop}
let z12 = v(in)
let z22 = v(vtune)
wrdata {data_vtune} real(z12) imag(z12) real(z22) imag(z22)
.endc
.end
"""

LF = ROOT / "analog" / "lf.spice"
FREQUENCY_RANGE = (1e4, 2e9)
SHUNT_AT_HZ = 100e6
POINTS_PER_DECADE = 200


class SizingError(RuntimeError):
    pass


def drawn_r2(lf):
    text = Path(lf).read_text()
    match = re.search(r"(?im)^xr2\s+\S+\s+\S+\s+\S+\s+(rppd\s+.*)$", text)
    if not match:
        raise SizingError(f"{lf} has no Xr2 rppd line")
    return match[1]


def filter_network(corner, run, vlock, lf=LF):
    """Two-port impedances of filter plus pump output, in to vtune, and R2 at the corner."""
    folder = spice.prepare_run_dir(Path(run) / corner)
    header = folder / "header.spice"
    header.write_text(spice.corner_header(corner))
    vdd = spice.CORNERS[corner][1]
    deck = folder / "filter_ac.spice"
    deck.write_text(DECK.format(
        corner=corner, header=header, lf=Path(lf).resolve(), cp=ROOT / "analog" / "cp.spice", vdd=vdd,
        ibias=ICP_CODE_TYPICAL * IBIAS_PER_CODE, vlock=vlock, r2_line=drawn_r2(lf), points=POINTS_PER_DECADE,
        f_start=FREQUENCY_RANGE[0], f_stop=FREQUENCY_RANGE[1], data_in="z_in.txt", data_vtune="z_vtune.txt"))
    log = spice.run_ngspice(deck, folder, folder / "filter_ac.log")
    figures = spice.parse_figures(log)
    if "r2_ohm" not in figures:
        raise SizingError(f"{corner}: R2 not measured")
    first = np.loadtxt(folder / "z_in.txt")
    second = np.loadtxt(folder / "z_vtune.txt")
    if first.shape != second.shape or first.shape[1] != 8:
        raise SizingError(f"{corner}: AC data of unexpected shape {first.shape}, {second.shape}")
    f = first[:, 0]
    z11, z21 = first[:, 1] + 1j * first[:, 3], first[:, 5] + 1j * first[:, 7]
    z12, z22 = second[:, 1] + 1j * second[:, 3], second[:, 5] + 1j * second[:, 7]
    return {"f": f, "z11": z11, "z12": z12, "z21": z21, "z22": z22, "r2": figures["r2_ohm"]}


def node_capacitances(network, frequency=SHUNT_AT_HZ):
    """Shunt capacitance to ground at in and at vtune, from the admittance matrix at one frequency.

    At 100 MHz the R2-C2 branch adds under 2 fF to the in node, so these are the pump's output,
    the switches and the wires (and any C1 or C3 plate).
    """
    k = int(np.argmin(abs(network["f"] - frequency)))
    z = np.array([[network["z11"][k], network["z12"][k]], [network["z21"][k], network["z22"][k]]])
    y = np.linalg.inv(z)
    omega = 2 * math.pi * network["f"][k]
    return float((y[0, 0] + y[0, 1]).imag / omega), float((y[1, 1] + y[1, 0]).imag / omega)


def transimpedance(network, c_port):
    """Pump current to tuning voltage with the port capacitance at vtune."""
    y_port = 2j * math.pi * network["f"] * c_port
    return network["z21"] / (1 + network["z22"] * y_port)


def open_loop(network, c_port, icp, gain, kvco, n):
    f = network["f"]
    s = 2j * math.pi * f
    return gain * icp * kvco * transimpedance(network, c_port) * np.exp(-s * DIV_DELAY) / (n * s)


def crossover(f, loop):
    """Unity-gain frequency and phase margin, interpolated on the log grid."""
    magnitude = np.abs(loop)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if below.size != 1:
        raise SizingError(f"the loop gain crosses unity {below.size} times")
    k = below[0]
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    fc = math.exp(math.log(f[k]) + share * (math.log(f[k + 1]) - math.log(f[k])))
    phase = np.unwrap(np.angle(loop))
    angle = phase[k] + share * (phase[k + 1] - phase[k])
    return fc, 180 + math.degrees(angle)


def port_at(c_port, vtune, vdd):
    """Port capacitance at a tuning voltage, linear between the three measured points."""
    volts = (0.3, vdd / 2, vdd - 0.3)
    return float(np.interp(vtune, volts, c_port))


def trim_product(network, c_port, gain, kvco, n):
    """Icp·K_VCO·R2 that puts the crossover at the aim, which the trim then holds at every corner."""
    icp = ICP_CODE_TYPICAL * ICP_STEP
    for _ in range(30):
        fc, _ = crossover(network["f"], open_loop(network, c_port, icp, gain, kvco, n))
        if abs(fc / AIM_HZ - 1) < 1e-5:
            break
        icp *= AIM_HZ / fc
    return icp * kvco * network["r2"]


def table(run, lf=LF):
    missing = [corner for corner in OSCILLATOR
               if None in C_PORT[corner] or any(None in v for v in OSCILLATOR[corner].values())]
    corners = [corner for corner in OSCILLATOR if corner not in missing]
    if "tt" not in corners:
        raise SizingError("typical figures are missing")
    # the pump's output capacitance moves with its voltage, so each lock point gets its own run
    networks = {}
    for corner in corners:
        for channel, _ in CHANNELS:
            vlock = OSCILLATOR[corner][channel][1]
            networks[corner, channel] = filter_network(corner, Path(run) / channel, vlock, lf)

    # The trim holds Icp·K_VCO·R2, the product its count difference measures, at the value that puts
    # the typical crossover at 4 MHz; every other lock point gets the code nearest that product.
    rows = []
    for gain in PUMP_GAINS:
        kvco_tt, vlock_tt = OSCILLATOR["tt"]["5g8"]
        port_tt = port_at(C_PORT["tt"], vlock_tt, spice.CORNERS["tt"][1])
        product = trim_product(networks["tt", "5g8"], port_tt, gain, kvco_tt, 29)
        for corner in corners:
            vdd = spice.CORNERS[corner][1]
            for channel, n in CHANNELS:
                network = networks[corner, channel]
                c_in, c_vtune = node_capacitances(network)
                kvco, vlock = OSCILLATOR[corner][channel]
                code = int(np.clip(round(product / (kvco * network["r2"] * ICP_STEP)), *CODES))
                icp = code * ICP_STEP
                at_lock = port_at(C_PORT[corner], vlock, vdd)
                fc, margin = crossover(network["f"], open_loop(network, at_lock, icp, gain, kvco, n))
                worst = min(crossover(network["f"], open_loop(network, c, icp, gain, kvco, n))[1]
                            for c in C_PORT[corner])
                rows.append(dict(gain=gain, corner=corner, channel=channel, n=n, kvco_mhz_v=kvco / 1e6,
                                 vlock_v=vlock, code=code, icp_ua=icp * 1e6, r2_kohm=network["r2"] / 1e3,
                                 c_in_pf=c_in * 1e12, c_vtune_pf=c_vtune * 1e12,
                                 cport_pf=at_lock * 1e12, bandwidth_mhz=fc / 1e6, phase_margin_deg=margin,
                                 phase_margin_window_deg=worst,
                                 sampled_margin_deg=margin - 180 * fc / F_REF))
    return rows, missing


COLUMNS = (("gain", "{:.2f}"), ("corner", "{}"), ("channel", "{}"), ("n", "{}"), ("kvco_mhz_v", "{:.1f}"),
           ("vlock_v", "{:.3f}"), ("code", "{}"), ("icp_ua", "{:.1f}"), ("r2_kohm", "{:.3f}"),
           ("c_in_pf", "{:.3f}"), ("c_vtune_pf", "{:.3f}"),
           ("cport_pf", "{:.3f}"), ("bandwidth_mhz", "{:.3f}"), ("phase_margin_deg", "{:.2f}"),
           ("phase_margin_window_deg", "{:.2f}"), ("sampled_margin_deg", "{:.2f}"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, required=True, help="run folder for the AC decks")
    parser.add_argument("--out", type=Path, help="CSV table to write")
    parser.add_argument("--lf", type=Path, default=LF, help="filter netlist (default analog/lf.spice)")
    args = parser.parse_args(argv)
    try:
        rows, missing = table(args.run, args.lf)
    except (SizingError, spice.NgspiceError, spice.SetupError, OSError, ValueError) as error:
        print(f"loop filter sizing failed: {error}", file=sys.stderr)
        return 1
    lines = [",".join(name for name, _ in COLUMNS)]
    lines += [",".join(form.format(row[name]) for name, form in COLUMNS) for row in rows]
    print("\n".join(lines))
    if missing:
        print(f"not tabulated, figures missing: {', '.join(missing)}", file=sys.stderr)
    if args.out:
        command = f"python3 sizing/loop_filter.py --run RUN --out {args.out}"
        args.out.write_text(f"# generated by {command} from ngspice AC runs of lf and cp; do not edit\n"
                            + "\n".join(lines) + "\n")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
