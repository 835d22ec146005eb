#!/usr/bin/env python3
"""Lock transient of a loop run: skew at the detector, vp and the DAC code against time."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kaurel import measure, rawfile  # noqa: E402


def main(raw_path, png_path, title):
    waves = rawfile.read_raw(raw_path)
    t = waves["time"]
    level = 0.5 * waves["v(ref)"].max()
    ref = measure.crossings(t, waves["v(ref)"], level)
    fb = measure.crossings(t, waves["v(fb)"], level)
    # skews from the loop's closing on, where ref has been moved to its compared edges
    closed = measure.crossings(t, waves["v(penin)"], level, rising=False)
    if len(closed) != 1:
        sys.exit("%s: the loop closes %d times" % (raw_path, len(closed)))
    ref_times, skews, _ = measure.pair_skews(ref[ref > closed[0]], fb)

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    axes[0].plot(ref_times * 1e9, skews * 1e12, ".-", markersize=3)
    axes[0].set_ylabel("fb - ref (ps)")
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[1].plot(t * 1e9, waves["v(xcore.vp)"], linewidth=0.6)
    axes[1].set_ylabel("vp (V)")
    axes[2].plot(t * 1e9, code_of(waves, level), linewidth=0.8)
    axes[2].set_ylabel("DAC code")
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path, dpi=90)


def code_of(waves, level):
    return sum((waves["v(code%d)" % bit] > level) * (1 << bit) for bit in range(8))


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_lock.py RAW PNG [TITLE]")
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "")
