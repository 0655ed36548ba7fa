"""Waveform measurements shared by the loop and pump benches."""

import math
from pathlib import Path

import numpy as np

PS = 1e-12


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples but the value has {v.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinite samples")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    return t, v


def _edges(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise ValueError(f"no {what} edges")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{what} edges hold NaN or infinite times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{what} edges are not strictly increasing")
    return edges


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level on the given edge, linearly interpolated."""
    t, v = _series(t, v)
    if not math.isfinite(level):
        raise ValueError("level must be finite")
    before, after = v[:-1], v[1:]
    if edge == "rise":
        found = np.nonzero((before < level) & (after >= level))[0]
    elif edge == "fall":
        found = np.nonzero((before > level) & (after <= level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    share = (level - before[found]) / (after[found] - before[found])
    return t[found] + share * (t[found + 1] - t[found])


def read_wrdata(path, columns, scale="time", single_scale=False):
    """Vectors of an ngspice wrdata file, as {scale: x, name: y} in the order that columns names them.

    By default wrdata writes a scale column before every vector; with `set wr_singlescale`
    it writes the scale once (pass single_scale=True). A header line from `set wr_vecnames`
    is accepted. Only real vectors are read.
    """
    columns = list(columns)
    if not columns:
        raise ValueError("no columns named")
    if len(set(columns)) != len(columns) or scale in columns:
        raise ValueError(f"column names must be distinct and differ from the scale {scale!r}")
    width = len(columns) + 1 if single_scale else 2 * len(columns)

    rows = []
    with Path(path).open() as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words:
                continue
            if len(words) != width:
                raise ValueError(f"{path}:{number}: {len(words)} columns where {width} were expected")
            row = [_number(word) for word in words]
            if None in row:
                if not rows and number == 1 and row.count(None) == width:
                    _check_header(path, words, single_scale)
                    continue
                raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()[:80]}")
            if not all(map(math.isfinite, row)):
                raise ValueError(f"{path}:{number}: NaN or infinite value")
            rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data rows")
    data = np.array(rows)

    if single_scale:
        x, values = data[:, 0], data[:, 1:]
    else:
        x, values = data[:, 0], data[:, 1::2]
        if not np.array_equal(data[:, 0::2], np.repeat(x[:, None], len(columns), axis=1)):
            raise ValueError(f"{path}: the vectors do not share one scale")
    result = {scale: x}
    for index, name in enumerate(columns):
        result[name] = values[:, index].copy()
    return result


def _check_header(path, words, single_scale):
    scales = words[:1] if single_scale else words[0::2]
    names = words[1:] if single_scale else words[1::2]
    if len(set(scales)) != 1 or scales[0] in names:
        raise ValueError(f"{path}: header {' '.join(words)} does not fit the "
                         f"{'single-scale' if single_scale else 'paired'} layout")


def _number(word):
    try:
        return float(word)
    except ValueError:
        return None


def edge_pairs(ref_edges, fb_edges):
    """Reference edges paired with their nearest feedback edges, as (ref times, fb - ref).

    A reference edge is left out when its nearest feedback edge lies nearer to another
    reference edge, so that the edges at the ends of a run, where one divider has
    stopped or not yet started, give no offset of about a whole period.
    """
    ref = _edges(ref_edges, "reference")
    fb = _edges(fb_edges, "feedback")

    nearest_fb = _nearest(fb, ref)
    nearest_ref = _nearest(ref, fb[nearest_fb])
    kept = nearest_ref == np.arange(ref.size)
    return ref[kept], fb[nearest_fb[kept]] - ref[kept]


def _nearest(sorted_times, times):
    """Index of the entry of sorted_times nearest to each of times (the earlier on a tie)."""
    if sorted_times.size == 1:
        return np.zeros(len(times), dtype=int)
    above = np.clip(np.searchsorted(sorted_times, times), 1, sorted_times.size - 1)
    below = above - 1
    later = sorted_times[above] - times < times - sorted_times[below]
    return np.where(later, above, below)


def edge_offsets(ref_edges, fb_edges):
    """Signed time from each reference rising edge to its nearest feedback rising edge (fb later is positive)."""
    _, offsets = edge_pairs(ref_edges, fb_edges)
    if offsets.size < 2:
        raise ValueError(f"only {offsets.size} reference edge(s) could be paired with a feedback edge")
    return offsets


def _last(offsets, last):
    offsets = np.asarray(offsets, dtype=float)
    if last < 1:
        raise ValueError("last must be at least 1")
    if offsets.ndim != 1 or offsets.size < last:
        raise ValueError(f"{offsets.size} offsets, fewer than the {last} asked for")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("offsets hold NaN or infinite values")
    return offsets[-last:]


def lock_wander_ps(offsets, last=10):
    """Peak-to-peak of the last offsets (s), in ps."""
    tail = _last(offsets, last)
    return float(np.ptp(tail)) / PS


def step_ps(offsets, last=10):
    """Distance from the first offset to the locked offset (mean of the last ones), in ps."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < last + 1:
        raise ValueError(f"{offsets.size} offsets, too few to tell the first from the last {last}")
    locked = float(np.mean(_last(offsets, last)))
    return abs(float(offsets[0]) - locked) / PS


def mean_frequency(edges, t0, t1):
    """Whole periods between the first and last edge inside [t0, t1], over the time between them."""
    edges = _edges(edges, "oscillator")
    if not t1 > t0:
        raise ValueError("the window must end after it starts")
    inside = edges[(edges >= t0) & (edges <= t1)]
    if inside.size < 2:
        raise ValueError(f"{inside.size} edge(s) inside the window, at least two needed")
    return (inside.size - 1) / (inside[-1] - inside[0])


def freq_error_ppm(vco_edges, n, f_ref, last_ref_cycles=10, window=None):
    """Signed error of the mean oscillator frequency against n * f_ref, in ppm.

    The mean is taken over window (t0, t1) when given, else over the last
    last_ref_cycles reference periods before the last edge.
    """
    if n <= 0 or f_ref <= 0:
        raise ValueError("n and f_ref must be positive")
    edges = _edges(vco_edges, "oscillator")
    if window is None:
        t0, t1 = edges[-1] - last_ref_cycles / f_ref, edges[-1]
    else:
        t0, t1 = window
    frequency = mean_frequency(edges, t0, t1)
    return (frequency / (n * f_ref) - 1.0) * 1e6


def fourier_component(t, v, f, t0, t1):
    """Peak (not rms) amplitude of the component of v at frequency f over [t0, t1].

    The window must hold a whole number of periods of f to within 1 % of a period.
    Samples may be unevenly spaced: the ends are interpolated and the sums are
    trapezoids on the given time points. The window's mean is removed first, so a
    window slightly off a whole period does not leak the DC level into the result.
    """
    return float(abs(fourier_phasor(t, v, f, t0, t1)))


def fourier_phasor(t, v, f, t0, t1):
    """Complex component of v at frequency f over [t0, t1]: peak amplitude, phase against t0.

    v = A cos(2 pi f (t - t0) + phi) gives A exp(j phi), so its magnitude is what
    fourier_component reads, under the same rules for the window and the mean.
    """
    t, v = _series(t, v)
    if not (f > 0 and math.isfinite(f)):
        raise ValueError("frequency must be positive")
    if not (t1 > t0):
        raise ValueError("the window must end after it starts")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0:g}, {t1:g}] s is outside the data [{t[0]:g}, {t[-1]:g}] s")
    periods = (t1 - t0) * f
    if round(periods) < 1 or abs(periods - round(periods)) > 0.01:
        raise ValueError(f"the window holds {periods:.4f} periods of {f:g} Hz, not a whole number")
    times, values = _clipped(t, v, t0, t1)
    span = t1 - t0
    values = values - np.trapezoid(values, times) / span
    return complex(2 / span * np.trapezoid(values * np.exp(-2j * np.pi * f * (times - t0)), times))


