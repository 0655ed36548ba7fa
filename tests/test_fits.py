import math

import numpy as np
import pytest

from hushspur import fits


# oscillator cycles and tuning curves

def test_cycle_means_finds_period_and_averages():
    t = np.linspace(0, 10e-9, 200001)
    f = 5.8e9
    differential = np.sin(2 * math.pi * f * t - 0.3)
    ramp = 0.2 + 1e8 * t
    starts, periods, (mean,) = fits.cycle_means(t, differential, ramp)
    assert np.allclose(periods, 1 / f, rtol=1e-5)
    assert np.allclose(mean, 0.2 + 1e8 * (starts + 0.5 / f), atol=1e-6)


def test_cycle_means_needs_an_oscillation():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(fits.FitError):
        fits.cycle_means(t, np.ones_like(t), t)


def test_effective_tuning_subtracts_the_mean_shift():
    v = fits.effective_tuning([0.6, 0.7], [0.04, 0.10], [0.02, 0.00])
    assert np.allclose(v, [0.57, 0.65])


def test_effective_tuning_rejects_unequal_lengths():
    with pytest.raises(fits.FitError):
        fits.effective_tuning([0.6, 0.7], [0.04], [0.02, 0.0])


def test_oscillator_table_reproduces_a_cubic():
    v = np.linspace(0.25, 0.95, 60)
    f = 5.8e9 + 4e8 * (v - 0.6) - 2e8 * (v - 0.6) ** 2 + 1e8 * (v - 0.6) ** 3
    grid = np.linspace(0.3, 0.9, 7)
    table, residual = fits.oscillator_table(v, f, grid)
    expected = 5.8e9 + 4e8 * (grid - 0.6) - 2e8 * (grid - 0.6) ** 2 + 1e8 * (grid - 0.6) ** 3
    assert np.allclose(table, expected, rtol=1e-9)
    assert residual < 1.0


def test_oscillator_table_refuses_to_reach_past_its_points():
    v = np.linspace(0.4, 0.8, 60)
    with pytest.raises(fits.FitError):
        fits.oscillator_table(v, 5.8e9 + 4e8 * v, [0.3, 0.6, 0.9])


def lc_band(band, vtune):
    """A tank of 1 nH with a band step of 34 fF and a varactor of 36 fF swing."""
    capacitance = 0.55e-12 + band * 34e-15 - 36e-15 * np.tanh((np.asarray(vtune) - 0.6) / 0.35)
    return 1 / (2 * math.pi * np.sqrt(1e-9 * capacitance))


def test_translated_table_is_exact_for_a_fixed_capacitance_step():
    grid = np.linspace(0.25, 0.95, 15)
    moved = fits.translated_table(lc_band(0, grid), float(lc_band(0, 0.6)), float(lc_band(3, 0.6)))
    assert np.allclose(moved, lc_band(3, grid), rtol=1e-12)


def test_translated_table_depends_on_which_band_is_the_source():
    grid = np.linspace(0.25, 0.95, 15)
    swapped = fits.translated_table(lc_band(3, grid), float(lc_band(0, 0.6)), float(lc_band(3, 0.6)))
    assert not np.allclose(swapped, lc_band(3, grid), rtol=1e-3)


def test_between_bands_weights_by_the_other_side():
    lower, upper = np.full(3, 1.0), np.full(3, 4.0)
    assert np.allclose(fits.between_bands(1, 0, 4, lower, upper), 1.75)
    assert np.allclose(fits.between_bands(3, 0, 4, lower, upper), 3.25)
    with pytest.raises(fits.FitError):
        fits.between_bands(5, 0, 4, lower, upper)


# filter

def two_port(frequency, c1, r2, c2, r3, c3, g1):
    s = 2j * math.pi * np.asarray(frequency)
    branch = s * c1 + g1 + 1 / (r2 + 1 / (s * c2))
    y_in = branch + 1 / r3
    y_through = np.full_like(s, -1 / r3)
    y_out = s * c3 + 1 / r3
    y_back = np.full_like(s, -1 / r3)
    return y_in, y_through, y_out, y_back


