#!/usr/bin/env python3
"""The loop model bench at the corner crossings, written into doc/crossings.rst."""

import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "tools") not in sys.path:
    sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402

RUNS = ROOT / "build" / "crossings" / "model"
PARALLEL = 2
JOBS = 2

START = crossings.MODEL_START
END = crossings.MODEL_END

LINE = re.compile(r"^(\w+) = (\S+)$")


def Bound(figure, low, high, source):
    return crossings.Bound("model", figure, low, high, source)


# binding rows first, then the held window and the design's targets
BOUNDS = (
    Bound("bw_min_mhz", 1.5, None, "row bandwidth_low"),
    Bound("bw_max_mhz", None, 6.0, "row bandwidth_high"),
    Bound("peaking_db", None, 2.0, "row peaking"),
    Bound("lock_us", None, 5.0, "row lock_time"),
    Bound("jitter_ps", None, 8.0, "row jitter"),
    Bound("bw_min_mhz", 4.0, None, "project row bandwidth_held_low"),
    Bound("bw_max_mhz", None, 5.4, "project row bandwidth_held_high"),
    Bound("jitter_ps", None, 6.4, "target, a fifth under the row"),
    Bound("jitter_dj_quantisation_ps", None, 2.0, "target, the quantisation's allocation"),
    Bound("lock_us", None, 4.0, "target, a fifth under the row"),
    Bound("dj_pp_ps", None, 20.0, "stretch row deterministic_jitter_stretch"),
    Bound("lock_band_moves", None, None, "recorded"),
    Bound("jitter_ring_stage_ps", None, None, "recorded"),
    Bound("jitter_ring_line_ps", None, None, "recorded"),
    Bound("jitter_bias_ps", None, None, "recorded"),
    Bound("jitter_dac_ps", None, None, "recorded"),
    Bound("jitter_gm_ps", None, None, "recorded"),
    Bound("jitter_pump_ps", None, None, "recorded"),
    Bound("jitter_dj_dither_ps", None, None, "recorded"),
    Bound("icp_n8", None, None, "recorded"),
    Bound("icp_n9", None, None, "recorded"),
    Bound("icp_n10", None, None, "recorded"),
)
BINDING = 5


class ModelLogError(ValueError):
    pass


def figures(log):
    """Every 'name = value' figure of one model bench log; a log without them fails."""
    path = Path(log)
    if not path.is_file():
        raise ModelLogError(f"{path}: no such log")
    found = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelLogError(f"{path}: cannot read {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ModelLogError(f"{path}: {line.strip()!r} is not a number")
        found[match.group(1)] = value
    needed = {bound.figure for bound in BOUNDS[:BINDING]}
    missing = sorted(needed - set(found))
    if missing:
        raise ModelLogError(f"{path}: no {', '.join(missing)}")
    return found


def misses(results, corners):
    """(bound, corner, value) of every judged figure that missed, a missing figure as None."""
    found = []
    for bound in BOUNDS:
        if bound.low is None and bound.high is None:
            continue
        for corner in corners:
            values = results.get(corner)
            if values is None:
                continue
            value = values.get(bound.figure)
            if value is None or not bound.met(value):
                found.append((bound, corner, value))
    return found


def log_path(corner):
    return RUNS / corner / "spec" / "model" / corner / "command.log"


def simulate(corner):
    folder = RUNS / corner
    command = ["signoff", "sim", crossings.CONFIG, "model", "--corner", corner, "-j", str(JOBS),
               "--out", str(folder.relative_to(ROOT))]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    print(f"model {corner}: exit {done.returncode} after {seconds:.0f} s", flush=True)
    return corner, done.returncode, seconds, (done.stdout + done.stderr).strip().splitlines()[-3:]


def section(results, problems, seconds, revision, corners):
    missed = {(bound, corner) for bound, corner, _ in misses(results, corners)}
    lines = [START, "", "Loop model at the crossings", "---------------------------", "",
             f"The model bench ran at each crossing with ``make crossings-model`` on commit {revision}",
             f"(``signoff sim {crossings.CONFIG} model --corner C``). It characterised the blocks",
             "at that corner, so every figure below comes from the model on that corner's own",
             "block tables, with the pump code that the logic chose. Jitter is an estimate from",
             "simulated ring sensitivity and device noise.", ""]
    header = ["Figure", "Bound"] + list(corners)
    rows = []
    for bound in BOUNDS:
        cells = []
        for corner in corners:
            if corner in problems:
                cells.append("not run to the end")
                continue
            value = results[corner].get(bound.figure)
            text = "not printed" if value is None else f"{value:.4g}"
            cells.append(text + (" (missed)" if (bound, corner) in missed else ""))
        limit = bound.source if bound.low is None and bound.high is None else f"{bound.text()} ({bound.source})"
        rows.append([f"``{bound.figure}``", limit] + cells)
    rows.append(["wall time (s)", "recorded"] + [f"{seconds.get(corner, 0):.0f}" for corner in corners])
    lines += crossings.list_table(header, rows) + [""]
    group = misses(results, corners)
    if group:
        lines += ["Misses:", ""]
        for bound, corner, value in group:
            shown = "not printed" if value is None else f"{value:.4g}"
            lines.append(f"- model.{bound.figure} at {corner}: {shown}, against {bound.text()} ({bound.source})")
        lines.append("")
    else:
        lines += ["No model figure missed its bound.", ""]
    for corner, problem in problems.items():
        lines.append(f"- model at {corner}: {problem}")
    if problems:
        lines.append("")
    lines.append(END)
    return lines


def splice(text, lines):
    """The document with its model section replaced, or the section put before Misses."""
    block = "\n".join(lines)
    if START in text and END in text:
        head, rest = text.split(START, 1)
        return head + block + rest.split(END, 1)[1]
    if "\nMisses\n------\n" in text:
        head, tail = text.split("\nMisses\n------\n", 1)
        return head + "\n" + block + "\n\nMisses\n------\n" + tail
    return text.rstrip("\n") + "\n\n" + block + "\n"


def main(argv):
    corners = list(argv[1:]) or list(crossings.CROSSINGS)
    known = crossings.corners_of(crossings.CONFIG)
    unknown = [corner for corner in corners if corner not in known]
    if unknown:
        sys.exit(f"crossings_model: {crossings.CONFIG} has no corner {', '.join(unknown)}")
    revision = crossings.commit()
    RUNS.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        runs = list(pool.map(simulate, corners))
    results, problems, seconds = {}, {}, {}
    for corner, status, wall, tail in runs:
        seconds[corner] = wall
        try:
            results[corner] = figures(log_path(corner))
        except ModelLogError as error:
            problem = f"exit {status}, {error}; last lines: {' / '.join(tail)}"
            problems[corner] = crossings.local(problem)
    output = crossings.OUTPUT
    text = output.read_text() if output.is_file() else ""
    output.write_text(splice(text, section(results, problems, seconds, revision, corners)))
    found = misses(results, corners)
    print(f"crossings_model: {len(found)} misses, {len(problems)} runs not finished; "
          f"wrote {output.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
