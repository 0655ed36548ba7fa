from pathlib import Path

import numpy as np
import pytest

from hushspur import noise

F0 = 5.8e9
POINTS = 24
X = np.arange(POINTS) / POINTS
FREQUENCIES = np.logspace(3, np.log10(13 * F0), 90)
OFFSETS = np.array([1e5, 1e6, 1e7])


def flat(value):
    return np.full((POINTS, FREQUENCIES.size), value)


def expected_dbc(rate, offsets=OFFSETS):
    return 10 * np.log10(rate / (2 * (2 * np.pi * offsets) ** 2))


# oscillator phase noise

def test_white_noise_on_a_sine_sensitivity():
    # Hajimiri and Lee: L = Gamma_rms^2 * S / (2 q^2 dw^2), here with h = Gamma/q = 2e13 sin(x)
    density, amplitude = 1e-23, 2e13
    sources = {"tank": (flat(density), amplitude * np.sin(2 * np.pi * X), np.zeros(POINTS), 1e-9)}
    dbc, shares = noise.oscillator_phase_noise(OFFSETS, F0, X, FREQUENCIES, sources)
    assert np.allclose(dbc, expected_dbc(amplitude ** 2 / 2 * density), atol=0.01)
    assert np.allclose(shares["tank"], 1.0)


def test_doubling_the_sensitivity_adds_six_db():
    one = {"tank": (flat(1e-23), 1e13 * np.cos(2 * np.pi * X), np.zeros(POINTS), 1e-9)}
    two = {"tank": (flat(1e-23), 2e13 * np.cos(2 * np.pi * X), np.zeros(POINTS), 1e-9)}
    low, _ = noise.oscillator_phase_noise(OFFSETS, F0, X, FREQUENCIES, one)
    high, _ = noise.oscillator_phase_noise(OFFSETS, F0, X, FREQUENCIES, two)
    assert np.allclose(high - low, 20 * np.log10(2), atol=1e-6)


def test_flicker_reaches_the_phase_through_the_mean_alone():
    flicker = 1e-18 / FREQUENCIES
    mean = 3e12
    sources = {"tail": (np.tile(flicker, (POINTS, 1)), np.full(POINTS, mean), np.zeros(POINTS), 1e-9)}
    dbc, _ = noise.oscillator_phase_noise(OFFSETS, F0, X, FREQUENCIES, sources)
    assert np.allclose(dbc, expected_dbc(mean ** 2 * 1e-18 / OFFSETS), atol=0.01)
    # a sensitivity without mean leaves the flicker at the carrier's harmonics only, far lower
    sources = {"tail": (np.tile(flicker, (POINTS, 1)), mean * np.sin(2 * np.pi * X), np.zeros(POINTS), 1e-9)}
    sine, _ = noise.oscillator_phase_noise(OFFSETS, F0, X, FREQUENCIES, sources)
    assert np.all(sine < dbc - 30)


def test_noise_present_for_half_the_cycle_counts_half():
    density, amplitude = 1e-23, 2e13
    gated = np.where(X[:, None] < 0.5, density, density * 1e-12) * np.ones(FREQUENCIES.size)
    sources = {"pair": (gated, amplitude * np.ones(POINTS), np.zeros(POINTS), 1e-9)}
    dbc, _ = noise.oscillator_phase_noise(OFFSETS, F0, X, FREQUENCIES, sources)
    # the mean of h^2 S over the cycle is half of h^2 S
    assert np.allclose(dbc, expected_dbc(amplitude ** 2 * density / 2), atol=0.01)


def test_slow_part_acts_below_its_corner_only():
    density, slow, tau = 1e-23, 1e13, 10e-9
    sources = {"bias": (flat(density), np.zeros(POINTS), np.full(POINTS, slow), tau)}
    offsets = np.array([1e5, 1 / (2 * np.pi * tau), 1e9])
    dbc, _ = noise.oscillator_phase_noise(offsets, F0, X, FREQUENCIES, sources)
    rate = slow ** 2 * density / (1 + (2 * np.pi * offsets * tau) ** 2)
    assert np.allclose(dbc, expected_dbc(rate, offsets), atol=0.01)


