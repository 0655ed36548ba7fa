from pathlib import Path

import pytest

from hushspur import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def corners(check):
    return {corner: CASES / f"{check}_{corner}.rpt" for corner in ("slow", "fast")}


# known answers
def test_setup_known_answer():
    assert flow.path_slacks(CASES / "setup_slow.rpt", "max", "slow") == [1.2345, 0.4321]
    assert flow.worst_slack(corners("setup"), "max") == (0.4321, "slow")


def test_hold_known_answer_keeps_the_sign():
    assert flow.worst_slack(corners("hold"), "min") == (-0.0130, "fast")


# a worst picked in either order
def test_worst_path_in_either_order():
    last = flow.path_slacks(CASES / "hold_fast.rpt", "min", "fast")
    first = flow.path_slacks(CASES / "hold_fast_worst_first.rpt", "min", "fast")
    assert min(last) == min(first) == -0.0130
    assert last == list(reversed(first))


def test_worst_corner_in_either_order():
    slow_worse = {"slow": CASES / "setup_slow.rpt", "fast": CASES / "setup_fast.rpt"}
    fast_worse = {"slow": CASES / "setup_slow.rpt", "fast": CASES / "setup_fast_worse.rpt"}
    assert flow.worst_slack(slow_worse, "max") == (0.4321, "slow")
    assert flow.worst_slack(fast_worse, "max") == (0.2110, "fast")


# swapped checks or corners
def test_hold_report_read_as_setup_fails():
    with pytest.raises(flow.ReportError, match="min path in the max report"):
        flow.path_slacks(CASES / "hold_slow.rpt", "max", "slow")


def test_corner_mix_up_fails():
    with pytest.raises(flow.ReportError, match="at slow in the fast report"):
        flow.worst_slack({"fast": CASES / "setup_slow.rpt"}, "max")


# missing or garbled reports
@pytest.mark.parametrize("name", ["setup_truncated.rpt", "setup_sign.rpt", "no_paths.rpt", "absent.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(flow.ReportError):
        flow.path_slacks(CASES / name, "max", "slow")


def test_no_corners_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_slack({}, "max")


# detailed router
def test_route_violations_last_count():
    assert flow.route_violations(CASES / "route_converged.log") == 0
    assert flow.route_violations(CASES / "route_left.log") == 3


@pytest.mark.parametrize("name", ["route_crashed.log", "absent.log"])
def test_route_without_count_fails(name):
    with pytest.raises(flow.ReportError):
        flow.route_violations(CASES / name)


# KLayout DRC
def test_drc_markers_by_rule():
    assert flow.drc_markers([CASES / "drc_clean.lyrdb"]) == {}
    assert flow.drc_markers([CASES / "drc_markers.lyrdb"]) == {"M1.b": 2, "M2.b": 2}


@pytest.mark.parametrize("names", [["drc_garbled.lyrdb"], ["absent.lyrdb"], []])
def test_bad_drc_database_fails(names):
    with pytest.raises(flow.ReportError):
        flow.drc_markers([CASES / name for name in names])


# typical corner
def test_typical_figures():
    figures = flow.typical_figures(CASES / "typical.rpt")
    assert figures["cells"] == 3682
    assert figures["area_um2"] == 62169
    assert figures["utilisation_pct"] == 40
    assert figures["power_mw"] == pytest.approx(7.119983)


@pytest.mark.parametrize("name", ["typical_no_power.rpt", "absent.rpt"])
def test_typical_without_figures_fails(name):
    with pytest.raises(flow.ReportError):
        flow.typical_figures(CASES / name)
