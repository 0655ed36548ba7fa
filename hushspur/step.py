"""Phase-step responses of the loop model and the settling run, cycle by cycle."""

import math
from pathlib import Path

import numpy as np

MODEL_COLUMNS = ("cycle", "reference_s", "offset_s", "vtune_v")
# the loop bench's offsets.csv: the settling run's cycles and the model's step at the same cycles
OFFSETS_COLUMNS = ("ref_edge_s", "offset_s", "model_offset_s")

# a reference edge further than this share of a period from the grid of its first edge is a fault
GRID_TOLERANCE = 0.1


def read_table(path, columns):
    """A comma-separated table with a header line of exactly these columns, as {column: array}.

    A missing, short or garbled file fails.
    """
    path = Path(path)
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0].split(",")) != tuple(columns):
        raise ValueError(f"{path}: the first line must be {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(",")
        if len(words) != len(columns):
            raise ValueError(f"{path}:{number}: {len(words)} columns where {len(columns)} were expected")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line[:80]}") from None
        if not all(map(math.isfinite, row)):
            raise ValueError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} cycle(s), at least two needed")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(columns)}


def read_model_step(path):
    """The model program's step file as {column: array}."""
    return read_table(path, MODEL_COLUMNS)


def cycle_numbers(reference, first, f_ref):
    """Reference periods from the first edge to each edge; an edge off that grid fails."""
    reference = np.asarray(reference, dtype=float)
    periods = (reference - first) * f_ref
    numbers = np.round(periods)
    if np.any(np.abs(periods - numbers) > GRID_TOLERANCE):
        raise ValueError("a reference edge lies off the reference period's grid")
    if np.any(np.diff(numbers) <= 0):
        raise ValueError("reference edges repeat or run backwards")
    return numbers.astype(int)


def matched_offsets(settle_reference, model_reference, model_offsets, f_ref):
    """The model's offset at each cycle of the settling run, matched by reference edge as
    largest_difference matches them; a settling cycle that the model lacks fails."""
    settle_reference = np.asarray(settle_reference, dtype=float)
    model_reference = np.asarray(model_reference, dtype=float)
    model_offsets = np.asarray(model_offsets, dtype=float)
    for values in (settle_reference, model_reference, model_offsets):
        if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError("edges and offsets must be non-empty series of finite numbers")
    if model_reference.size != model_offsets.size:
        raise ValueError("every model reference edge needs one offset")
    first = settle_reference[0]
    model_at = dict(zip(cycle_numbers(model_reference, first, f_ref).tolist(), model_offsets))
    numbers = cycle_numbers(settle_reference, first, f_ref).tolist()
    missing = [number for number in numbers if number not in model_at]
    if missing:
        raise ValueError(f"the model has no cycle {missing[0]} of the settling run ({len(missing)} missing)")
    return np.array([model_at[number] for number in numbers])


def read_offsets(path):
    """The loop bench's offsets.csv as {column: array}."""
    return read_table(path, OFFSETS_COLUMNS)


def largest_difference(settle_reference, settle_offsets, model_reference, model_offsets, f_ref):
    """Largest |model - settle| offset over every cycle of the settling run, and that cycle's number.

    Cycles are matched by their reference edge, counted in periods from the settling run's first
    edge, and each of them needs a model cycle; model cycles past the run are left out.
    """
    arrays = [np.asarray(values, dtype=float) for values in
              (settle_reference, settle_offsets, model_reference, model_offsets)]
    for values in arrays:
        if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError("edges and offsets must be non-empty series of finite numbers")
    settle_reference, settle_offsets, model_reference, model_offsets = arrays
    if settle_reference.size != settle_offsets.size or model_reference.size != model_offsets.size:
        raise ValueError("every reference edge needs one offset")
    if not f_ref > 0:
        raise ValueError("the reference frequency must be positive")

    first = settle_reference[0]
    settle_numbers = cycle_numbers(settle_reference, first, f_ref)
    model_numbers = cycle_numbers(model_reference, first, f_ref)
    missing = np.setdiff1d(settle_numbers, model_numbers)
    if missing.size:
        raise ValueError(f"the model has no cycle {missing[0]} of the settling run ({missing.size} missing)")
    model_at = dict(zip(model_numbers.tolist(), model_offsets))
    differences = np.array([model_at[number] - offset for number, offset in zip(settle_numbers.tolist(),
                                                                                    settle_offsets)])
    worst = int(np.argmax(np.abs(differences)))
    return float(abs(differences[worst])), int(settle_numbers[worst])


def error_pct(largest, step):
    """The largest difference as a percentage of the step."""
    if not (math.isfinite(largest) and largest >= 0):
        raise ValueError("the largest difference must be a finite, non-negative time")
    if not (math.isfinite(step) and step > 0):
        raise ValueError("the step must be a positive time")
    return 100 * largest / step
