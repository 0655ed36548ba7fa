"""Block waveforms reduced to the loop model's parameters."""

import math

import numpy as np

from hushspur import measure


class FitError(RuntimeError):
    """Waveforms that give no parameter."""


def _finite(*arrays):
    out = []
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.ndim != 1 or array.size == 0:
            raise FitError("expected a non-empty one-dimensional series")
        if not np.all(np.isfinite(array)):
            raise FitError("series holds NaN or infinite values")
        out.append(array)
    if len({array.size for array in out}) != 1:
        raise FitError("series of unequal length")
    return out


def cycle_means(t, differential, *signals):
    """Oscillator cycles (rising zero crossings of the differential output): start times,
    periods, and each signal averaged over every whole cycle."""
    edges = measure.crossings(t, differential, 0.0, "rise")
    if edges.size < 3:
        raise FitError(f"the oscillator gave {edges.size} rising crossings")
    means = []
    for signal in signals:
        charge = np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(t))))
        at_edges = np.interp(edges, t, charge)
        means.append(np.diff(at_edges) / np.diff(edges))
    return edges[:-1], np.diff(edges), means


def effective_tuning(vtune, high_shift, low_shift):
    """Tuning voltage that the varactors would see with their gate feeds settled.

    The gate feeds of both varactor pairs charge through their bias resistors, so during a ramp
    (and for tens of nanoseconds after start-up) each gate sits above or below its bias by the
    shift given. A gate that sits high acts as a lower tuning voltage, and we weight both pairs
    equally.
    """
    vtune, high_shift, low_shift = _finite(vtune, high_shift, low_shift)
    return vtune - 0.5 * (high_shift + low_shift)


def oscillator_table(vtune, frequency, grid, degree=3, reach=0.03):
    """Frequency on the grid from a polynomial through (tuning voltage, frequency) points.

    Returns the table and the rms residual of the fit. A grid point more than `reach` volts
    outside the measured span fails.
    """
    vtune, frequency = _finite(vtune, frequency)
    grid = np.asarray(grid, dtype=float)
    if vtune.size < 3 * (degree + 1):
        raise FitError(f"{vtune.size} points for a polynomial of degree {degree}")
    if grid.min() < vtune.min() - reach or grid.max() > vtune.max() + reach:
        raise FitError(f"the points span {vtune.min():.3f} V to {vtune.max():.3f} V, "
                       f"short of the table's {grid.min():.3f} V to {grid.max():.3f} V")
    centre = 0.5 * (vtune.min() + vtune.max())
    coefficients = np.polyfit(vtune - centre, frequency, degree)
    residual = frequency - np.polyval(coefficients, vtune - centre)
    return np.polyval(coefficients, grid - centre), float(np.sqrt(np.mean(residual ** 2)))


def translated_table(source, source_at, target_at):
    """A band's table from a neighbour's, through one point measured on both.

    On an LC tank 1/f² is the coil times the whole capacitance, so two bands differ by a
    constant in 1/f² wherever their varactors sit alike.
    """
    source = np.asarray(source, dtype=float)
    if not (source_at > 0 and target_at > 0 and np.all(source > 0)):
        raise FitError("frequencies must be positive")
    shift = 1 / target_at ** 2 - 1 / source_at ** 2
    inverse = 1 / source ** 2 + shift
    if np.any(inverse <= 0):
        raise FitError("the shift leaves no positive frequency")
    return 1 / np.sqrt(inverse)


def between_bands(band, lower, upper, lower_table, upper_table):
    """Weighted mean of the tables moved from the nearest ramped bands on either side.

    Moving a table by a constant in 1/f² leaves an error that grows with the distance in bands,
    with opposite signs from the two sides, so weighting each by the other's distance cancels it.
    """
    if not lower < band < upper:
        raise FitError(f"band {band} does not lie between bands {lower} and {upper}")
    weight = (upper - band) / (upper - lower)
    return weight * np.asarray(lower_table, dtype=float) + (1 - weight) * np.asarray(upper_table, dtype=float)


def _network(parameters, omega):
    c1, r2, c2, g1 = parameters
    return 1j * omega * c1 + g1 + 1 / (r2 + 1 / (1j * omega * c2))