def test_two_sources_add_and_share():
    a = {"a": (flat(1e-23), 1e13 * np.sin(2 * np.pi * X), np.zeros(POINTS), 1e-9)}
    b = {"b": (flat(3e-23), 1e13 * np.sin(2 * np.pi * X), np.zeros(POINTS), 1e-9)}
    dbc, shares = noise.oscillator_phase_noise(OFFSETS, F0, X, FREQUENCIES, {**a, **b})
    alone, _ = noise.oscillator_phase_noise(OFFSETS, F0, X, FREQUENCIES, a)
    assert np.allclose(dbc - alone, 10 * np.log10(4), atol=1e-6)
    assert np.allclose(shares["a"], 0.25) and np.allclose(shares["b"], 0.75)


def test_phase_noise_rejects_bad_inputs():
    good = (flat(1e-23), np.ones(POINTS), np.zeros(POINTS), 1e-9)
    with pytest.raises(ValueError):
        noise.oscillator_phase_noise(OFFSETS, F0, X ** 1.1, FREQUENCIES, {"a": good})
    with pytest.raises(ValueError):
        noise.oscillator_phase_noise(OFFSETS, F0, X, FREQUENCIES, {"a": (flat(-1e-23),) + good[1:]})
    with pytest.raises(ValueError):
        noise.oscillator_phase_noise(OFFSETS, F0, X, FREQUENCIES, {"a": (flat(np.nan),) + good[1:]})
    with pytest.raises(ValueError):
        noise.oscillator_phase_noise(OFFSETS, F0, X, FREQUENCIES, {"a": (flat(1e-23)[:-1],) + good[1:]})
    with pytest.raises(ValueError):
        noise.oscillator_phase_noise(np.array([1e12]), F0, X, FREQUENCIES, {"a": good})


# kicks

def synthetic_runs(deltas, kick_times, period, transient, tau_fast, slow, tau_slow, count):
    """Crossings of a run kicked with +q and one with -q, the first with a slowly drifting frequency."""
    n = np.arange(count)
    base = n * period / 2 + 1e-3 * period * (n / count) ** 2 * count
    response = np.zeros(count)
    for time, delta, start in zip(kick_times, deltas, transient):
        age = base - time
        after = age > 0
        response[after] += (delta + start * np.exp(-age[after] / tau_fast)
                            + slow * (1 - np.exp(-age[after] / tau_slow)))
    # a phase gain moves a crossing earlier
    shift = -response / (2 * np.pi) * period
    return base + shift, base - shift


def test_kick_fit_recovers_shifts_signs_and_tail():
    period = 1 / F0
    rng = np.random.default_rng(3)
    kicks = 20
    kick_times = (12 + 6 * np.arange(kicks) + rng.uniform(0, 1, kicks)) * period
    phases = rng.uniform(0, 1, kicks)
    deltas = 4e-3 * np.sin(2 * np.pi * phases) + 5e-4
    transient = rng.uniform(-1e-3, 1e-3, kicks)
    slow_total, tau_fast, tau_slow = -4e-4, 3 * period, 40 * period
    plus, minus = synthetic_runs(deltas, kick_times, period, transient, tau_fast, slow_total, tau_slow,
                                 2 * (12 + 6 * kicks + 1))
    rising = plus[::2]
    times, shifts = noise.phase_shifts(plus, minus, rising)
    fit = noise.fit_kick_response(times, shifts, kick_times, phases, period, period,
                                  tau_fast=tau_fast, tau_slow=tau_slow)
    assert np.allclose(fit["delta"], deltas, rtol=0, atol=2e-5)
    assert fit["slow"][0] == pytest.approx(slow_total, abs=2e-5)
    assert fit["residual"] < 1e-5


