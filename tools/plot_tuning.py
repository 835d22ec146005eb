#!/usr/bin/env python3
"""Band ranges of the ring at each corner, from the run logs of a vco bench run."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["ss_hot", "tt", "ff_cold"]
FIGURE = re.compile(r"^(f_b(\d)_(lo|hi)_ghz)\s*=\s*([0-9.eE+-]+)\s*$", re.M)


def bands(log):
    found = {}
    for _, band, end, value in FIGURE.findall(log.read_text()):
        found.setdefault(int(band), {})[end] = float(value)
    if sorted(found) != list(range(8)) or any(len(v) != 2 for v in found.values()):
        raise SystemExit(f"{log}: band figures missing")
    return found


def main(spec_folder, png, title):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for row, corner in enumerate(CORNERS):
        for band, ends in bands(Path(spec_folder) / corner / "run.log").items():
            y = row * 10 + band
            axis.plot([ends["lo"], ends["hi"]], [y, y], linewidth=4, solid_capstyle="butt")
        axis.text(0.02, row * 10 + 3.5, corner, transform=axis.get_yaxis_transform(), fontsize=8)
    for limit in (0.8, 1.0):
        axis.axvline(limit, color="grey", linewidth=0.8, linestyle="--")
    axis.set_yticks([])
    axis.set_xlabel("frequency (GHz), DAC code 0 to 255, bands 0 to 7 upward")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_tuning.py SPEC_FOLDER/vco PNG [TITLE]")
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "")
