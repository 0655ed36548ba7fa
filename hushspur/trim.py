"""The controller's loop-gain trim, worked out from a bench's own oscillator frequencies."""

import math
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

F_REF = 200e6
# the long fcount gate in reference cycles, 384 clk cycles at f_ref / 2
GATE_CYCLES = 768
# the band search's short gate, 128 clk cycles, and the count it compares against
SHORT_GATE_CYCLES = 256
TARGET_COUNT = 1792
FIRST_BAND = 4
BANDS = 8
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


def count(frequency, modulus, gate_cycles=GATE_CYCLES):
    """What fcount holds after a gate (the long one by default): the oscillator's cycles over modulus / 7."""
    if not (frequency > 0 and modulus > 0):
        raise ValueError(f"frequency {frequency!r} and modulus {modulus!r} must be positive")
    # integer factors first, so that a whole count is not rounded down by the float product
    return math.floor(7 * gate_cycles * frequency / (modulus * F_REF))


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


def search_band(frequency, modulus):
    """The band that the sequencer's search keeps, and the short counts it took, in their order.

    frequency(band) gives the oscillator at the vdd/2 preset, and is asked only for the bands that
    the sequencer counts: three binary steps from band 4, then the missing end of the bracket. The
    nearer of the closest band above and the closest below the target count is kept, the first
    counted on a tie. A search that ends on band 0 or 7 needs the range check at another preset,
    which is not worked out here, so it fails.
    """
    counts = {}

    def counted(band):
        if band not in counts:
            value = frequency(band)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"band {band}: frequency {value!r} is not a positive number")
            counts[band] = count(value, modulus, SHORT_GATE_CYCLES)
        return counts[band]

    # binary steps: a fast count keeps the band as the bracket's lower code
    bracket = 0
    for bit in (2, 1, 0):
        band = bracket | (1 << bit)
        if counted(band) >= TARGET_COUNT:
            bracket = band
    counted(bracket)
    if bracket != BANDS - 1:
        counted(bracket + 1)

    above = [(counts[band] - TARGET_COUNT, band) for band in counts if counts[band] >= TARGET_COUNT]
    below = [(TARGET_COUNT - counts[band], band) for band in counts if counts[band] < TARGET_COUNT]
    # min over (distance, order) keeps the first counted of two equal distances
    order = list(counts)
    nearest = lambda side: min(side, key=lambda entry: (entry[0], order.index(entry[1])))  # noqa: E731
    pick_above = bool(above) and (not below or nearest(above)[0] <= nearest(below)[0])
    band = nearest(above if pick_above else below)[1]
    if (band == BANDS - 1 and pick_above and nearest(above)[0] != 0) or (band == 0 and not pick_above):
        raise ValueError(f"the search ends on band {band}, whose range check is not worked out here")
    return band, counts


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