def test_filter_network_recovers_its_elements():
    frequency = np.logspace(3, 8, 21)
    truth = dict(c1=0.37e-12, r2=6.9e3, c2=26.6e-12, r3=1.0e3, c3=0.15e-12, g1=2e-9)
    result = fits.filter_network(frequency, *two_port(frequency, **truth))
    for name in ("c1", "r2", "c2", "r3", "c3"):
        assert result[name] == pytest.approx(truth[name], rel=1e-4), name
    assert result["error"] < 1e-6


def test_filter_network_tells_the_ports_apart():
    frequency = np.logspace(3, 8, 21)
    y_in, y_through, y_out, y_back = two_port(frequency, 0.37e-12, 6.9e3, 26.6e-12, 1.0e3, 0.15e-12, 0.0)
    with pytest.raises(fits.FitError):
        fits.filter_network(frequency, y_out, y_back, y_in, y_through)


def test_filter_network_rejects_garbled_input():
    frequency = np.logspace(3, 8, 21)
    ports = list(two_port(frequency, 0.37e-12, 6.9e3, 26.6e-12, 1.0e3, 0.15e-12, 0.0))
    ports[0] = ports[0].copy()
    ports[0][4] = np.nan
    with pytest.raises(fits.FitError):
        fits.filter_network(frequency, *ports)
    with pytest.raises(fits.FitError):
        fits.filter_network(frequency[:3], *(port[:3] for port in two_port(frequency, 1e-12, 7e3, 2e-11, 1e3, 1e-13, 0)))


# pump pulses

def pulse(t, level, start, tau_on, stop, tau_off):
    rising = level * (1 - np.exp(-np.clip(t - start, 0, None) / tau_on))
    at_stop = level * (1 - math.exp(-(stop - start) / tau_on))
    return np.where(t < stop, rising, at_stop * np.exp(-(t - stop) / tau_off))


def test_first_order_pulse_fit():
    t = np.linspace(0, 3e-9, 30001)
    current = pulse(t, 300e-6, 0.5e-9, 0.45e-9, 0.9e-9, 0.35e-9)
    start, tau_on = fits.first_order_rise(t, current, 300e-6)
    assert start == pytest.approx(0.5e-9, abs=2e-12)
    assert tau_on == pytest.approx(0.45e-9, rel=0.01)
    assert fits.first_order_fall(t, current) == pytest.approx(0.35e-9, rel=0.01)


def test_first_order_rise_needs_the_right_level():
    t = np.linspace(0, 3e-9, 30001)
    current = pulse(t, 300e-6, 0.5e-9, 0.45e-9, 0.9e-9, 0.35e-9)
    _, tau_half = fits.first_order_rise(t, current, 600e-6)
    assert abs(tau_half / 0.45e-9 - 1) > 0.2


def test_first_order_fall_from_peak_on_three_samples():
    t = np.arange(0, 3e-9, 20e-12)
    current = pulse(t, 300e-6, 0.5e-9, 0.45e-9, 0.9e-9, 0.03e-9)
    share = current[np.argmax(current):] / current.max()
    assert np.count_nonzero((share <= 0.9) & (share >= 0.1)) == 3
    assert fits.first_order_fall(t, current) == pytest.approx(0.03e-9, rel=0.01)
    with pytest.raises(fits.FitError):
        fits.first_order_fall(t, pulse(t, 300e-6, 0.5e-9, 0.45e-9, 0.9e-9, 0.02e-9))


def test_first_order_fits_fail_without_a_pulse():
    t = np.linspace(0, 3e-9, 3001)
    with pytest.raises(fits.FitError):
        fits.first_order_rise(t, np.zeros_like(t), 300e-6)
    with pytest.raises(fits.FitError):
        fits.first_order_fall(t, np.zeros_like(t))


