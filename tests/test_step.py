import numpy as np
import pytest

from hushspur import step

F_REF = 200e6
T_REF = 1 / F_REF
PS = 1e-12


def settling(count=40, first=3.2e-9, late=100 * PS, locked=56 * PS):
    """Edges and offsets of a damped step from -late to the locked offset."""
    reference = first + T_REF * np.arange(count)
    k = np.arange(count)
    offsets = locked - (late + locked) * np.exp(-k / 6) * np.cos(k / 5)
    return reference, offsets


def write(path, reference, offsets, header=",".join(step.MODEL_COLUMNS)):
    lines = [header] + [f"{k},{r:.12e},{o:.6e},0.525" for k, (r, o) in enumerate(zip(reference, offsets))]
    path.write_text("\n".join(lines) + "\n")
    return path


# matching and the largest difference

def test_identical_runs_differ_by_nothing():
    reference, offsets = settling()
    assert step.largest_difference(reference, offsets, reference, offsets, F_REF) == (0.0, 0)


def test_one_cycle_off_by_a_known_time_gives_that_time_and_cycle():
    reference, offsets = settling()
    model = offsets.copy()
    model[17] += 12 * PS
    largest, cycle = step.largest_difference(reference, offsets, reference, model, F_REF)
    assert largest == pytest.approx(12 * PS, rel=1e-9)
    assert cycle == 17


def test_sign_of_the_difference_does_not_matter():
    reference, offsets = settling()
    model = offsets.copy()
    model[5] -= 9 * PS
    assert step.largest_difference(reference, offsets, reference, model, F_REF) == (pytest.approx(9 * PS), 5)


@pytest.mark.parametrize("early, late", [(3, 20), (20, 3)])
def test_the_larger_of_two_unequal_differences_wins_in_either_order(early, late):
    reference, offsets = settling()
    model = offsets.copy()
    model[early] += 4 * PS
    model[late] -= 11 * PS
    assert step.largest_difference(reference, offsets, reference, model, F_REF) == (pytest.approx(11 * PS), late)


def test_a_model_twice_as_slow_is_caught():
    reference, offsets = settling()
    locked = np.mean(offsets[-10:])
    slow = locked - (100 * PS + locked) * np.exp(-np.arange(offsets.size) / 12) * np.cos(np.arange(offsets.size) / 10)
    largest, _ = step.largest_difference(reference, offsets, reference, slow, F_REF)
    assert step.error_pct(largest, abs(offsets[0] - locked)) > 20


def test_cycles_are_matched_by_reference_edge_not_by_row():
    reference, offsets = settling()
    # the model's file starts one cycle earlier and runs on past the settling run
    model_reference = np.concatenate(([reference[0] - T_REF], reference, [reference[-1] + T_REF]))
    model_offsets = np.concatenate(([-300 * PS], offsets, [900 * PS]))
    model_offsets[1 + 8] += 7 * PS
    assert step.largest_difference(reference, offsets, model_reference, model_offsets, F_REF) == (
        pytest.approx(7 * PS), 8)


def test_dropped_settling_cycles_are_skipped_and_kept_ones_still_match():
    reference, offsets = settling()
    kept = np.delete(np.arange(reference.size), [4, 5])
    model = offsets.copy()
    model[6] += 3 * PS
    assert step.largest_difference(reference[kept], offsets[kept], reference, model, F_REF) == (
        pytest.approx(3 * PS), 6)


def test_a_missing_model_cycle_fails():
    reference, offsets = settling()
    with pytest.raises(ValueError, match="no cycle 12"):
        step.largest_difference(reference, offsets, np.delete(reference, 12), np.delete(offsets, 12), F_REF)


def test_a_model_edge_off_the_grid_fails():
    reference, offsets = settling()
    shifted = reference.copy()
    shifted[9] += 0.3 * T_REF
    with pytest.raises(ValueError, match="grid"):
        step.largest_difference(reference, offsets, shifted, offsets, F_REF)


@pytest.mark.parametrize("bad", [np.array([]), np.array([np.nan, 1.0])])
def test_empty_or_nan_series_fail(bad):
    reference, offsets = settling()
    with pytest.raises(ValueError):
        step.largest_difference(reference, offsets, bad, bad, F_REF)
    with pytest.raises(ValueError):
        step.largest_difference(bad, bad, reference, offsets, F_REF)


def test_unequal_lengths_fail():
    reference, offsets = settling()
    with pytest.raises(ValueError):
        step.largest_difference(reference, offsets[:-1], reference, offsets, F_REF)


# percentage

def test_error_pct_is_a_share_of_the_step():
    assert step.error_pct(31 * PS, 155 * PS) == pytest.approx(20.0)
    assert step.error_pct(0.0, 155 * PS) == 0.0


@pytest.mark.parametrize("largest, size", [(-1 * PS, 155 * PS), (1 * PS, 0.0), (float("nan"), 155 * PS),
                                           (1 * PS, float("inf"))])
def test_error_pct_refuses_nonsense(largest, size):
    with pytest.raises(ValueError):
        step.error_pct(largest, size)


# the model's file

