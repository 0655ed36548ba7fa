import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hushspur import trim  # noqa: E402


def linear_oscillator(band, vtune):
    """Bands 150 MHz apart, 300 MHz/V, band 4 on 5.8 GHz at 0.6 V."""
    return 5.8e9 + (4 - band) * 150e6 + 300e6 * (vtune - 0.6)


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


def test_search_keeps_the_nearest_band():
    assert trim.search_band({3: 5.95e9, 4: 5.79e9, 5: 5.64e9}, 5.8e9) == 4
    assert trim.search_band({3: 5.83e9, 4: 5.70e9}, 5.8e9) == 3
    with pytest.raises(ValueError):
        trim.search_band({}, 5.8e9)
    with pytest.raises(ValueError):
        trim.search_band({4: float("nan")}, 5.8e9)


def test_trim_levels_add_the_test_current_and_the_leakage_through_r2():
    held, driven = trim.trim_levels(0.4, 40e-6, 1e-9, 7000.0)
    assert held == pytest.approx(0.400007)
    assert driven == pytest.approx(0.680007)
    for bad in ((0.4, -40e-6, 1e-9, 7000.0), (0.4, 40e-6, 1e-9, 0.0), (float("nan"), 40e-6, 1e-9, 7000.0),
                (0.4, "40u", 1e-9, 7000.0)):
        with pytest.raises(ValueError):
            trim.trim_levels(*bad)


def test_controller_code_of_a_linear_oscillator():
    result = trim.controller_code(linear_oscillator, 0.6, 0.4, 40e-6, 0.0, 7000.0, 29, 1847)
    assert result["band"] == 4
    # 0.28 V of test drive at 300 MHz/V is 84 MHz, 78.2 counts of 7/29 over 3.84 us
    assert result["delta"] in (78, 79)
    assert result["delta"] == trim.count(result["f_driven"], 29) - trim.count(result["f_held"], 29)
    assert result["code"] == round(1847 / result["delta"])
    assert result["f_driven"] - result["f_held"] == pytest.approx(84e6)


def test_controller_code_follows_the_oscillator_gain():
    def half_gain(band, vtune):
        return 5.8e9 + (4 - band) * 150e6 + 150e6 * (vtune - 0.6)

    full = trim.controller_code(linear_oscillator, 0.6, 0.4, 40e-6, 0.0, 7000.0, 29, 1847)["code"]
    half = trim.controller_code(half_gain, 0.6, 0.4, 40e-6, 0.0, 7000.0, 29, 1847)["code"]
    assert 1.9 < half / full < 2.1


def test_controller_code_fails_when_the_count_falls():
    def falling(band, vtune):
        return 5.8e9 + (4 - band) * 150e6 - 300e6 * (vtune - 0.6)

    with pytest.raises(ValueError):
        trim.controller_code(falling, 0.6, 0.4, 40e-6, 0.0, 7000.0, 29, 1847)


def test_clamped_trim_returns_the_sequencer_limits():
    # counts 4634 and 4708 at N = 29 give a difference of 74
    assert trim.trim(5.0e9, 5.08e9, 29, 10000, clamp=True) == (63, 74)
    assert trim.trim(5.0e9, 5.08e9, 29, 100, clamp=True) == (8, 74)
    with pytest.raises(ValueError):
        trim.trim(5.0e9, 5.08e9, 29, 10000)


def test_a_whole_count_is_not_rounded_down():
    # 5.8 GHz over 29/7 for 3.84 us is exactly 5376 cycles
    assert trim.count(5.8e9, 29) == 5376
