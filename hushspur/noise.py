"""Phase-noise arithmetic: impulse sensitivity from kicks, Hajimiri and Lee's sum, gated pump noise."""

import numpy as np


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return values


def pair_crossings(first, second, period):
    """Zero crossings of two runs, matched one to one; the runs must differ by far less than a period."""
    first = _finite("first run's crossings", first)
    second = _finite("second run's crossings", second)
    if first.size != second.size:
        raise ValueError(f"the runs have {first.size} and {second.size} crossings")
    worst = np.max(np.abs(first - second))
    if worst > period / 8:
        raise ValueError(f"the runs' crossings differ by {worst:.3e} s, over an eighth of a period")
    return first, second


def kick_phases(kick_times, rising):
    """Phase of each kick in cycles after the last rising crossing before it, in [0, 1)."""
    kick_times = _finite("kick times", kick_times)
    rising = _finite("rising crossings", rising)
    index = np.searchsorted(rising, kick_times) - 1
    if np.any(index < 1) or np.any(index >= rising.size - 1):
        raise ValueError("a kick lies outside the run's cycles")
    period = rising[index] - rising[index - 1]
    return ((kick_times - rising[index]) / period) % 1.0


def phase_shifts(plus, minus, rising):
    """Phase shift (rad) that +q kicks cause at each crossing, from runs kicked with +q and -q.

    Half the difference of the runs' crossing times is the response to +q alone; a later crossing
    is a phase lag, so it counts negative. rising gives the local period.
    """
    rising = _finite("rising crossings", rising)
    plus, minus = _finite("first run's crossings", plus), _finite("second run's crossings", minus)
    times = (plus + minus) / 2
    period = np.interp(times, rising[1:], np.diff(rising))
    return times, -np.pi * (plus - minus) / period


def fit_kick_response(times, shifts, kick_times, kick_phases_p, skip, period, guard=0.0,
                      tau_fast=None, tau_slow=None):
    """Phase shift that each kick leaves, separated from its amplitude transient and slow tail.

    times, shifts: crossing times and the phase shift (rad) that the kicks have caused there.
    kick_phases_p: each kick's phase (cycles) as seen from outp, that is an outn kick's phase plus 0.5.
    Each kick k adds delta_k + b_k*exp(-age/tau_fast) + slow(phase_k)*(1 - exp(-age/tau_slow)),
    with slow(x) = s0 + s1c*cos(2 pi x) + s1s*sin(2 pi x). Crossings within `skip` after a kick, or
    within `guard` before one (a kick's pulse has width), are left out. The two time constants are
    searched on grids unless given.
    """
    times = _finite("crossing times", times)
    shifts = _finite("phase shifts", shifts)
    kick_times = _finite("kick times", kick_times)
    phases = _finite("kick phases", kick_phases_p)
    if times.size != shifts.size or kick_times.size != phases.size:
        raise ValueError("times and shifts, or kicks and phases, differ in length")
    if np.any(np.diff(kick_times) <= 0):
        raise ValueError("kick times must ascend")

    last = np.searchsorted(kick_times, times) - 1
    use = last >= 0
    use[use] &= times[use] - kick_times[last[use]] > skip
    following = np.minimum(last + 1, kick_times.size - 1)
    use &= ~((last + 1 < kick_times.size) & (kick_times[following] - times < guard))
    if np.count_nonzero(use) < 2 * kick_times.size + 4:
        raise ValueError("too few crossings between the kicks for the fit")
    t = times[use]
    age = t[:, None] - kick_times[None, :]
    after = age > 0
    kicks = kick_times.size
    angle = 2 * np.pi * phases

    # The amplitude transient must fade within a kick spacing and the tail must outlast a few, or
    # the two cannot be told from the kicks' own steps.
    spacing = np.min(np.diff(kick_times)) if kick_times.size > 1 else 10 * period
    fast_grid = [tau_fast] if tau_fast else np.geomspace(0.3 * period, spacing, 30)
    slow_grid = [tau_slow] if tau_slow else np.geomspace(3 * spacing, 400 * period, 30)
    best = None
    for tf in fast_grid:
        transient = np.where(after, np.exp(-np.clip(age, 0, None) / tf), 0.0)
        for ts in slow_grid:
            tail = np.where(after, 1 - np.exp(-np.clip(age, 0, None) / ts), 0.0)
            matrix = np.hstack([after.astype(float), transient, tail.sum(axis=1, keepdims=True),
                                (tail * np.cos(angle)).sum(axis=1, keepdims=True),
                                (tail * np.sin(angle)).sum(axis=1, keepdims=True)])
            solution, *_ = np.linalg.lstsq(matrix, shifts[use], rcond=None)
            residual = np.sqrt(np.mean((matrix @ solution - shifts[use]) ** 2))
            if best is None or residual < best[0]:
                best = (residual, tf, ts, solution)
    residual, tf, ts, solution = best
    return dict(delta=solution[:kicks], transient=solution[kicks:2 * kicks],
                slow=solution[2 * kicks:], tau_fast=tf, tau_slow=ts, residual=residual)


