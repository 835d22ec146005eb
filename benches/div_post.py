#!/usr/bin/env python3
"""Period count for the div bench, from the wrdata file and segment list of its run folder."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from kaurel.divcount import check_case, read_wrdata  # noqa: E402

# ring periods skipped after each change of N or of vp
SKIP_PERIODS = 25
COUNTED = 10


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
        period = 1 / _rough_frequency(part)
        try:
            errors, _, frequency = check_case(part, ratio, start + SKIP_PERIODS * period,
                                              min_periods=COUNTED)
        except ValueError as problem:
            print(f"div_post: N = {ratio}, {condition}: {problem}", file=sys.stderr)
            return 1
        total += errors
        frequencies[condition].append(frequency)
        lines.append(f"errors_n{ratio}_{condition} = {errors}")
    print(f"count_errors = {total}")
    print(f"fin_rest_ghz = {np.mean(frequencies['rest']) / 1e9:.4f}")
    print(f"fin_max_ghz = {np.mean(frequencies['max']) / 1e9:.4f}")
    print("\n".join(lines))
    return 0


def _rough_frequency(part):
    time, ring = part[0], part[1]
    if time.size < 2:
        raise SystemExit("div_post: a segment holds no samples")
    middle = 0.5 * (ring.min() + ring.max())
    rising = np.count_nonzero((ring[:-1] < middle) & (ring[1:] >= middle))
    if rising < 2:
        raise SystemExit("div_post: the ring does not oscillate in a segment")
    return rising / (time[-1] - time[0])


if __name__ == "__main__":
    sys.exit(main())
