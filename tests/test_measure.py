import math
from pathlib import Path

import numpy as np
import pytest

from hushspur import measure

CASES = Path(__file__).resolve().parent / "cases"
F_REF = 200e6
T_REF = 1 / F_REF
PS = 1e-12


def clock(edges, t_end, rise=20e-12, high=T_REF / 2, step=5e-12):
    """A 0 to 1.2 V clock with linear edges whose midpoints are the given rising edges."""
    corners_t, corners_v = [0.0], [0.0]
    for edge in edges:
        for time, value in ((edge - rise / 2, 0.0), (edge + rise / 2, 1.2),
                            (edge + high - rise / 2, 1.2), (edge + high + rise / 2, 0.0)):
            corners_t.append(time)
            corners_v.append(value)
    corners_t.append(t_end)
    corners_v.append(0.0)
    rng = np.random.default_rng(1)
    grid = np.cumsum(rng.uniform(0.3, 1.7, int(t_end / step)) * step)
    t = np.union1d(grid[grid < t_end], corners_t)
    return t, np.interp(t, corners_t, corners_v)


def reference_edges(count, start=1e-9):
    return start + T_REF * np.arange(count)


# crossings

def test_crossings_rise_and_fall_of_clock():
    edges = reference_edges(6)
    t, v = clock(edges, 32e-9)
    assert np.allclose(measure.crossings(t, v, 0.6, "rise"), edges, rtol=0, atol=1e-16)
    assert np.allclose(measure.crossings(t, v, 0.6, "fall"), edges + T_REF / 2, rtol=0, atol=1e-16)


def test_crossings_interpolates_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, -1.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])
    assert measure.crossings(t, v, -0.5, "fall") == pytest.approx([2.5])