def test_kick_fit_finds_its_time_constants():
    period = 1 / F0
    kicks = 20
    kick_times = (12 + 6 * np.arange(kicks) + 0.3) * period
    phases = (np.arange(kicks) + 0.5) / kicks
    deltas = 4e-3 * np.cos(2 * np.pi * phases)
    plus, minus = synthetic_runs(deltas, kick_times, period, np.full(kicks, 1e-3), 2.5 * period, -5e-4,
                                 30 * period, 2 * (12 + 6 * kicks + 1))
    times, shifts = noise.phase_shifts(plus, minus, plus[::2])
    fit = noise.fit_kick_response(times, shifts, kick_times, phases, period, period)
    assert fit["tau_fast"] == pytest.approx(2.5 * period, rel=0.1)
    assert np.allclose(fit["delta"], deltas, rtol=0, atol=1e-4)


def test_crossing_inside_a_kick_pulse_is_left_out():
    period = 1 / F0
    kicks = 20
    kick_times = (12 + 6 * np.arange(kicks) + 0.25) * period
    phases = (np.arange(kicks) + 0.5) / kicks
    deltas = 4e-3 * np.sin(2 * np.pi * phases)
    plus, minus = synthetic_runs(deltas, kick_times, period, np.zeros(kicks), 2 * period, 0.0, 40 * period,
                                 2 * (12 + 6 * kicks + 1))
    # the pulse of kick 5 straddles a crossing and moves it, though the crossing lies before its centre
    kick_times[5] = plus[np.searchsorted(plus, kick_times[5])] + 0.5e-12
    plus, minus = synthetic_runs(deltas, kick_times, period, np.zeros(kicks), 2 * period, 0.0, 40 * period,
                                 2 * (12 + 6 * kicks + 1))
    inside = np.searchsorted(plus, kick_times[5]) - 1
    plus[inside] += 30e-15
    minus[inside] -= 30e-15
    times, shifts = noise.phase_shifts(plus, minus, plus[::2])
    kept = noise.fit_kick_response(times, shifts, kick_times, phases, period, period, guard=2e-12,
                                   tau_fast=2 * period, tau_slow=40 * period)
    spoiled = noise.fit_kick_response(times, shifts, kick_times, phases, period, period,
                                      tau_fast=2 * period, tau_slow=40 * period)
    assert np.allclose(kept["delta"], deltas, rtol=0, atol=2e-5)
    assert np.max(np.abs(spoiled["delta"] - deltas)) > 1e-4


def test_later_crossing_is_a_phase_lag():
    period = 1 / F0
    plus = np.array([0.0, 0.5, 1.0, 1.5]) * period + np.array([0, 0, 1e-15, 1e-15])
    minus = np.array([0.0, 0.5, 1.0, 1.5]) * period - np.array([0, 0, 1e-15, 1e-15])
    _, shifts = noise.phase_shifts(plus, minus, plus[::2])
    assert shifts[2] == pytest.approx(-2 * np.pi * 1e-15 / period, rel=1e-4)
    assert shifts[0] == 0


def test_kick_phases_and_pairing():
    period = 1 / F0
    rising = np.arange(10) * period
    assert np.allclose(noise.kick_phases(np.array([3.25, 5.75]) * period, rising), [0.25, 0.75])
    with pytest.raises(ValueError):
        noise.kick_phases(np.array([20.0]) * period, rising)
    with pytest.raises(ValueError):
        noise.pair_crossings(rising, rising[:-1], period)
    with pytest.raises(ValueError):
        noise.pair_crossings(rising, rising + period / 4, period)


def test_fourier_fit_is_exact_on_its_own_series():
    x = np.linspace(0, 1, 20, endpoint=False) + 0.013
    values = 1 + 2 * np.cos(2 * np.pi * x) - 3 * np.sin(2 * np.pi * 2 * x)
    coefficients, residual = noise.fourier_fit(x, values, 3)
    assert np.allclose(coefficients, [1, 2, 0, 0, -3, 0, 0], atol=1e-12)
    assert np.allclose(noise.fourier_value(coefficients, [0.25]), [1 - 3 * np.sin(np.pi)])
    with pytest.raises(ValueError):
        noise.fourier_fit(x[:5], values[:5], 3)


