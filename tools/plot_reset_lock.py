#!/usr/bin/env python3
"""Lock from reset with the band search, from the loop model with the logic in Icarus."""

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kaurel import blocks as block_tables, logicsim, model  # noqa: E402

# as in the model bench's lock cases
LOCK_CYCLES = 1000
HOLD = 100

FRACTION = 1 << 14  # accumulator bits below the code


class PlotError(ValueError):
    """A run that cannot be drawn."""


def ring_ghz(blocks, trace, scale=1.0):
    """Ring frequency at each rising edge of ref from the band, DAC code and vp held
    there, and 0 while the ring is disabled."""
    keys = ("band", "code", "vp", "ring_en")
    missing = [key for key in keys if key not in trace]
    if missing:
        raise PlotError("trace has no %s" % ", ".join(missing))
    lengths = {len(trace[key]) for key in keys}
    if len(lengths) != 1 or 0 in lengths:
        raise PlotError("trace series are empty or of unequal length")
    frequencies = []
    for band, code, vp, on in zip(*(trace[key] for key in keys)):
        if on:
            current = blocks.control(int(code), float(vp) - blocks.vcm)
            frequencies.append(scale * float(blocks.ring(int(band), current)))
        else:
            frequencies.append(0.0)
    return np.array(frequencies) * 1e-9


def first_high(values):
    for k, value in enumerate(values):
        if value:
            return k
    return None


def simulate(table_path, ndiv, folder):
    case = logicsim.scenario(name="reset_lock_n%d" % ndiv, ndiv=ndiv, cycles=LOCK_CYCLES + HOLD,
                             stop_locked=HOLD)
    record = logicsim.run(table_path, [case], folder)[0]
    if record["lock_s"] is None:
        raise PlotError("no lock within %d cycles of reset release" % LOCK_CYCLES)
    return record


def draw(record, blocks, png_path, title):
    # matplotlib only here, so the tests run without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = record["trace"]
    t_us = (np.array(trace["t"]) - record["released_s"]) * 1e6
    ring = ring_ghz(blocks, trace, record["scale"])
    on = np.array(trace["ring_en"], dtype=bool)
    target = record["ndiv"] * model.FREF * 1e-9

    figure, axes = plt.subplots(4, 1, figsize=(6.4, 6.0), sharex=True,
                                gridspec_kw={"height_ratios": [3, 1.4, 2, 1]})
    axes[0].plot(t_us[on], ring[on], linewidth=0.9)
    axes[0].axhline(target, color="grey", linewidth=0.6, linestyle="--")
    axes[0].set_ylabel("ring (GHz)")

    axes[1].step(t_us, trace["band"], where="post", linewidth=0.9)
    axes[1].set_ylabel("band")
    axes[1].set_yticks(range(0, model.BANDS, 2))
    axes[1].set_ylim(-0.5, model.BANDS - 0.5)

    axes[2].step(t_us, trace["code"], where="post", linewidth=0.5, color="lightgrey", label="code")
    if all(value is not None for value in trace["acc"]):
        axes[2].plot(t_us, np.array(trace["acc"]) / FRACTION, linewidth=0.9,
                     label="accumulator")
    axes[2].set_ylabel("DAC code")
    axes[2].legend(fontsize=7, loc="lower right", frameon=False)

    axes[3].step(t_us, np.array(trace["pump_en"]) * 0.8, where="post", linewidth=0.9,
                 label="pump_en")
    axes[3].step(t_us, np.array(trace["locked"]) * 1.0, where="post", linewidth=0.9,
                 label="locked")
    axes[3].set_yticks([])
    axes[3].set_ylim(-0.2, 1.3)
    axes[3].legend(fontsize=7, loc="upper left", frameon=False)
    axes[3].set_xlabel("time from reset release (us)")

    marks = [("ring on", first_high(trace["ring_en"])), ("closed", first_high(trace["pump_en"])),
             ("locked %.2f us" % (record["lock_s"] * 1e6), record["locked_cycle"])]
    for label, k in marks:
        if k is None:
            continue
        for axis in axes:
            axis.axvline(t_us[k], color="grey", linewidth=0.5, linestyle=":")
        axes[0].text(t_us[k], 1.02, label, transform=axes[0].get_xaxis_transform(), fontsize=7,
                     rotation=0, ha="center")
    axes[0].set_title(title, fontsize=9, pad=14)
    figure.tight_layout()
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path, dpi=90)
    plt.close(figure)


def main(table_path, png_path, ndiv, title):
    started = time.monotonic()
    blocks = model.Blocks(block_tables.load(table_path))
    folder = ROOT / "build" / "reset_lock" / ("%s_n%d" % (blocks.corner, ndiv))
    record = simulate(table_path, ndiv, folder)
    draw(record, blocks, png_path, title)
    trace = record["trace"]
    locked = record["locked_cycle"]
    print("lock_us = %.3f" % (record["lock_s"] * 1e6))
    print("closed_us = %.3f" % (trace["t"][record["closed_cycle"]] * 1e6 - record["released_s"] * 1e6))
    print("band_at_lock = %d" % trace["band"][locked])
    print("code_at_lock = %d" % trace["code"][locked])
    print("wall_s = %.0f" % (time.monotonic() - started))
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_reset_lock.py BLOCK_TABLE PNG [N] [TITLE]")
    try:
        sys.exit(main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 10,
                      sys.argv[4] if len(sys.argv) > 4 else ""))
    except (PlotError, logicsim.SimulationError, model.ModelError, block_tables.TableError) as error:
        sys.exit("plot_reset_lock: %s" % error)
