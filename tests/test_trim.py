import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hushspur import trim  # noqa: E402


def test_g0_is_read_from_the_controller():
    assert trim.g0_reset() == 3530


def test_g0_must_be_set_once(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "hushspur_ctrl.sv").write_text("localparam G0_RESET = 16'd10;\nG0_RESET = 16'd12;\n")
    with pytest.raises(ValueError):
        trim.g0_reset(tmp_path)


def test_count_is_the_prescaler_count_of_the_long_gate():
    # 7/29 of 5.81 GHz over 3.84 us is 5385.3 edges, 7/28 of it 5577.6
    assert trim.count(5.81e9, 29) == 5385
    assert trim.count(5.81e9, 28) == 5577
    with pytest.raises(ValueError):
        trim.count(-5.8e9, 29)


def counting(frequencies):
    """A band search's oscillator that records the bands it is asked for."""
    asked = []

    def frequency(band):
        asked.append(band)
        return frequencies[band]

    return frequency, asked


def spaced(nearest_above, step=150e6):
    """Bands step apart at the vdd/2 preset, band nearest_above lying 40 MHz above 5.8 GHz."""
    return {band: 5.84e9 + (nearest_above - band) * step for band in range(8)}


def test_search_counts_the_sequencers_bands_and_keeps_the_nearer():
    # band 2 lies 40 MHz above, band 3 110 MHz below: 4, then 2, then 3, and band 2 is kept
    frequency, asked = counting(spaced(2))
    band, counts = trim.search_band(frequency, 29)
    assert band == 2
    assert asked == [4, 2, 3]
    assert list(counts) == [4, 2, 3]
    assert counts[2] == trim.count(5.84e9, 29, trim.SHORT_GATE_CYCLES) >= trim.TARGET_COUNT > counts[3]
    # band 5 lies 40 MHz above, band 6 110 MHz below: 4, 6, 5, and band 5 is kept
    frequency, asked = counting(spaced(5))
    assert trim.search_band(frequency, 29)[0] == 5
    assert asked == [4, 6, 5]


def test_search_keeps_the_band_below_when_it_is_nearer():
    # band 3 lies 120 MHz above and band 4 30 MHz below
    frequencies = {band: 5.92e9 + (3 - band) * 150e6 for band in range(8)}
    frequency, asked = counting(frequencies)
    assert trim.search_band(frequency, 29)[0] == 4
    assert asked == [4, 2, 3]


def test_search_counts_the_missing_end_of_the_bracket():
    # every band above the target: the bracket ends at band 7, counted by the steps
    frequency, asked = counting({band: 5.9e9 + (7 - band) * 150e6 for band in range(8)})
    with pytest.raises(ValueError, match="band 7"):
        trim.search_band(frequency, 29)
    assert asked == [4, 6, 7]
    # every band below: bracket code 0, never counted by the steps, is counted at the end
    frequency, asked = counting({band: 5.7e9 - band * 150e6 for band in range(8)})
    with pytest.raises(ValueError, match="band 0"):
        trim.search_band(frequency, 29)
    assert asked == [4, 2, 1, 0]


def test_search_keeps_the_first_counted_of_two_equal_distances():
    # bands 2 and 3 both count 20 above the target: band 2 is counted first
    frequencies = spaced(2)
    frequencies[3] = frequencies[2]
    frequencies[4] = 5.6e9
    frequency, asked = counting(frequencies)
    assert trim.search_band(frequency, 29)[0] == 2


def test_search_refuses_a_missing_frequency():
    for bad in (float("nan"), -5.8e9, None):
        frequencies = spaced(2)
        frequencies[2] = bad
        with pytest.raises(ValueError):
            trim.search_band(counting(frequencies)[0], 29)


def test_trim_levels_add_the_test_current_and_the_leakage_through_r2():
    held, driven = trim.trim_levels(0.4, 40e-6, 1e-9, 7000.0)
    assert held == pytest.approx(0.400007)
    assert driven == pytest.approx(0.680007)
    for bad in ((0.4, -40e-6, 1e-9, 7000.0), (0.4, 40e-6, 1e-9, 0.0), (float("nan"), 40e-6, 1e-9, 7000.0),
                (0.4, "40u", 1e-9, 7000.0)):
        with pytest.raises(ValueError):
            trim.trim_levels(*bad)


def test_trim_code_follows_the_oscillator_gain():
    # 0.28 V of test drive at 300 MHz/V is 84 MHz, 78.2 counts of 7/29 over 3.84 us
    full, delta = trim.trim(5.8e9, 5.884e9, 29, 1847)
    assert delta in (77, 78, 79)
    assert full == round(1847 / delta)
    half, _ = trim.trim(5.8e9, 5.842e9, 29, 1847)
    assert 1.9 < half / full < 2.1
    with pytest.raises(ValueError):
        trim.trim(5.884e9, 5.8e9, 29, 1847)


def test_clamped_trim_returns_the_sequencer_limits():
    # counts 4634 and 4708 at N = 29 give a difference of 74
    assert trim.trim(5.0e9, 5.08e9, 29, 10000, clamp=True) == (63, 74)
    assert trim.trim(5.0e9, 5.08e9, 29, 100, clamp=True) == (8, 74)
    with pytest.raises(ValueError):
        trim.trim(5.0e9, 5.08e9, 29, 10000)


def test_a_whole_count_is_not_rounded_down():
    # 5.8 GHz over 29/7 for 3.84 us is exactly 5376 cycles
    assert trim.count(5.8e9, 29) == 5376