def filter_network(frequency, y_in, y_through, y_out, y_back):
    """C1, R2, C2, R3, C3 and the shunt conductance at the pump node from two-port admittances.

    y_in and y_through are the currents into the pump node and into the tuning node for 1 V on
    the pump node with the tuning node held; y_out and y_back the same for 1 V on the tuning node.
    Currents flow into the network, so y_through is about -1/R3.
    """
    frequency = np.asarray(frequency, dtype=float)
    y = [np.asarray(values, dtype=complex) for values in (y_in, y_through, y_out, y_back)]
    if frequency.ndim != 1 or frequency.size < 6 or any(v.shape != frequency.shape for v in y):
        raise FitError("admittances need at least six frequencies, one value each")
    if not all(np.all(np.isfinite(v)) for v in y) or np.any(frequency <= 0):
        raise FitError("admittances hold NaN, infinite or non-positive entries")
    omega = 2 * math.pi * frequency
    y_in, y_through, y_out, y_back = y

    g3 = -np.median(y_through.real)
    if not g3 > 0:
        raise FitError("no conductance between the pump node and the tuning node")
    c3 = np.median((y_out + y_back).imag / omega)

    # pump-node branch: C1 and G1 in parallel with R2 in series with C2
    branch = y_in + y_through
    low, high = np.argmin(frequency), np.argmax(frequency)
    c1 = branch[high].imag / omega[high]
    ctotal = branch[low].imag / omega[low]
    # R2 carries the branch's real part at the top frequency, which must stand well above the shunt loss
    if not (c1 > 0 and ctotal > c1 and branch[high].real > 10 * abs(branch[low].real)):
        raise FitError("the pump node shows no series resistance to a larger capacitor")
    guess = np.array([c1, 1 / branch[high].real, ctotal - c1, max(branch[low].real, 0.0)])

    scale = np.abs(branch)
    parameters = guess.copy()
    damping = 1e-3
    for _ in range(100):
        residual = (_network(parameters, omega) - branch) / scale
        jacobian = []
        for index in range(4):
            step = np.zeros(4)
            step[index] = 1e-6 * (abs(parameters[index]) or 1e-9)
            jacobian.append((_network(parameters + step, omega) - _network(parameters, omega)) / scale / step[index])
        jacobian = np.array(jacobian).T
        a = np.vstack([jacobian.real, jacobian.imag])
        b = -np.concatenate([residual.real, residual.imag])
        normal = a.T @ a
        try:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), a.T @ b)
        except np.linalg.LinAlgError:
            raise FitError("the filter fit is singular") from None
        trial = parameters + change
        if trial[0] > 0 and trial[1] > 0 and trial[2] > 0:
            old = np.sum(np.abs(residual) ** 2)
            new = np.sum(np.abs((_network(trial, omega) - branch) / scale) ** 2)
            if new <= old:
                parameters = trial
                damping = max(damping / 3, 1e-9)
                if np.max(np.abs(change / np.where(parameters == 0, 1, parameters))) < 1e-9:
                    break
                continue
        damping *= 10
    error = float(np.max(np.abs(_network(parameters, omega) - branch) / scale))
    c1, r2, c2, g1 = (float(value) for value in parameters)
    return {"c1": c1, "r2": r2, "c2": c2, "g1": g1, "r3": float(1 / g3), "c3": float(c3), "error": error}


def first_order_rise(t, current, level, low=0.05, high=0.9):
    """Start and time constant of a current rising as level·(1 - exp(-(t - start)/tau)).

    Only the samples from the first crossing of `low`·level up to the pulse's peak (or `high`·level)
    take part.
    """
    t, current = _finite(t, current)
    if not level > 0:
        raise FitError(f"settled level {level} is not positive")
    share = current / level
    peak = int(np.argmax(share))
    above = np.nonzero(share[: peak + 1] >= low)[0]
    if above.size == 0:
        raise FitError(f"the current never reaches {low:.0%} of its settled level")
    # The kicked pump's switching glitch can dip below zero before the rise, so the rise is the
    # last unbroken run above `low` that ends at the peak.
    below = np.nonzero(share[: peak + 1] < low)[0]
    first = below[-1] + 1 if below.size else above[0]
    top = min(high, 0.98 * share[peak])
    chosen = np.arange(first, peak + 1)
    chosen = chosen[share[chosen] <= top]
    if chosen.size < 4 and first > 0:
        # a rise faster than the saved step is taken as half a step long, placed on its half-level crossing
        step = t[first] - t[first - 1]
        rise = share[first] - share[first - 1]
        middle = min(0.5, share[first])
        crossing = t[first - 1] + (middle - share[first - 1]) / rise * step
        tau = step / 2
        return float(crossing - tau * np.log(1 / (1 - middle))), float(tau)
    if chosen.size < 4:
        raise FitError(f"only {chosen.size} samples on the rise")
    y = -np.log(1 - share[chosen])
    slope, intercept = np.polyfit(t[chosen], y, 1)
    if not slope > 0:
        raise FitError("the current does not rise")
    return float(-intercept / slope), float(1 / slope)


