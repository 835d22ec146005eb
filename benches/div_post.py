#!/usr/bin/env python3
"""Period count for the div bench, from the wrdata files of the deck's run folder."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from kaurel.divcount import check_case, read_wrdata  # noqa: E402

SETTLE = 10e-9


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    total = 0
    frequencies = {"rest": [], "max": []}
    lines = []
    for condition in ("rest", "max"):
        for ratio in (8, 9, 10):
            path = folder / f"div_n{ratio}_{condition}.txt"
            try:
                errors, periods, frequency = check_case(read_wrdata(path), ratio, SETTLE)
            except (OSError, ValueError) as problem:
                print(f"div_post: {path.name}: {problem}", file=sys.stderr)
                return 1
            total += errors
            frequencies[condition].append(frequency)
            lines.append(f"errors_n{ratio}_{condition} = {errors}")
    print(f"count_errors = {total}")
    print(f"fin_rest_ghz = {sum(frequencies['rest']) / 3 / 1e9:.4f}")
    print(f"fin_max_ghz = {sum(frequencies['max']) / 3 / 1e9:.4f}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