def test_model_file_reads_back(tmp_path):
    reference, offsets = settling()
    data = step.read_model_step(write(tmp_path / "step.csv", reference, offsets))
    assert np.allclose(data["reference_s"], reference, rtol=0, atol=1e-21)
    assert np.allclose(data["offset_s"], offsets, rtol=0, atol=1e-17)
    assert data["cycle"][-1] == reference.size - 1


def test_model_file_with_a_wrong_header_fails(tmp_path):
    reference, offsets = settling()
    with pytest.raises(ValueError, match="first line"):
        step.read_model_step(write(tmp_path / "step.csv", reference, offsets, header="cycle,offset_s,reference_s,vtune_v"))


def test_model_file_missing_empty_or_garbled_fails(tmp_path):
    with pytest.raises(OSError):
        step.read_model_step(tmp_path / "absent.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text(",".join(step.MODEL_COLUMNS) + "\n")
    with pytest.raises(ValueError):
        step.read_model_step(empty)
    reference, offsets = settling(count=5)
    garbled = write(tmp_path / "garbled.csv", reference, offsets)
    garbled.write_text(garbled.read_text().replace("0.525\n", "volts\n", 1))
    with pytest.raises(ValueError, match="not a row of numbers"):
        step.read_model_step(garbled)
    short = write(tmp_path / "short.csv", reference, offsets)
    short.write_text(short.read_text() + "5,2.8e-08\n")
    with pytest.raises(ValueError, match="columns"):
        step.read_model_step(short)
    nan = write(tmp_path / "nan.csv", reference, offsets)
    nan.write_text(nan.read_text().replace("0.525\n", "nan\n", 1))
    with pytest.raises(ValueError, match="NaN"):
        step.read_model_step(nan)


# the model's offsets at the settling run's cycles, and offsets.csv

def test_matched_offsets_follow_the_reference_edges_not_the_rows():
    reference, offsets = settling(count=12)
    # the model has one cycle before the settling run's first and two after its last
    model_reference = np.concatenate([[reference[0] - T_REF], reference, reference[-1] + T_REF * np.arange(1, 3)])
    model_offsets = np.concatenate([[9.0], offsets + 3 * PS, [0.0, 0.0]])
    matched = step.matched_offsets(reference, model_reference, model_offsets, F_REF)
    assert np.allclose(matched, offsets + 3 * PS, rtol=0, atol=1e-18)


def test_matched_offsets_fail_on_a_missing_cycle_or_bad_input():
    reference, offsets = settling(count=12)
    with pytest.raises(ValueError):
        step.matched_offsets(reference, reference[:-1], offsets[:-1], F_REF)
    with pytest.raises(ValueError):
        step.matched_offsets(reference, reference, offsets[:-1], F_REF)
    broken = offsets.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        step.matched_offsets(reference, reference, broken, F_REF)


def write_offsets(path, rows, header=",".join(step.OFFSETS_COLUMNS)):
    path.write_text("\n".join([header] + [",".join(str(value) for value in row) for row in rows]) + "\n")
    return path


def test_offsets_file_reads_back(tmp_path):
    rows = [(3.2e-9, -2e-10, -1.9e-10), (8.2e-9, -1.5e-10, -1.4e-10), (13.2e-9, -1e-10, -1.1e-10)]
    data = step.read_offsets(write_offsets(tmp_path / "offsets.csv", rows))
    assert np.allclose(data["model_offset_s"], [-1.9e-10, -1.4e-10, -1.1e-10], rtol=0, atol=1e-22)
    assert np.allclose(data["ref_edge_s"], [3.2e-9, 8.2e-9, 13.2e-9], rtol=0, atol=1e-22)


@pytest.mark.parametrize("header, rows", [
    ("ref_edge_s,offset_s", [(1e-9, 2e-12), (2e-9, 3e-12)]),
    (None, [(1e-9, 2e-12), (2e-9, 3e-12)]),
    (None, [(1e-9, 2e-12, 1e-12)]),
    (None, [(1e-9, 2e-12, "nan"), (2e-9, 3e-12, 1e-12)]),
    (None, [(1e-9, 2e-12, "ps"), (2e-9, 3e-12, 1e-12)]),
])
def test_offsets_file_short_or_garbled_fails(tmp_path, header, rows):
    path = write_offsets(tmp_path / "offsets.csv", rows, header or ",".join(step.OFFSETS_COLUMNS))
    with pytest.raises(ValueError):
        step.read_offsets(path)
    with pytest.raises((ValueError, OSError)):
        step.read_offsets(tmp_path / "missing.csv")


def test_lock_plot_draws_both_runs_and_refuses_a_bad_file(tmp_path):
    import subprocess
    import sys
    from pathlib import Path

    script = Path(__file__).resolve().parents[1] / "benches" / "lock_plot.py"
    reference, offsets = settling(count=20)
    rows = list(zip(reference, offsets, offsets + 2 * PS))
    good = write_offsets(tmp_path / "offsets.csv", rows)
    done = subprocess.run([sys.executable, script, good, tmp_path / "lock.png"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "lock.png").read_bytes()[:4] == b"\x89PNG"
    old = write_offsets(tmp_path / "old.csv", [(r, o) for r, o in zip(reference, offsets)], "ref_edge_s,offset_s")
    done = subprocess.run([sys.executable, script, old, tmp_path / "old.png"], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "old.png").exists()