def interval_integral(t, v, begin, end):
    """Integral of v over [begin, end], by trapezoids with the ends interpolated."""
    t, v = _series(t, v)
    times, values = _clipped(t, v, begin, end)
    return float(np.trapezoid(values, times))


def interval_phasor(t, v, f, begin, end, origin):
    """2 f times the integral of v(t) exp(-j 2 pi f (t - origin)) over [begin, end].

    Over whole periods this is the period's component at f in the peak convention (the mean kept,
    so only whole periods drop it), with its phase against origin; over pieces of a period it is
    each piece's share, so the pieces add up to the whole.
    """
    t, v = _series(t, v)
    if not (f > 0 and math.isfinite(f) and math.isfinite(origin)):
        raise ValueError("frequency must be positive and the origin finite")
    times, values = _clipped(t, v, begin, end)
    return complex(2 * f * np.trapezoid(values * np.exp(-2j * np.pi * f * (times - origin)), times))


def _clipped(t, v, begin, end):
    """Samples inside [begin, end] with both ends interpolated onto the waveform."""
    if not (math.isfinite(begin) and math.isfinite(end)):
        raise ValueError("interval ends must be finite")
    if end < begin:
        raise ValueError(f"interval [{begin:g}, {end:g}] s ends before it starts")
    if begin < t[0] or end > t[-1]:
        raise ValueError(f"interval [{begin:g}, {end:g}] s is outside the data [{t[0]:g}, {t[-1]:g}] s")
    inside = (t > begin) & (t < end)
    times = np.concatenate(([begin], t[inside], [end]))
    values = np.concatenate(([np.interp(begin, t, v)], v[inside], [np.interp(end, t, v)]))
    return times, values