def test_crossings_rejects_bad_input():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        measure.crossings([], [], 0.5)
    with pytest.raises(ValueError):
        measure.crossings(t, [0.0, 1.0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings(t, [0.0, math.nan, 1.0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings(t, [0.0, 1.0, 0.0], 0.5, "both")


# wrdata files

def test_read_wrdata_pairs():
    data = measure.read_wrdata(CASES / "wrdata_pairs.txt", ["ref", "vtune"])
    assert list(data) == ["time", "ref", "vtune"]
    assert data["time"] == pytest.approx(1e-10 * np.arange(6), abs=1e-22)
    assert data["ref"] == pytest.approx(0.24 * np.arange(6))
    assert data["vtune"] == pytest.approx(0.6 + 1e-3 * np.arange(6))


def test_read_wrdata_header_and_single_scale():
    named = measure.read_wrdata(CASES / "wrdata_vecnames.txt", ["ref", "vtune"])
    single = measure.read_wrdata(CASES / "wrdata_singlescale.txt", ["ref", "vtune"], single_scale=True)
    for data in (named, single):
        assert data["time"].size == 6
        assert data["vtune"][-1] == pytest.approx(0.605)
        assert data["ref"][-1] == pytest.approx(1.2)


@pytest.mark.parametrize("name, columns, single", [
    ("wrdata_garbled.txt", ["ref", "vtune"], False),
    ("wrdata_truncated.txt", ["ref", "vtune"], False),
    ("wrdata_two_scales.txt", ["ref", "vtune"], False),
    ("wrdata_pairs.txt", ["ref"], False),
    ("wrdata_pairs.txt", ["ref", "vtune", "fb"], False),
    ("wrdata_vecnames.txt", ["ref", "vtune", "fb"], True),
    ("wrdata_singlescale.txt", ["ref"], True),
    ("wrdata_singlescale.txt", ["ref", "vtune"], False),
])
def test_read_wrdata_rejects_garbled_or_wrong_width(name, columns, single):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name, columns, single_scale=single)


def test_read_wrdata_rejects_missing_and_empty_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt", ["ref"])
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(empty, ["ref"])
    nan = tmp_path / "nan.txt"
    nan.write_text(" 0.0 1.0\n 1.0 nan\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(nan, ["ref"])


# edge offsets

def test_edge_offsets_of_delayed_feedback():
    ref_edges = reference_edges(12)
    t_ref, v_ref = clock(ref_edges, 62e-9)
    t_fb, v_fb = clock(ref_edges + 37 * PS, 62e-9)
    ref = measure.crossings(t_ref, v_ref, 0.6)
    fb = measure.crossings(t_fb, v_fb, 0.6)

    late = measure.edge_offsets(ref, fb)
    assert late.size == 12
    assert np.allclose(late, 37 * PS, rtol=0, atol=1e-15)
    early = measure.edge_offsets(fb, ref)
    assert np.allclose(early, -37 * PS, rtol=0, atol=1e-15)


def test_edge_offsets_pair_nearest_and_skip_unpaired_ends():
    ref = reference_edges(6)
    fb = ref[1:4] + np.array([-120, 40, 130]) * PS
    times, offsets = measure.edge_pairs(ref, fb)
    assert times == pytest.approx(ref[1:4])
    assert offsets / PS == pytest.approx([-120, 40, 130])


def test_edge_offsets_rejects_too_few_pairs_and_bad_edges():
    ref = reference_edges(4)
    with pytest.raises(ValueError):
        measure.edge_offsets(ref, [ref[2] + 10 * PS])
    with pytest.raises(ValueError):
        measure.edge_offsets(ref, [])
    with pytest.raises(ValueError):
        measure.edge_offsets(ref[::-1], ref)
    with pytest.raises(ValueError):
        measure.edge_offsets(ref, [ref[0], math.nan])


# lock wander and step

def settling_offsets():
    """137 ps decaying to a locked offset of 25 ps, with +-0.6 ps left in the last cycles."""
    cycles = np.arange(40)
    tail = np.where(cycles % 2 == 0, 0.6, -0.6) * (cycles >= 30)
    return (25 + 112 * np.exp(-cycles / 3.0) * (cycles < 30) + tail) * PS


def test_lock_wander_of_last_ten():
    offsets = settling_offsets()
    assert measure.lock_wander_ps(offsets) == pytest.approx(1.2, abs=1e-9)
    assert measure.lock_wander_ps(offsets, last=40) == pytest.approx(137 - 24.4, abs=1e-6)


def test_lock_wander_rejects_too_few_offsets():
    with pytest.raises(ValueError):
        measure.lock_wander_ps(np.zeros(9) * PS)
    with pytest.raises(ValueError):
        measure.lock_wander_ps([])


def test_step_of_both_signs():
    offsets = settling_offsets()
    assert measure.step_ps(offsets) == pytest.approx(112.0, abs=1e-6)
    mirrored = 50 * PS - offsets
    assert measure.step_ps(mirrored) == pytest.approx(112.0, abs=1e-6)
    with pytest.raises(ValueError):
        measure.step_ps(offsets[:10])


# frequency error

def vco_edges(ppm_first, ppm_last, cycles=40, n=29):
    """Rising edges of an oscillator at n f_ref, ppm_first off for half the run, then ppm_last off."""
    period_first = 1 / (n * F_REF * (1 + ppm_first * 1e-6))
    period_last = 1 / (n * F_REF * (1 + ppm_last * 1e-6))
    half = cycles * n // 2
    first = 1e-9 + period_first * np.arange(half)
    last = first[-1] + period_last * np.arange(1, half + 1)
    return np.concatenate((first, last))


@pytest.mark.parametrize("ppm", [37.0, -37.0])
def test_freq_error_of_last_ten_cycles(ppm):
    edges = vco_edges(2000.0, ppm)
    assert measure.freq_error_ppm(edges, 29, F_REF) == pytest.approx(ppm, abs=1e-3)
    assert measure.freq_error_ppm(edges, 28, F_REF) == pytest.approx((29 / 28 * (1 + ppm * 1e-6) - 1) * 1e6, abs=1e-3)


def test_freq_error_over_a_window():
    edges = vco_edges(2000.0, 20.0)
    assert measure.freq_error_ppm(edges, 29, F_REF, window=(2e-9, 80e-9)) == pytest.approx(2000.0, abs=1e-3)
    assert measure.mean_frequency(edges, 2e-9, 80e-9) == pytest.approx(29 * F_REF * 1.002, rel=1e-9)


def test_freq_error_rejects_bad_input():
    edges = vco_edges(0.0, 0.0)
    with pytest.raises(ValueError):
        measure.mean_frequency(edges, 0.0, 1e-9)
    with pytest.raises(ValueError):
        measure.freq_error_ppm([], 29, F_REF)
    with pytest.raises(ValueError):
        measure.freq_error_ppm(edges, 0, F_REF)
    with pytest.raises(ValueError):
        measure.freq_error_ppm(edges[::-1], 29, F_REF)


# Fourier component

def ripple(t, amplitude=1e-4, phase=0.7):
    """Tuning line at 0.6 V with an f_ref ripple and a second harmonic."""
    return (0.6 + amplitude * np.sin(2 * np.pi * F_REF * t + phase)
            + 0.5 * amplitude * np.cos(4 * np.pi * F_REF * t) + 1e-3 * np.sin(2 * np.pi * 3 * F_REF * t))


def uneven_grid(t_end, points_per_period=400, seed=2):
    rng = np.random.default_rng(seed)
    step = T_REF / points_per_period
    return np.concatenate(([0.0], np.cumsum(rng.uniform(0.2, 1.8, int(1.2 * t_end / step)) * step)))


def test_fourier_component_amplitude_on_uneven_grid():
    t = uneven_grid(30e-9)
    t = t[t <= 30e-9]
    v = ripple(t)
    t0 = 7.13e-9
    found = measure.fourier_component(t, v, F_REF, t0, t0 + 4 * T_REF)
    assert found == pytest.approx(1e-4, rel=1e-3)
    assert measure.fourier_component(t, v, 2 * F_REF, t0, t0 + 4 * T_REF) == pytest.approx(0.5e-4, rel=1e-3)


def test_fourier_component_window_off_by_less_than_one_percent():
    t = uneven_grid(30e-9)
    t = t[t <= 30e-9]
    v = ripple(t)
    found = measure.fourier_component(t, v, F_REF, 2e-9, 2e-9 + 4.004 * T_REF)
    assert found == pytest.approx(1e-4, rel=0.02)


def test_fourier_component_rejects_bad_window():
    t = uneven_grid(30e-9)
    t = t[t <= 30e-9]
    v = ripple(t)
    with pytest.raises(ValueError):
        measure.fourier_component(t, v, F_REF, 2e-9, 2e-9 + 2.5 * T_REF)
    with pytest.raises(ValueError):
        measure.fourier_component(t, v, F_REF, 2e-9, 2e-9 + 0.5 * T_REF)
    with pytest.raises(ValueError):
        measure.fourier_component(t, v, F_REF, 20e-9, 20e-9 + 3 * T_REF)
    with pytest.raises(ValueError):
        measure.fourier_component(t, v, -F_REF, 2e-9, 2e-9 + T_REF)
    with pytest.raises(ValueError):
        measure.fourier_component(t[:-1], v, F_REF, 2e-9, 2e-9 + T_REF)


def pulse_train(t, level, start, width, periods, edge=0.1e-12):
    """Current pulses of one level and width, one a reference period from start, with short linear edges."""
    corners_t, corners_v = [], []
    for k in range(periods):
        begin = start + k * T_REF
        corners_t += [begin - edge / 2, begin + edge / 2, begin + width - edge / 2, begin + width + edge / 2]
        corners_v += [0.0, level, level, 0.0]
    return np.interp(t, corners_t, corners_v, left=0.0, right=0.0)


def pulse_phasor(level, start, width, origin):
    """Peak-convention f_ref component of one such pulse a period, phase against origin."""
    omega = 2 * np.pi * F_REF
    return 2 * F_REF * level * (np.exp(-1j * omega * (start - origin))
                                - np.exp(-1j * omega * (start + width - origin))) / (1j * omega)


def test_fourier_phasor_gives_amplitude_and_phase_against_the_window_start():
    t = uneven_grid(30e-9)
    t = t[t <= 30e-9]
    v = ripple(t, amplitude=1e-4, phase=0.7)
    t0 = 7.13e-9
    found = measure.fourier_phasor(t, v, F_REF, t0, t0 + 4 * T_REF)
    # 1e-4 sin(w t + 0.7) is 1e-4 cos(w (t - t0) + w t0 + 0.7 - pi/2)
    expected = 1e-4 * np.exp(1j * (2 * np.pi * F_REF * t0 + 0.7 - np.pi / 2))
    assert abs(found - expected) < 1e-3 * 1e-4
    assert abs(found) == pytest.approx(measure.fourier_component(t, v, F_REF, t0, t0 + 4 * T_REF), rel=1e-9)


def test_fourier_phasor_of_a_later_signal_lags():
    t = uneven_grid(30e-9)
    t = t[t <= 30e-9]
    delay = 0.3e-9
    early = measure.fourier_phasor(t, ripple(t), F_REF, 5e-9, 5e-9 + 3 * T_REF)
    late = measure.fourier_phasor(t, ripple(t - delay), F_REF, 5e-9, 5e-9 + 3 * T_REF)
    assert late / early == pytest.approx(np.exp(-2j * np.pi * F_REF * delay), abs=1e-3)


def test_a_pulse_train_gives_its_known_harmonic_and_charge():
    t = np.union1d(uneven_grid(30e-9), np.arange(0, 30e-9, 1e-12))
    t = t[t <= 30e-9]
    level, start, width = 480e-6, 3.5e-9, 0.3e-9
    current = pulse_train(t, level, start, width, periods=5)
    t0 = 2e-9
    expected = pulse_phasor(level, start, width, t0)
    # peak convention: 2 f I w sinc(f w)
    assert abs(expected) == pytest.approx(2 * F_REF * level * width * np.sinc(F_REF * width), rel=1e-9)
    assert measure.fourier_phasor(t, current, F_REF, t0, t0 + 3 * T_REF) == pytest.approx(expected, rel=1e-3)
    one = measure.interval_phasor(t, current, F_REF, t0, t0 + T_REF, t0)
    assert one == pytest.approx(expected, rel=1e-3)
    assert measure.interval_integral(t, current, t0, t0 + T_REF) == pytest.approx(level * width, rel=1e-3)


def test_interval_phasors_of_the_pieces_add_up_to_the_period():
    t = np.union1d(uneven_grid(30e-9), np.arange(0, 30e-9, 1e-12))
    t = t[t <= 30e-9]
    current = pulse_train(t, 480e-6, 3.5e-9, 0.3e-9, periods=5) - pulse_train(t, 690e-6, 3.6e-9, 0.2e-9, periods=5)
    t0 = 2e-9
    cuts = [t0, 3.55e-9, 3.7e-9, 3.81e-9, t0 + T_REF]
    pieces = [measure.interval_phasor(t, current, F_REF, a, b, t0) for a, b in zip(cuts[:-1], cuts[1:])]
    whole = measure.interval_phasor(t, current, F_REF, t0, t0 + T_REF, t0)
    assert sum(pieces) == pytest.approx(whole, rel=1e-9)
    # the UP piece alone is the UP pulse's share before 3.55 ns
    assert pieces[0] == pytest.approx(pulse_phasor(480e-6, 3.5e-9, 0.05e-9, t0), rel=1e-2)
    # moving the origin later turns the phasor forward
    later = measure.interval_phasor(t, current, F_REF, t0, t0 + T_REF, t0 + 1e-9)
    assert later == pytest.approx(whole * np.exp(2j * np.pi * F_REF * 1e-9), rel=1e-9)


def test_interval_measures_reject_bad_intervals():
    t = np.linspace(0, 10e-9, 1001)
    v = np.ones_like(t)
    assert measure.interval_integral(t, v, 2e-9, 2e-9) == 0
    with pytest.raises(ValueError):
        measure.interval_integral(t, v, 3e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.interval_phasor(t, v, F_REF, 9e-9, 11e-9, 0.0)
    with pytest.raises(ValueError):
        measure.interval_phasor(t, v, -F_REF, 1e-9, 2e-9, 0.0)
    with pytest.raises(ValueError):
        measure.interval_integral(t, np.where(t > 5e-9, np.nan, v), 1e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.fourier_phasor(t, v, F_REF, 1e-9, 1e-9 + 1.5 * T_REF)


# spur

def test_spur_dbc_exact():
    assert measure.spur_dbc(300e6, 1e-4, 200e6) == pytest.approx(20 * math.log10(300e6 * 1e-4 / (2 * 200e6)), abs=1e-12)
    assert measure.spur_dbc(300e6, 1e-4, 200e6) == pytest.approx(-82.4988, abs=1e-4)
    assert measure.spur_dbc(600e6, 1e-4, 200e6) - measure.spur_dbc(300e6, 1e-4, 200e6) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("kv, dv, f_ref", [(0, 1e-4, 200e6), (300e6, -1e-4, 200e6), (300e6, 1e-4, 0),
                                            (math.nan, 1e-4, 200e6)])
def test_spur_dbc_rejects_non_positive(kv, dv, f_ref):
    with pytest.raises(ValueError):
        measure.spur_dbc(kv, dv, f_ref)


# worst case

def test_worst_in_both_orders():
    assert measure.worst([1.0, -5.0, 3.0]) == (-5.0, 1)
    assert measure.worst([3.0, -5.0, 1.0]) == (-5.0, 1)
    assert measure.worst([-3.0, 4.0]) == (4.0, 1)
    assert measure.worst([4.0, -3.0]) == (4.0, 0)
    assert measure.worst([-3.0, 2.0], key=lambda value: value) == (2.0, 1)
    assert measure.worst([2.0, -3.0], key=lambda value: value) == (2.0, 0)


def test_worst_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1.0, math.nan])


# FM tone

@pytest.mark.parametrize("beta", [0.01, 0.05])
def test_fm_sideband_of_known_beta(beta):
    f_carrier, f_mod = 29 * F_REF, F_REF
    t = np.linspace(0.0, 6 * T_REF, 6 * 29 * 64 + 1)
    v = measure.fm_tone(t, f_carrier, f_mod, beta, amplitude=0.4)
    found = measure.fm_sideband_dbc(t, v, f_carrier, f_mod, T_REF, 5 * T_REF)
    assert found == pytest.approx(20 * math.log10(beta / 2), abs=0.1)


def test_fm_sideband_on_uneven_grid():
    beta = 0.02
    f_carrier, f_mod = 29 * F_REF, F_REF
    rng = np.random.default_rng(3)
    step = 1 / f_carrier / 80
    t = np.cumsum(rng.uniform(0.3, 1.7, int(6 * T_REF / step)) * step)
    v = measure.fm_tone(t, f_carrier, f_mod, beta)
    found = measure.fm_sideband_dbc(t, v, f_carrier, f_mod, T_REF, 4 * T_REF)
    assert found == pytest.approx(20 * math.log10(beta / 2), abs=0.1)


def test_fm_sideband_rejects_bad_window():
    f_carrier, f_mod = 29 * F_REF, F_REF
    t = np.linspace(0.0, 6 * T_REF, 6 * 29 * 64 + 1)
    v = measure.fm_tone(t, f_carrier, f_mod, 0.01)
    with pytest.raises(ValueError):
        measure.fm_sideband_dbc(t, v, f_carrier, f_mod, T_REF, 3.5 * T_REF)
    with pytest.raises(ValueError):
        measure.fm_sideband_dbc(t, v, f_carrier, 2 * f_carrier, T_REF, 3 * T_REF)