def first_order_fall(t, current, low=0.1, high=0.9, level=None):
    """Time constant of the decay after the pulse's peak, from `high` to `low` of the peak.

    With `level` (the settled current), the decay is taken from the pulse's last sample at `high` of
    that level, so a switching glitch above it does not stand in for the peak.
    """
    t, current = _finite(t, current)
    if level is not None:
        return _fall_from_level(t, current, level, low, high)
    peak = int(np.argmax(current))
    if not current[peak] > 0:
        raise FitError("the pulse has no positive peak")
    after = np.arange(peak, t.size)
    share = current[after] / current[peak]
    below = np.nonzero(share < low)[0]
    if below.size == 0:
        raise FitError(f"the current never falls below {low:.0%} of its peak")
    after = after[: below[0]]
    chosen = after[(current[after] / current[peak] <= high) & (current[after] / current[peak] >= low)]
    # three samples are enough for the line, as on the fall from the settled level: the fast hot
    # pump's DN pulse falls through 90 to 10 % of its peak in three 20 ps steps
    if chosen.size < 3:
        raise FitError(f"only {chosen.size} samples on the fall")
    slope, _ = np.polyfit(t[chosen], np.log(current[chosen]), 1)
    if not slope < 0:
        raise FitError("the current does not fall")
    return float(-1 / slope)


def _fall_from_level(t, current, level, low, high):
    if not level > 0:
        raise FitError(f"settled level {level} is not positive")
    share = current / level
    plateau = np.nonzero(share >= high)[0]
    if plateau.size == 0:
        raise FitError(f"the current never reaches {high:.0%} of its settled level")
    end = plateau[-1]
    gone = np.nonzero(share[end:] < low)[0]
    if gone.size == 0:
        raise FitError(f"the current never falls below {low:.0%} of its settled level")
    stop = end + gone[0]
    chosen = np.arange(end, stop)
    chosen = chosen[(share[chosen] <= high) & (share[chosen] >= low)]
    if chosen.size < 3:
        # a fall faster than the saved step is taken as half a step long
        return float((t[stop] - t[stop - 1]) / 2)
    slope, _ = np.polyfit(t[chosen], np.log(share[chosen]), 1)
    if not slope < 0:
        raise FitError("the current does not fall")
    return float(-1 / slope)


