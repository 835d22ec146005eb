"""Skew fixture in front of the sign flop, for settling runs with its decision moved on purpose."""

import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from kaurel import measure
from kaurel.bench import KIT_CELLS, BenchError

BASE_LENGTH = 1.0                                  # um of kit resistor in each line
EXTRA_LENGTHS = (0, 2, 4, 6, 8, 12, 16, 24, 32)    # um added to the slow line in the sizing run
DELAY_LIMIT = 1e-9                                 # an output edge later than this is not the input's

PLAIN = "xsign vddd 0 up dn sign kaurel_signff\n"

LINE = """.subckt kaurel_skew_line in out vdd vss length=1
x1 in vss vss vdd vdd mid sky130_fd_sc_hd__inv_1
xr mid slow vss sky130_fd_pr__res_high_po_0p35 l={length}
x2 slow vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends kaurel_skew_line
"""


def lengths(extra):
    """Resistor lengths of the up and dn lines; a positive extra slows up, a negative one dn."""
    if not np.isfinite(extra):
        raise BenchError(f"extra length {extra} is not finite")
    return BASE_LENGTH + max(extra, 0.0), BASE_LENGTH + max(-extra, 0.0)


def fixture(extra):
    """The sign flop behind one line on each input, as a fragment of the settling deck."""
    up, dn = lengths(extra)
    return LINE + "\n".join([
        "* The lines sit on the bench's logic supply, so they stay out of the IP's power.",
        f"xskew_up up sign_up vlogic 0 kaurel_skew_line length={up:.4f}",
        f"xskew_dn dn sign_dn vlogic 0 kaurel_skew_line length={dn:.4f}",
        "xsign vddd 0 sign_up sign_dn sign kaurel_signff",
        ".save v(up) v(dn) v(sign_up) v(sign_dn)",
    ]) + "\n"


# sizing run

def sizing_deck(header, netlist, vdd):
    """Every grid length at once, each line pair into its own sign flop, driven by one edge."""
    lines = [
        "Kaurel sign skew fixture sizing",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.expandvars(KIT_CELLS)}",
        f".param vdd={vdd:g}",
        "vlogic vlogic 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "",
        "* one 300 ps pulse, about the detector's reset at the slow corner, through kit inverters",
        "vin src 0 pulse(0 {vdd} 1n 60p 60p 300p 10n)",
        "xdrive1 src 0 0 vlogic vlogic srcb sky130_fd_sc_hd__inv_4",
        "xdrive2 srcb 0 0 vlogic vlogic edge sky130_fd_sc_hd__inv_4",
        "",
        LINE,
    ]
    for k, extra in enumerate(EXTRA_LENGTHS):
        up, dn = lengths(extra)
        lines += [
            f"xup{k} edge up{k} vlogic 0 kaurel_skew_line length={up:.4f}",
            f"xdn{k} edge dn{k} vlogic 0 kaurel_skew_line length={dn:.4f}",
            f"xsign{k} vddd 0 up{k} dn{k} sign{k} kaurel_signff",
        ]
    lines += [".option method=trap", ".control", "set num_threads=1", "tran 0.2p 3n"]
    for k in range(len(EXTRA_LENGTHS)):
        lines += [
            f"meas tran up{k} when v(up{k})={vdd / 2:g} rise=1",
            f"meas tran dn{k} when v(dn{k})={vdd / 2:g} rise=1",
            f"let skew{k} = 1e12 * (up{k} - dn{k})",
            f'echo "skew_{k}_ps = $&skew{k}"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_sizing(text, count=len(EXTRA_LENGTHS)):
    """Skew in seconds of each grid length from the sizing run's log."""
    skews = []
    for k in range(count):
        found = re.findall(r"^skew_%d_ps = (\S+)$" % k, text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"sizing run printed skew_{k}_ps {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"sizing run: skew_{k}_ps = {found[0]} is not a number") from None
        if not np.isfinite(value):
            raise BenchError(f"sizing run: skew_{k}_ps = {found[0]}")
        skews.append(value * 1e-12)
    return np.array(skews)


def extra_length(skew, grid, skews):
    """Extra length that gives the skew, interpolated in the sizing run's table.

    The table holds the up line slowed, so a negative skew takes the same length on dn.
    """
    grid = measure.series("grid", grid, 2, BenchError)
    skews = measure.series("skews", skews, 2, BenchError)
    if len(grid) != len(skews):
        raise BenchError(f"{len(grid)} lengths against {len(skews)} skews")
    if not np.all(np.diff(skews) > 0):
        raise BenchError("the sizing run's skew does not rise with length")
    if not np.isfinite(skew) or skew == 0:
        raise BenchError(f"skew {skew} must be finite and not zero")
    if not skews[0] <= abs(skew) <= skews[-1]:
        raise BenchError(f"skew {abs(skew) * 1e12:.1f} ps is outside the sizing run's "
                        f"{skews[0] * 1e12:.1f} to {skews[-1] * 1e12:.1f} ps")
    return float(np.copysign(np.interp(abs(skew), skews, grid), skew))


def size(header, netlist, vdd, folder):
    """Run the sizing deck at one corner; the grid, its skews and the wall time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizing.cir").write_text(sizing_deck(header, netlist, vdd))
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "sizing.cir"], cwd=folder, capture_output=True, text=True)
    wall = time.monotonic() - started
    text = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(text)
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"sizing run failed, see {folder / 'ngspice.log'}")
    return np.array(EXTRA_LENGTHS, dtype=float), parse_sizing(text), wall


# skew in a run

def line_delay(inputs, outputs, limit=DELAY_LIMIT):
    """Mean delay from each input edge to the first output edge after it."""
    inputs = measure.series("inputs", inputs)
    outputs = measure.series("outputs", outputs)
    index = np.searchsorted(outputs, inputs, side="left")
    if np.any(index >= len(outputs)):
        raise measure.MeasureError("an input edge has no output edge after it")
    delays = outputs[index] - inputs
    if np.any(delays > limit):
        raise measure.MeasureError(f"an output edge is {delays.max() * 1e12:.0f} ps after its input")
    return float(np.mean(delays))


def applied_skew(waves, vdd, t0, t1):
    """Delay of the up line less that of the dn line over rising edges from t0 to t1."""
    t = waves["time"]
    level = vdd / 2
    delays = []
    for name in ("up", "dn"):
        inputs = measure.crossings(t, waves[f"v({name})"], level)
        outputs = measure.crossings(t, waves[f"v(sign_{name})"], level)
        inputs = inputs[(inputs >= t0) & (inputs < t1 - DELAY_LIMIT)]
        outputs = outputs[outputs >= t0]
        if len(inputs) == 0:
            raise measure.MeasureError(f"no {name} edge from {t0:g} to {t1:g} s")
        delays.append(line_delay(inputs, outputs))
    return delays[0] - delays[1]