def test_charge_balance_in_either_order():
    offsets = np.arange(0, 101e-12, 7e-12)
    charges = 310e-6 * (offsets - 64e-12)
    zero, slope = fits.charge_balance(offsets, charges, 20e-12)
    assert zero == pytest.approx(64e-12, abs=1e-15)
    assert slope == pytest.approx(310e-6, rel=1e-9)
    assert fits.charge_balance(offsets[::-1], charges[::-1], 20e-12) == pytest.approx((zero, slope))


def test_charge_balance_fails_without_a_sign_change():
    offsets = np.arange(0, 101e-12, 7e-12)
    with pytest.raises(fits.FitError):
        fits.charge_balance(offsets, 1e-15 + 0 * offsets, 20e-12)


# divider

def ladder(pieces):
    knots_t, knots_phase = [0.0], [0.0]
    for frequency, cycles in pieces:
        knots_t.append(knots_t[-1] + cycles / frequency)
        knots_phase.append(knots_phase[-1] + cycles)
    return np.array(knots_t), np.array(knots_phase)


def feedback_edges(knots_t, knots_phase, first, latency, count, modulus=29):
    cycles = first + modulus * np.arange(count)
    return np.interp(cycles, knots_phase, knots_t) + latency


@pytest.mark.parametrize("first", [11.5, 12.0])
def test_divider_timing_finds_latency_and_edge(first):
    knots_t, knots_phase = ladder([(5.2e9, 45), (6.2e9, 58), (7.0e9, 40), (8.0e9, 40)])
    edges = feedback_edges(knots_t, knots_phase, first, 0.41e-9, 6)
    latency, found, cycles, right = fits.divider_timing(edges, knots_t, knots_phase, 29, 4)
    assert latency == pytest.approx(0.41e-9, abs=1e-13)
    assert found == first
    assert np.allclose(cycles, 29) and right.all()


def test_divider_timing_flags_a_miscount():
    knots_t, knots_phase = ladder([(5.2e9, 45), (6.2e9, 58), (7.0e9, 40), (8.0e9, 40)])
    edges = feedback_edges(knots_t, knots_phase, 12.0, 0.41e-9, 6)
    edges[5] += 1 / 8.0e9
    _, _, cycles, right = fits.divider_timing(edges, knots_t, knots_phase, 29, 4)
    assert list(right) == [True, True, True, True, False]
    assert cycles[4] == pytest.approx(30, abs=0.01)


def test_divider_timing_allows_a_latency_that_moves_a_little_with_frequency():
    knots_t, knots_phase = ladder([(5.2e9, 45), (6.2e9, 58), (7.0e9, 40)])
    edges = feedback_edges(knots_t, knots_phase, 11.5, 0.54e-9, 5)
    edges[2:] += 5e-12
    latency, found, _, right = fits.divider_timing(edges, knots_t, knots_phase, 29, 4)
    assert found == 11.5 and right.all()
    assert latency == pytest.approx(0.5425e-9, abs=1e-13)
    # half-way between two input edges, so neither can be told from the other
    edges[2:] += 2.75e-12
    with pytest.raises(fits.FitError):
        fits.divider_timing(edges, knots_t, knots_phase, 29, 4)


def test_divider_timing_needs_two_frequencies():
    knots_t, knots_phase = ladder([(6.0e9, 200)])
    edges = feedback_edges(knots_t, knots_phase, 12.0, 0.41e-9, 5)
    with pytest.raises(fits.FitError):
        fits.divider_timing(edges, knots_t, knots_phase, 29, 4)


# phase monitor

def test_flag_edge_falling_and_rising():
    differences = np.arange(20e-12, 140e-12, 7e-12)
    early = differences < 40e-12
    late = differences > 118e-12
    assert fits.flag_edge(differences, early, rising=False) == pytest.approx(37.5e-12)
    assert fits.flag_edge(differences, late, rising=True) == pytest.approx(121.5e-12)
    with pytest.raises(fits.FitError):
        fits.flag_edge(differences, early, rising=True)