def fourier_fit(phases, values, harmonics):
    """Coefficients [a0, a1, b1, a2, b2, ...] of a0 + sum(an cos(2 pi n x) + bn sin(2 pi n x)), x in cycles."""
    phases = _finite("phases", phases)
    values = _finite("values", values)
    if phases.size != values.size:
        raise ValueError("phases and values differ in length")
    if phases.size < 2 * harmonics + 2:
        raise ValueError(f"{phases.size} samples cannot fix {harmonics} harmonics")
    matrix = fourier_matrix(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = np.sqrt(np.mean((matrix @ coefficients - values) ** 2))
    return coefficients, residual


def fourier_matrix(phases, harmonics):
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * n * phases), np.sin(2 * np.pi * n * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_matrix(np.asarray(phases, dtype=float), harmonics) @ np.asarray(coefficients)


def loglog_interp(frequencies, spectra, at):
    """Spectra (last axis over frequency) interpolated in log-log at the frequencies `at`."""
    frequencies = _finite("frequencies", frequencies)
    spectra = _finite("spectra", spectra)
    if np.any(spectra <= 0):
        raise ValueError("a noise spectrum is zero or negative")
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.min() < frequencies[0] * 0.999 or at.max() > frequencies[-1] * 1.001:
        raise ValueError(f"frequencies {at.min():.3e} to {at.max():.3e} Hz lie outside the sweep")
    logs = np.log(spectra.reshape(-1, frequencies.size))
    out = np.array([np.interp(np.log(at), np.log(frequencies), row) for row in logs])
    return np.exp(out).reshape(spectra.shape[:-1] + at.shape)


def oscillator_phase_noise(offsets, f0, phases, frequencies, sources):
    """L(f) in dBc/Hz by Hajimiri and Lee's method, from frozen-point noise and the impulse sensitivity.

    phases: the frozen points, in cycles, equally spaced over one cycle.
    sources: {name: (spectra, fast, slow, tau_slow)}, where spectra[j, k] is the one-sided noise
    current density (A^2/Hz) at point j and frequency k, fast[j] the phase that a unit charge of that
    source leaves at point j (rad/C) and slow[j] the part of it that builds up with tau_slow (s).
    Harmonic n of the effective sensitivity takes the noise at n*f0, harmonic 0 the noise at the offset.
    Returns L for every offset and the share of each source.
    """
    offsets = _finite("offsets", offsets)
    phases = _finite("frozen phases", phases)
    points = phases.size
    if points < 4 or points % 2:
        raise ValueError("the frozen points must be an even number, at least 4")
    spacing = np.diff(np.sort(phases))
    if not np.allclose(spacing, 1 / points, rtol=1e-6, atol=1e-9):
        raise ValueError("the frozen points must be equally spaced over one cycle")
    if not f0 > 0:
        raise ValueError("the oscillator frequency must be positive")

    # Negative and positive harmonics differ once the slow part makes the sensitivity complex.
    harmonics = np.arange(-(points // 2) + 1, points // 2 + 1)
    rotation = np.exp(-2j * np.pi * np.outer(harmonics, phases))
    bands = np.abs(harmonics)
    totals = {}
    for name, (spectra, fast, slow, tau_slow) in sources.items():
        spectra = np.asarray(spectra, dtype=float)
        fast = _finite(f"{name} sensitivity", fast)
        slow = _finite(f"{name} slow sensitivity", slow)
        if spectra.shape != (points, len(frequencies)) or fast.size != points or slow.size != points:
            raise ValueError(f"source {name}: shapes do not match the frozen points")
        carrier_bands = np.sqrt(loglog_interp(frequencies, spectra, np.maximum(bands, 1) * f0))
        baseband = np.sqrt(loglog_interp(frequencies, spectra, offsets))
        rate = np.empty(offsets.size)
        for index, offset in enumerate(offsets):
            sensitivity = fast + slow / (1 + 2j * np.pi * offset * tau_slow)
            amplitude = np.where(bands[None, :] == 0, baseband[:, index:index + 1], carrier_bands)
            terms = np.sum(rotation * (sensitivity[:, None] * amplitude).T, axis=1) / points
            rate[index] = np.sum(np.abs(terms) ** 2)
        totals[name] = rate / (2 * (2 * np.pi * offsets) ** 2)
    total = sum(totals.values())
    shares = {name: value / total for name, value in totals.items()}
    return 10 * np.log10(total), shares


def window_coefficients(start, stop, period, harmonics):
    """Fourier coefficients g_n, n = -N..N, of a window that is 1 from start to stop in each period."""
    n = np.arange(-harmonics, harmonics + 1)
    coefficients = np.empty(n.size, dtype=complex)
    coefficients[n == 0] = (stop - start) / period
    k = n[n != 0]
    coefficients[n != 0] = (np.exp(-2j * np.pi * k * stop / period)
                            - np.exp(-2j * np.pi * k * start / period)) / (-2j * np.pi * k)
    return n, coefficients


def gated_pump_noise(offsets, frequencies, spectra, width_up, width_dn, period):
    """Low-frequency noise current density (A^2/Hz) of a pump whose sources are on for part of each period.

    spectra: {"up", "dn", "both", "off"} output noise current densities of the frozen states, over
    `frequencies`. The UP source is on from 0 to width_up and the DN source for the last width_dn of
    that; the output carries UP minus DN, and their correlation follows from the state with both on.
    Each gated source folds its noise from every harmonic of the reference onto the offsets.
    """
    offsets = _finite("offsets", offsets)
    frequencies = _finite("frequencies", frequencies)
    if not 0 < width_dn <= width_up < period:
        raise ValueError("pulse widths must satisfy 0 < width_dn <= width_up < period")
    for key in ("up", "dn", "both", "off"):
        if key not in spectra:
            raise ValueError(f"pump state {key!r} missing")
        _finite(f"pump state {key}", spectra[key])
    if offsets.max() >= 0.5 / period:
        raise ValueError("offsets must stay below half the reference frequency")

    harmonics = int(frequencies[-1] * period)
    if harmonics < 20:
        raise ValueError("the sweep must reach at least 20 harmonics of the reference")
    n, g_up = window_coefficients(0.0, width_up, period, harmonics)
    _, g_dn = window_coefficients(width_up - width_dn, width_up, period, harmonics)
    _, g_off = window_coefficients(width_up, period, period, harmonics)
    up, dn, both, off = (np.asarray(spectra[key], dtype=float) for key in ("up", "dn", "both", "off"))
    cross = (up + dn - both) / 2

    def at(values, frequency):
        return np.interp(np.log(frequency), np.log(frequencies), values)

    folded = np.abs(n[n != 0]) / period
    weights_up = np.abs(g_up[n != 0]) ** 2
    weights_dn = np.abs(g_dn[n != 0]) ** 2
    weights_cross = np.real(g_up[n != 0] * np.conj(g_dn[n != 0]))
    weights_off = np.abs(g_off[n != 0]) ** 2
    aliased = (np.sum(weights_up * at(up, folded)) + np.sum(weights_dn * at(dn, folded))
               - 2 * np.sum(weights_cross * at(cross, folded)) + np.sum(weights_off * at(off, folded)))

    # Parseval: what the harmonics beyond the sweep still hold, at the sweep's last value
    duty_up, duty_dn, duty_off = width_up / period, width_dn / period, 1 - width_up / period
    top = frequencies[-1]
    aliased += ((duty_up - np.sum(np.abs(g_up) ** 2)) * at(up, top)
                + (duty_dn - np.sum(np.abs(g_dn) ** 2)) * at(dn, top)
                - 2 * (duty_dn - np.sum(np.real(g_up * np.conj(g_dn)))) * at(cross, top)
                + (duty_off - np.sum(np.abs(g_off) ** 2)) * at(off, top))

    g0_up, g0_dn, g0_off = (g[n == 0].real[0] for g in (g_up, g_dn, g_off))
    direct = (g0_up ** 2 * at(up, offsets) + g0_dn ** 2 * at(dn, offsets)
              - 2 * g0_up * g0_dn * at(cross, offsets) + g0_off ** 2 * at(off, offsets))
    result = direct + aliased
    if np.any(result <= 0):
        raise ValueError("the pump's gated noise came out zero or negative")
    return result


def white_and_corner(frequencies, density):
    """Fit density = white*(1 + corner/f) with equal weight on every point's relative error."""
    frequencies = _finite("frequencies", frequencies)
    density = _finite("density", density)
    if frequencies.size != density.size or frequencies.size < 3:
        raise ValueError("need at least three points of equal length")
    if np.any(density <= 0):
        raise ValueError("density must be positive")
    matrix = np.column_stack([np.ones_like(frequencies), 1 / frequencies]) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(density), rcond=None)
    if white <= 0:
        raise ValueError("the fit found no white floor")
    fitted = white + flicker / frequencies
    error_db = np.max(np.abs(10 * np.log10(np.clip(fitted, 1e-300, None) / density)))
    return white, max(flicker, 0.0) / white, error_db


def timing_variance(times, density):
    """Variance (s^2) of an edge's time from white noise: (1/2) of the integral of density over time.

    density: one-sided density (s^2/Hz) of the noise currents weighted by the edge's shift per unit
    charge, with the circuit frozen at each of `times`.
    """
    times = _finite("times", times)
    density = _finite("weighted density", density)
    if density.size != times.size:
        raise ValueError("the density does not match the times")
    if np.any(density < 0):
        raise ValueError("negative noise density")
    return 0.5 * np.trapezoid(density, times)


def edge_floor_dbc(sigma, f_edge):
    """Phase-noise floor (dBc/Hz) of a clock whose edges, one a period, carry independent jitter sigma (s)."""
    if not sigma > 0 or not f_edge > 0:
        raise ValueError("jitter and frequency must be positive")
    return 10 * np.log10((2 * np.pi * f_edge * sigma) ** 2 / f_edge)


def varactor_gates(netlist, subckt="vco"):
    """Gate nodes of the MOS varactors (devices with rfmode=1) in a subcircuit of a SPICE netlist."""
    lines, inside, gates = [], False, []
    for raw in netlist.splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == subckt.lower()
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and "rfmode=1" in words:
            if len(words) < 6:
                raise ValueError(f"varactor {words[0]} has too few nodes")
            gates.append(words[2])
    if not gates:
        raise ValueError(f"no varactor (rfmode=1) found in subcircuit {subckt}")
    if len(set(gates)) != len(gates):
        raise ValueError("two varactors share a gate node")
    return gates


def cycle_means(time, values, rising):
    """Mean of each row of values over every cycle between consecutive rising crossings."""
    time = _finite("time", time)
    values = np.atleast_2d(_finite("values", values))
    rising = _finite("rising crossings", rising)
    if values.shape[1] != time.size:
        raise ValueError("values and time differ in length")
    if rising[0] < time[0] or rising[-1] > time[-1] or rising.size < 2:
        raise ValueError("the crossings lie outside the run")
    area = np.concatenate([np.zeros((values.shape[0], 1)),
                           np.cumsum(0.5 * (values[:, 1:] + values[:, :-1]) * np.diff(time), axis=1)], axis=1)
    at = np.array([np.interp(rising, time, row) for row in area])
    return np.diff(at, axis=1) / np.diff(rising)


def gate_gains(shifts, plus_means, minus_means, periods):
    """Tuning gain of each gate (Hz/V) from two runs that drive the gates with currents of both signs.

    shifts[n]: half the phase difference (rad) of the runs at rising crossing n + 1.
    plus_means, minus_means: each gate's mean voltage over every cycle (gate by cycle) in each run;
    periods: the cycles' lengths. Half the difference of the means drives the phase as
    2 pi * sum_k gain_k * integral of it, which is fitted by least squares.
    Returns the gains and the fit's rms residual (rad).
    """
    shifts = _finite("phase shifts", shifts)
    plus_means = np.atleast_2d(_finite("first run's gate means", plus_means))
    minus_means = np.atleast_2d(_finite("second run's gate means", minus_means))
    periods = _finite("periods", periods)
    if plus_means.shape != minus_means.shape or plus_means.shape[1] != periods.size or shifts.size != periods.size:
        raise ValueError("shifts, means and periods differ in length")
    if periods.size < 4 * plus_means.shape[0]:
        raise ValueError("too few cycles for the gates' gains")
    drive = np.cumsum(0.5 * (plus_means - minus_means) * periods, axis=1)
    matrix = 2 * np.pi * drive.T
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("the gates' drives cannot be told apart")
    gains, *_ = np.linalg.lstsq(matrix, shifts, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ gains - shifts) ** 2)))
    return gains, residual


