"""The controller's loop-gain trim, worked out from a bench's own oscillator frequencies."""

import math
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

F_REF = 200e6
# the long fcount gate in reference cycles, 384 clk cycles at f_ref / 2
GATE_CYCLES = 768
TEST_CODE = 3
MIN_CODE = 8
MAX_CODE = 63


def g0_reset(root=ROOT):
    """G0's reset value, read from the controller's RTL."""
    text = (Path(root) / "rtl" / "hushspur_ctrl.sv").read_text()
    found = re.findall(r"G0_RESET\s*=\s*16'd(\d+)", text)
    if len(found) != 1:
        raise ValueError("rtl/hushspur_ctrl.sv does not set G0_RESET exactly once")
    return int(found[0])


def count(frequency, modulus):
    """What fcount holds after the long gate: the oscillator's cycles over modulus / 7."""
    if not (frequency > 0 and modulus > 0):
        raise ValueError(f"frequency {frequency!r} and modulus {modulus!r} must be positive")
    # integer factors first, so that a whole count is not rounded down by the float product
    return math.floor(7 * GATE_CYCLES * frequency / (modulus * F_REF))


def trim(f_held, f_driven, modulus, g0, clamp=False):
    """Code and count difference of the trim, as the sequencer takes them.

    f_held is the oscillator with the C2 node and tuning line preset, f_driven the same with the
    UP source on at the test code. The code is round(G0 / delta), and a code outside 8 to 63 or a
    count that does not rise is the controller's failure, raised here. With clamp, a code outside
    8 to 63 is returned at the limit that the sequencer writes into icp_code as it fails.
    """
    delta = count(f_driven, modulus) - count(f_held, modulus)
    if delta <= 0:
        raise ValueError(f"the trim count does not rise ({delta}), so the controller fails with FAIL_CODE_HIGH")
    code = (2 * g0 + delta) // (2 * delta)
    if clamp:
        return min(max(code, MIN_CODE), MAX_CODE), delta
    if code > MAX_CODE:
        raise ValueError(f"the trimmed code {code} is above {MAX_CODE} (FAIL_CODE_HIGH)")
    if code < MIN_CODE:
        raise ValueError(f"the trimmed code {code} is below {MIN_CODE} (FAIL_CODE_LOW)")
    return code, delta



def search_band(frequencies, target):
    """The band that the search keeps: the one nearest the target at the vdd/2 preset.

    frequencies maps each band to its oscillator frequency at that preset.
    """
    if not frequencies:
        raise ValueError("no band to search")
    for band, frequency in frequencies.items():
        if not (math.isfinite(frequency) and frequency > 0):
            raise ValueError(f"band {band}: frequency {frequency!r} is not a positive number")
    return min(sorted(frequencies), key=lambda band: abs(frequencies[band] - target))


def trim_levels(vpreset_trim, itest, leak, r2):
    """Tuning line during the two trim counts: the C2 node preset, then driven by I_test through R2.

    The leakage flows through R2 in both, as the loop model's trim takes it.
    """
    values = (vpreset_trim, itest, leak, r2)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"trim levels need finite numbers, not {values!r}")
    if not (itest > 0 and r2 > 0):
        raise ValueError(f"I_test {itest!r} and R2 {r2!r} must be positive")
    return vpreset_trim + leak * r2, vpreset_trim + (itest + leak) * r2


def controller_code(frequency, preset_mid, vpreset_trim, itest, leak, r2, modulus, g0, clamp=False):
    """Band and code that the controller picks, from a bench's fitted oscillator.

    frequency(band, vtune) gives the fitted oscillator frequency. The band is searched at the
    vdd/2 preset (preset_mid), and the code comes from the two trim counts on that band.
    """
    target = modulus * F_REF
    band = search_band({band: frequency(band, preset_mid) for band in range(8)}, target)
    held, driven = trim_levels(vpreset_trim, itest, leak, r2)
    f_held, f_driven = frequency(band, held), frequency(band, driven)
    code, delta = trim(f_held, f_driven, modulus, g0, clamp)
    return {"band": band, "code": code, "delta": delta, "held_v": held, "driven_v": driven,
            "f_held": f_held, "f_driven": f_driven}