# pump

PUMP_F = np.logspace(3, np.log10(50e9), 80)
PERIOD = 5e-9
LOW = np.array([1e3, 1e4, 1e5])


def pump_spectra(up, dn, both, off=1e-40):
    return {"up": up, "dn": dn, "both": both, "off": np.full(PUMP_F.size, off)}


def test_white_up_noise_scales_with_its_duty():
    white = 1e-22 * np.ones(PUMP_F.size)
    tiny = 1e-40 * np.ones(PUMP_F.size)
    result = noise.gated_pump_noise(LOW, PUMP_F, pump_spectra(white, tiny, white), 250e-12, 170e-12, PERIOD)
    assert np.allclose(result, 1e-22 * 250e-12 / PERIOD, rtol=1e-3)


def test_flicker_scales_with_the_duty_squared():
    flicker = 1e-16 / PUMP_F
    tiny = 1e-40 * np.ones(PUMP_F.size)
    result = noise.gated_pump_noise(LOW, PUMP_F, pump_spectra(flicker, tiny, flicker), 250e-12, 170e-12, PERIOD)
    assert np.allclose(result, (250e-12 / PERIOD) ** 2 * 1e-16 / LOW, rtol=0.02)


def test_ratioed_pump_cancels_common_slow_noise():
    # The bias's slow noise moves both currents; with Idn*width_dn = Iup*width_up it cancels.
    flicker = 1e-16 / PUMP_F
    up_gain, width_up, width_dn = 1.0, 250e-12, 170e-12
    dn_gain = up_gain * width_up / width_dn
    spectra = pump_spectra(up_gain ** 2 * flicker, dn_gain ** 2 * flicker, (up_gain - dn_gain) ** 2 * flicker)
    result = noise.gated_pump_noise(LOW, PUMP_F, spectra, width_up, width_dn, PERIOD)
    alone = noise.gated_pump_noise(LOW, PUMP_F, pump_spectra(up_gain ** 2 * flicker, 1e-40 + 0 * flicker,
                                                             up_gain ** 2 * flicker), width_up, width_dn, PERIOD)
    assert np.all(result < 1e-3 * alone)


def test_pump_noise_rejects_bad_inputs():
    white = 1e-22 * np.ones(PUMP_F.size)
    with pytest.raises(ValueError):
        noise.gated_pump_noise(LOW, PUMP_F, {"up": white, "dn": white, "both": white}, 250e-12, 170e-12, PERIOD)
    with pytest.raises(ValueError):
        noise.gated_pump_noise(LOW, PUMP_F, pump_spectra(white, white, white), 170e-12, 250e-12, PERIOD)
    with pytest.raises(ValueError):
        noise.gated_pump_noise(np.array([2e8]), PUMP_F, pump_spectra(white, white, white), 250e-12, 170e-12, PERIOD)
    with pytest.raises(ValueError):
        noise.gated_pump_noise(LOW, PUMP_F, pump_spectra(white * np.nan, white, white), 250e-12, 170e-12, PERIOD)


def test_white_and_corner_fit():
    f = np.logspace(3, 7, 30)
    white, corner, error = noise.white_and_corner(f, 2e-24 * (1 + 3e5 / f))
    assert white == pytest.approx(2e-24, rel=1e-6)
    assert corner == pytest.approx(3e5, rel=1e-6)
    assert error < 1e-6
    with pytest.raises(ValueError):
        noise.white_and_corner(f, -np.ones(f.size))
    with pytest.raises(ValueError):
        noise.white_and_corner(f[:2], np.ones(2))


# edge timing