def fm_noise_dbc(offsets, frequency_density):
    """L(f) in dBc/Hz of a carrier whose frequency carries noise of one-sided density (Hz^2/Hz)."""
    offsets = _finite("offsets", offsets)
    frequency_density = _finite("frequency noise density", frequency_density)
    if frequency_density.shape != offsets.shape:
        raise ValueError("offsets and density differ in length")
    if np.any(frequency_density <= 0) or np.any(offsets <= 0):
        raise ValueError("offsets and density must be positive")
    return 10 * np.log10(frequency_density / (2 * offsets ** 2))


def power_sum_dbc(*curves):
    """Sum of uncorrelated noise curves given in dB."""
    if not curves:
        raise ValueError("no curves to add")
    curves = [_finite("noise curve", curve) for curve in curves]
    if any(curve.shape != curves[0].shape for curve in curves):
        raise ValueError("the curves differ in length")
    return 10 * np.log10(sum(10 ** (curve / 10) for curve in curves))


def _statements(netlist):
    """Statements of a SPICE netlist, continuation lines joined and comments dropped, in lower case."""
    statements = []
    for raw in netlist.splitlines():
        line = raw.split("$")[0].strip().lower()
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            statements.append(line)
    return statements


def _flatten(netlist, subckt):
    """Transistors of a subcircuit, flattened: (drain, gate, source) with inner nodes as inst.node and
    ports under their own names, and the list of inner nodes."""
    definitions, current = {}, None
    for statement in _statements(netlist):
        words = statement.split()
        if words[0] == ".subckt":
            current = words[1]
            definitions[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            definitions[current][1].append(words)

    def walk(name, prefix, mapping):
        if name not in definitions:
            raise ValueError(f"no subcircuit {name} in the netlist")
        ports, body = definitions[name]

        def resolve(node):
            if node in mapping:
                return mapping[node]
            return node if node in ("0", "gnd") else prefix + node

        devices, inner = [], []
        for words in body:
            if not words[0].startswith("x"):
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            model, pins = nodes[-1], [resolve(node) for node in nodes[:-1]]
            for pin, node in zip(pins, nodes[:-1]):
                if node not in ports and node not in ("0", "gnd") and pin not in inner:
                    inner.append(pin)
            if model in definitions:
                child_ports = definitions[model][0]
                child_devices, child_inner = walk(model, f"{prefix}{words[0]}.", dict(zip(child_ports, pins)))
                devices += child_devices
                inner += [node for node in child_inner if node not in inner]
            elif "nmos" in model or "pmos" in model:
                devices.append(tuple(pins[:3]))
        return devices, inner

    ports = definitions.get(subckt.lower(), ([], []))[0]
    return walk(subckt.lower(), "", {port: port for port in ports})


def inner_nodes(netlist, subckt):
    """Nodes inside a subcircuit that are not its ports, with those of its own subcircuits as inst.node."""
    return _flatten(netlist, subckt)[1]


def held_nodes(netlist, subckt, kicked):
    """Inner nodes to hold at a frozen point: all but the kicked ones and those that reach a kicked node
    through a transistor's channel, so that every device driving a kicked node stays free."""
    devices, inner = _flatten(netlist, subckt)
    kicked = set(kicked)
    beside = set()
    for drain, _, source in devices:
        if drain in kicked:
            beside.add(source)
        if source in kicked:
            beside.add(drain)
    return [node for node in inner if node not in kicked and node not in beside]
