#!/usr/bin/env python3
"""Period count for the div bench, from the wrdata file and segment list of its run folder."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from kaurel.divcount import check_case, read_wrdata  # noqa: E402
from kaurel.measure import crossings  # noqa: E402

# whole fb periods needed in each case
COUNTED = 5


def read_segments(path):
    segments = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 5 or fields[0] != "segment" or fields[4] not in ("rest", "max"):
            raise ValueError(f"{path.name}: unreadable line {line!r}")
        segments.append((float(fields[1]), float(fields[2]), int(fields[3]), fields[4]))
    if len(segments) != 6:
        raise ValueError(f"{path.name}: {len(segments)} segments, 6 expected")
    return segments


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        columns = read_wrdata(folder / "div.txt")
        segments = read_segments(folder / "segments.txt")
    except (OSError, ValueError) as problem:
        print(f"div_post: {problem}", file=sys.stderr)
        return 1

    total = 0
    frequencies = {"rest": [], "max": []}
    lines = []
    for start, end, ratio, condition in segments:
        inside = (columns[0] >= start) & (columns[0] <= end)
        part = columns[:, inside]
        try:
            errors, periods, frequency = check_case(part, ratio, first_whole_period(part), min_periods=1)
            # A wrong ratio fits fewer periods into its segment, and those are a result
            # already. Only a clean count must cover all the periods.
            if errors == 0 and periods < COUNTED:
                raise ValueError(f"only {periods} whole fb periods, {COUNTED} needed")
        except ValueError as problem:
            print(f"div_post: N = {ratio}, {condition}: {problem}", file=sys.stderr)
            return 1
        total += errors
        frequencies[condition].append(frequency)
        lines.append(f"errors_n{ratio}_{condition} = {errors}")
        lines.append(f"periods_n{ratio}_{condition} = {periods}")
    print(f"count_errors = {total}")
    print(f"fin_rest_ghz = {np.mean(frequencies['rest']) / 1e9:.4f}")
    print(f"fin_max_ghz = {np.mean(frequencies['max']) / 1e9:.4f}")
    print("\n".join(lines))
    return 0


def first_whole_period(part):
    """A time between the first two fb edges of a segment.

    The period that runs when N changes may have either length, so counting
    starts at the second edge. The time lies halfway to it, because the count
    finds the edges again with its own threshold.
    """
    time, fb = part[2], part[3]
    if time.size < 2:
        raise ValueError("a segment holds no samples")
    edges = crossings(time, fb, 0.5 * (fb.min() + fb.max()))
    if edges.size < 2:
        raise ValueError("fb does not toggle in a segment")
    return 0.5 * (edges[0] + edges[1])


if __name__ == "__main__":
    sys.exit(main())