def test_flag_edge_rejects_a_flickering_flag_and_a_disordered_sweep():
    differences = np.arange(20e-12, 140e-12, 7e-12)
    flags = differences > 60e-12
    flags[3] = True
    with pytest.raises(fits.FitError):
        fits.flag_edge(differences, flags, rising=True)
    with pytest.raises(fits.FitError):
        fits.flag_edge(differences[::-1], differences[::-1] > 60e-12, rising=True)


def test_flag_bracket_and_edge_on_unequal_steps_either_way():
    # steps of 0.6 to 0.95 ps across a late edge at 104.3 ps and an early edge at 61.7 ps
    steps = np.array([0.6, 0.95, 0.7, 0.8, 0.9, 0.65, 0.85, 0.75, 0.95, 0.6]) * 1e-12
    late_sweep = 100e-12 + np.concatenate([[0.0], np.cumsum(steps)])
    late = late_sweep > 104.3e-12
    low, high = fits.flag_bracket(late_sweep, late, rising=True)
    assert low < 104.3e-12 < high and high - low <= 0.95e-12
    assert fits.flag_edge(late_sweep, late, rising=True) == pytest.approx(0.5 * (low + high))
    early_sweep = 58e-12 + np.concatenate([[0.0], np.cumsum(steps[::-1])])
    early = early_sweep < 61.7e-12
    low, high = fits.flag_bracket(early_sweep, early, rising=False)
    assert low < 61.7e-12 < high
    # a swapped direction fails
    with pytest.raises(fits.FitError):
        fits.flag_bracket(late_sweep, late, rising=False)
    with pytest.raises(fits.FitError):
        fits.flag_edge(early_sweep, early, rising=True)


def test_a_flag_that_never_changes_has_no_edge():
    sweep = 100e-12 + 0.8e-12 * np.arange(11)
    for flags in (np.zeros(11, dtype=bool), np.ones(11, dtype=bool)):
        with pytest.raises(fits.FitError, match="0 times"):
            fits.flag_bracket(sweep, flags, rising=True)
        with pytest.raises(fits.FitError, match="0 times"):
            fits.flag_edge(sweep, flags, rising=False)


def test_first_order_fits_pass_a_switching_glitch():
    t = np.linspace(0, 3e-9, 301)
    current = pulse(t, 300e-6, 0.5e-9, 0.03e-9, 0.9e-9, 0.04e-9)
    glitch = (t > 0.45e-9) & (t < 0.5e-9)
    current[glitch] = -800e-6
    current[(t > 0.5e-9) & (t < 0.53e-9)] = 900e-6
    start, tau_on = fits.first_order_rise(t, current, 300e-6)
    assert 0.49e-9 < start < 0.55e-9
    assert tau_on < 0.05e-9
    assert fits.first_order_fall(t, current, level=300e-6) < 0.06e-9
    assert fits.first_order_fall(t, pulse(t, 300e-6, 0.5e-9, 0.03e-9, 0.9e-9, 0.2e-9), level=300e-6) == \
        pytest.approx(0.2e-9, rel=0.05)


def test_the_charge_line_finds_zero_charge_and_refuses_a_falling_line():
    offsets = np.array([20e-12, 40e-12, 60e-12])
    zero, slope = fits.charge_line(offsets, 3e-6 * (offsets - 37e-12))
    assert zero == pytest.approx(37e-12, abs=1e-16)
    assert slope == pytest.approx(3e-6)
    zero, _ = fits.charge_line(offsets[::-1], 3e-6 * (offsets[::-1] - 37e-12))
    assert zero == pytest.approx(37e-12, abs=1e-16)
    with pytest.raises(fits.FitError):
        fits.charge_line(offsets, -3e-6 * (offsets - 37e-12))
    with pytest.raises(fits.FitError):
        fits.charge_line(offsets[:1], [1e-15])
    with pytest.raises(fits.FitError):
        fits.charge_line(offsets, [1e-15, np.nan, 2e-15])
