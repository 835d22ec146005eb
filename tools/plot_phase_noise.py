#!/usr/bin/env python3
"""Locked phase noise by source at 1.0 GHz, from the phase_noise.json of a model bench run."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {"ring_stage": "ring stages", "ring_line": "ring bias line", "pump": "pump",
          "resistor": "loop resistor", "gm": "transconductor", "dac": "DAC", "bias": "bias"}


def main(json_path, png_path, corner, run="schematic netlist"):
    data = json.loads(Path(json_path).read_text())
    frequency = [f / 1e6 for f in data["frequency_hz"]]
    sources = data["sources"]
    missing = [name for name in LABELS if name not in sources]
    if missing:
        sys.exit("%s: no phase noise of %s" % (json_path, ", ".join(missing)))

    figure, axis = plt.subplots(figsize=(6.4, 4.6))
    for name, label in LABELS.items():
        axis.semilogx(frequency, sources[name], linewidth=1.0,
                      label="%s, %.2f ps" % (label, data["jitter_ps"][name]))
    axis.semilogx(frequency, data["open_dbc_hz"], color="grey", linestyle=":", linewidth=0.8,
                  label="all sources, loop open")
    axis.axvspan(frequency[0], 0.01, color="0.92")
    axis.axvspan(50, frequency[-1], color="0.92")
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_ylim(-180, -60)
    axis.set_xlabel("offset from 1.0 GHz (MHz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    random = rss(data["jitter_ps"][name] for name in ("ring", "pump", "resistor", "gm", "dac", "bias"))
    axis.set_title("Locked phase noise at 1.0 GHz by source, an estimate from simulated ring\n"
                   "sensitivity and device noise (model bench at %s, %s)\n"
                   "10 kHz to 50 MHz: random %.1f ps, deterministic %.1f ps, %.1f ps in all"
                   % (corner, run, random, data["dj_ps"], data["total_ps"]), fontsize=8)
    figure.tight_layout()
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path, dpi=80)


def rss(values):
    return sum(value ** 2 for value in values) ** 0.5


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit("usage: plot_phase_noise.py PHASE_NOISE_JSON PNG CORNER [RUN]")
    main(*sys.argv[1:])
