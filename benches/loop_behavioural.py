#!/usr/bin/env python3
"""Lock figures of the behavioural loop deck, from its wrdata file."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hushspur import measure  # noqa: E402

VDD = 1.2


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: loop_behavioural.py WRDATA")
    wave = measure.read_wrdata(sys.argv[1], ["ref", "fb", "vtune"])
    time = wave["time"]
    ref = measure.crossings(time, wave["ref"], VDD / 2, "rise")
    fb = measure.crossings(time, wave["fb"], VDD / 2, "rise")
    offsets = measure.edge_offsets(ref, fb)
    print(f"first_offset_ps = {offsets[0] / 1e-12:.2f}")
    print(f"locked_offset_ps = {offsets[-10:].mean() / 1e-12:.2f}")
    print(f"lock_wander_ps = {measure.lock_wander_ps(offsets):.3f}")
    print(f"step_ps = {measure.step_ps(offsets):.2f}")


if __name__ == "__main__":
    main()