def spur_dbc(kv_hz_per_v, dv, f_ref):
    """Reference spur of narrow-band FM, 20 log10(Kv dV / (2 f_ref)), in dBc."""
    for name, value in (("kv_hz_per_v", kv_hz_per_v), ("dv", dv), ("f_ref", f_ref)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, not {value!r}")
    return 20 * math.log10(kv_hz_per_v * dv / (2 * f_ref))


def worst(values, key=abs):
    """The value with the largest key, and its index (the first one on a tie)."""
    values = list(values)
    if not values:
        raise ValueError("no values to choose from")
    keys = [key(value) for value in values]
    if any(k != k for k in keys):
        raise ValueError("a value is NaN")
    index = max(range(len(values)), key=keys.__getitem__)
    return values[index], index


def fm_tone(t, f_carrier, f_mod, beta, amplitude=1.0):
    """A carrier phase-modulated by a sine of peak deviation beta radians."""
    t = np.asarray(t, dtype=float)
    return amplitude * np.cos(2 * np.pi * f_carrier * t + beta * np.sin(2 * np.pi * f_mod * t))


def fm_sideband_dbc(t, v, f_carrier, f_mod, t0, t1):
    """First sideband pair of a modulated carrier against the carrier, in dBc.

    The two sidebands at f_carrier +- f_mod are averaged in amplitude. For small beta
    a pure FM or PM tone gives 20 log10(beta / 2). The window must hold whole
    periods of f_mod and of the carrier.
    """
    if not 0 < f_mod < f_carrier:
        raise ValueError("the modulation frequency must lie between 0 and the carrier")
    carrier = fourier_component(t, v, f_carrier, t0, t1)
    upper = fourier_component(t, v, f_carrier + f_mod, t0, t1)
    lower = fourier_component(t, v, f_carrier - f_mod, t0, t1)
    if carrier <= 0:
        raise ValueError("no carrier in the window")
    return 20 * math.log10((upper + lower) / 2 / carrier)