def test_timing_variance_and_floor():
    times = np.linspace(0, 40e-12, 41)
    h = np.where((times >= 10e-12) & (times <= 30e-12), 1e3, 0.0)
    variance = noise.timing_variance(times, h ** 2 * 4e-24)
    assert variance == pytest.approx(0.5 * 1e6 * 4e-24 * 20e-12, rel=0.06)
    # 100 fs a 200 MHz edge: (2 pi 200e6 100e-15)^2 / 200e6
    assert noise.edge_floor_dbc(100e-15, 200e6) == pytest.approx(-161.03, abs=0.01)
    with pytest.raises(ValueError):
        noise.timing_variance(times, -np.ones(times.size))
    with pytest.raises(ValueError):
        noise.timing_variance(times, np.ones(times.size - 1))
    with pytest.raises(ValueError):
        noise.edge_floor_dbc(0.0, 200e6)


# netlist readers

NETLIST = (Path(__file__).resolve().parent / "cases" / "noise_netlist.spice").read_text()


def test_varactor_gates_are_read_from_the_netlist():
    assert noise.varactor_gates(NETLIST) == ["gate_p", "gate_n"]
    with pytest.raises(ValueError):
        noise.varactor_gates(NETLIST, subckt="path")


def test_inner_nodes_and_the_ones_held():
    assert noise.inner_nodes(NETLIST, "path") == ["outb", "xretime.y", "xretime.mid", "xretime.stack"]
    # the stack node beside the kicked output stays free, so that its device's noise reaches the output
    assert noise.held_nodes(NETLIST, "path", ["outb"]) == ["xretime.y", "xretime.mid"]
    with pytest.raises(ValueError):
        noise.inner_nodes(NETLIST, "missing")


# varactor gates

def test_cycle_means_of_a_sine_and_a_step():
    time = np.linspace(0, 10e-9, 20001)
    rising = np.arange(1, 10) * 1e-9
    values = np.vstack([0.5 + 0.2 * np.sin(2 * np.pi * 1e9 * time), np.where(time > 5e-9, 1.0, 0.0)])
    means = noise.cycle_means(time, values, rising)
    assert means.shape == (2, 8)
    assert np.allclose(means[0], 0.5, atol=1e-6)
    assert np.allclose(means[1], [0, 0, 0, 0, 1, 1, 1, 1], atol=1e-3)
    with pytest.raises(ValueError):
        noise.cycle_means(time, values, np.array([20e-9, 21e-9]))


def test_gate_gains_recover_known_gains():
    # two gates driven one after the other, each with its own lag, and gains of -100 and -40 MHz/V
    cycles, period = 120, 1 / 5.8e9
    t = np.arange(cycles) * period
    drive = np.vstack([np.where(t > 10e-9, 0, 1 - np.exp(-t / 5e-9)) * 0.01,
                       np.where(t > 10e-9, 1 - np.exp(-(t - 10e-9) / 3e-9), 0) * 0.01])
    gains = np.array([-100e6, -40e6])
    periods = np.full(cycles, period)
    shifts = 2 * np.pi * np.cumsum(drive * periods, axis=1).T @ gains
    fitted, residual = noise.gate_gains(shifts, 0.6 + drive, 0.6 - drive, periods)
    assert np.allclose(fitted, gains, rtol=1e-9)
    assert residual < 1e-12
    with pytest.raises(ValueError):
        noise.gate_gains(shifts, np.vstack([drive[0], drive[0]]), -np.vstack([drive[0], drive[0]]), periods)
    with pytest.raises(ValueError):
        noise.gate_gains(shifts[:-1], drive, -drive, periods)


def test_fm_noise_and_power_sum():
    # white frequency noise of 1 Hz^2/Hz: L(1 MHz) = 1 / (2 * 1e12), -123.0 dBc/Hz
    offsets = np.array([1e5, 1e6])
    assert np.allclose(noise.fm_noise_dbc(offsets, np.ones(2)), [-103.01, -123.01], atol=0.01)
    assert np.allclose(noise.power_sum_dbc(np.array([-110.0]), np.array([-110.0])), -106.99, atol=0.01)
    with pytest.raises(ValueError):
        noise.fm_noise_dbc(offsets, np.array([1.0, 0.0]))
    with pytest.raises(ValueError):
        noise.power_sum_dbc(np.zeros(2), np.zeros(3))