def charge_line(offsets, charges):
    """Straight line through (offset, net charge a cycle): the offset of zero charge and the slope.

    Fewer than two points, a NaN or a slope that is not positive fails.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or offsets.size != charges.size:
        raise FitError("need at least two offsets, each with its charge")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise FitError("offsets or charges are not finite")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise FitError(f"net charge does not rise with the offset (slope {slope:g} C/s)")
    return float(-intercept / slope), float(slope)


def charge_balance(offsets, charges, half_width):
    """Offset at which the net charge a cycle crosses zero, and its slope around there.

    The slope is a straight line through the points within half_width of the crossing.
    """
    offsets, charges = _finite(offsets, charges)
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise FitError("offsets repeat")
    sign = np.sign(charges)
    changes = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if changes.size == 0:
        raise FitError("the net charge does not change sign over the offsets swept")
    if changes.size > 1 and np.any(np.diff(changes) > 1):
        raise FitError("the net charge changes sign more than once")
    k = changes[0]
    zero = offsets[k] - charges[k] * (offsets[k + 1] - offsets[k]) / (charges[k + 1] - charges[k])
    near = np.abs(offsets - zero) <= half_width
    if np.count_nonzero(near) < 3:
        raise FitError(f"{np.count_nonzero(near)} points within {half_width:g} s of the balance")
    slope, _ = np.polyfit(offsets[near], charges[near], 1)
    return float(zero), float(slope)


def divider_timing(edges, knots_t, knots_phase, modulus, latency_edges, tolerance=0.25):
    """Latency of a divider and the input cycles in each of its output periods.

    The input's phase in cycles is piecewise linear through the knots (its rising zero crossings
    fall on whole cycles), and its frequency changes from piece to piece. Output edge k follows
    the input edge at phase first + k·modulus by a fixed latency, where first is a whole or half
    cycle (a rising or a falling input edge). Only one choice of first gives the same latency on
    the first latency_edges edges of two pieces of different frequency, and that gives the latency.
    Returns (latency, first, cycles of every output period, True where a period is counted right).
    """
    edges = np.asarray(edges, dtype=float)
    knots_t, knots_phase = _finite(knots_t, knots_phase)
    if np.any(np.diff(knots_t) <= 0) or np.any(np.diff(knots_phase) <= 0):
        raise FitError("the input phase must rise with time")
    if edges.ndim != 1 or edges.size < max(latency_edges, 2) or not np.all(np.isfinite(edges)):
        raise FitError(f"{edges.size} output edges, {latency_edges} needed for the latency")
    phase = lambda t: np.interp(t, knots_t, knots_phase)  # noqa: E731
    when = lambda cycles: np.interp(cycles, knots_phase, knots_t)  # noqa: E731
    used = edges[:latency_edges]
    frequencies = np.diff(knots_phase) / np.diff(knots_t)

    # every rising and falling input edge in the 2 ns before the first output edge
    top = math.floor(2 * phase(used[0])) / 2
    candidates = top - 0.5 * np.arange(int(2 * (phase(used[0]) - phase(used[0] - 2e-9))) + 1)
    spreads = []
    for first in candidates:
        latency = used - when(first + modulus * np.arange(used.size))
        spreads.append(np.ptp(latency) if np.all(latency > 0) else np.inf)
    spreads = np.array(spreads)
    best = int(np.argmin(spreads))
    # a half-cycle shift of the input edge moves the spread by this much, and the true edge must
    # stand clear of its neighbours (the latency itself moves a little with frequency)
    rates = frequencies[np.clip(np.searchsorted(knots_t, used) - 1, 0, frequencies.size - 1)]
    step = 0.5 * abs(1 / rates.min() - 1 / rates.max())
    if not np.isfinite(spreads[best]) or spreads[best] > 0.4 * step:
        raise FitError(f"no input edge gives one latency for the first {latency_edges} output edges "
                       f"(best spread {spreads[best] * 1e12:.1f} ps against {step * 1e12:.1f} ps a half cycle)")
    first = float(candidates[best])
    latency = float(np.mean(used - when(first + modulus * np.arange(used.size))))
    cycles = np.diff(phase(edges - latency))
    return latency, first, cycles, np.abs(cycles - modulus) < tolerance


def flag_bracket(differences, flags, rising):
    """The width differences of the two neighbouring cycles between which a flag changes.

    The differences must grow cycle by cycle; a flag that changes more than once, or never, fails.
    """
    differences = np.asarray(differences, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if differences.ndim != 1 or differences.size != flags.size or differences.size < 2:
        raise FitError("a width difference and a flag for every cycle")
    if not np.all(np.isfinite(differences)) or np.any(np.diff(differences) <= 0):
        raise FitError("width differences must grow from cycle to cycle")
    changes = np.nonzero(flags[1:] != flags[:-1])[0]
    if changes.size != 1:
        raise FitError(f"the flag changes {changes.size} times over the sweep")
    k = changes[0]
    if flags[k + 1] != rising:
        raise FitError("the flag changes the wrong way")
    return float(differences[k]), float(differences[k + 1])


def flag_edge(differences, flags, rising):
    """Width difference at which a flag changes, half-way between the cycles either side.

    The differences must grow cycle by cycle; a flag that changes more than once, or never, fails.
    """
    low, high = flag_bracket(differences, flags, rising)
    return 0.5 * (low + high)


def monotone_cubic(x, y, at):
    """Fritsch-Carlson monotone cubic through a table, as the loop model interpolates its tables.

    Outside the table the end slopes continue.
    """
    x, y = _finite(x, y)
    if x.size < 2 or np.any(np.diff(x) <= 0):
        raise FitError("a table needs two or more strictly ascending abscissae")
    if not math.isfinite(at):
        raise FitError(f"cannot interpolate at {at!r}")
    secants = np.diff(y) / np.diff(x)

    def knot_slope(i):
        if i == 0:
            return secants[0]
        if i == x.size - 1:
            return secants[-1]
        left, right = secants[i - 1], secants[i]
        if left * right <= 0:
            return 0.0
        w1 = 2 * (x[i + 1] - x[i]) + (x[i] - x[i - 1])
        w2 = (x[i + 1] - x[i]) + 2 * (x[i] - x[i - 1])
        return (w1 + w2) / (w1 / left + w2 / right)

    if at <= x[0]:
        return float(y[0] + knot_slope(0) * (at - x[0]))
    if at >= x[-1]:
        return float(y[-1] + knot_slope(x.size - 1) * (at - x[-1]))
    i = int(np.searchsorted(x, at, side="right")) - 1
    h = x[i + 1] - x[i]
    t = (at - x[i]) / h
    h00, h10 = (1 + 2 * t) * (1 - t) ** 2, t * (1 - t) ** 2
    h01, h11 = t * t * (3 - 2 * t), t * t * (t - 1)
    return float(h00 * y[i] + h10 * h * knot_slope(i) + h01 * y[i + 1] + h11 * h * knot_slope(i + 1))
