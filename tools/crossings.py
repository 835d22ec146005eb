#!/usr/bin/env python3
"""Each block's shortest bench at the corner crossings, written up as doc/crossings.rst."""

import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/kaurel_crossings.toml"
NOTES = ROOT / "crossings" / "notes.rst"
OUTPUT = ROOT / "doc" / "crossings.rst"
RUNS = ROOT / "build" / "crossings"
PARALLEL = 3

# the model's section, written by tools/crossings_model.py and kept here
MODEL_START = ".. model-crossings-start"
MODEL_END = ".. model-crossings-end"

CROSSINGS = ("ss_cold", "ff_hot_low", "sf_cold", "fs_cold", "ss_lowrc", "ff_highrc")
REFERENCES = ("tt", "ss_hot", "ff_cold")

# longest first, so the slow ones start first
BENCHES = ("pfdcp", "div", "vco", "dac", "cp", "bias_start", "bias", "gm", "buf")

BLOCKS = {
    "pfdcp": "Detector, sign flop and pump (pfdcp bench, extracted detector and pump)",
    "div": "Divider (div bench, schematic)",
    "vco": "Ring (vco bench, schematic)",
    "dac": "Integral DAC (dac bench, schematic)",
    "cp": "Pump on its own (cp bench, schematic)",
    "bias_start": "Bias start-up (bias_start bench, schematic, extracted detector and pump as a load)",
    "bias": "Bias (bias bench, schematic)",
    "gm": "Transconductor (gm bench, schematic)",
    "buf": "Output buffer (buf bench, schematic)",
}


@dataclass(frozen=True)
class Bound:
    bench: str
    figure: str
    low: float | None
    high: float | None
    source: str
    stretch: bool = False

    def met(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        return f"at most {self.high:g}"


# figures with a row or a target
# A bound of None on both sides records the figure without a judgement.
BOUNDS = (
    Bound("pfdcp", "range_deg", 330, None, "row detector_range"),
    Bound("pfdcp", "sign_offset_ps", None, 60, "row phase_error_mismatch, nominal run without samples"),
    Bound("pfdcp", "reset_ps", None, 123, "stretch row reset_time_stretch", stretch=True),
    Bound("pfdcp", "range_500mhz_deg", 338, None, "stretch row detector_range_500mhz_stretch", stretch=True),
    Bound("pfdcp", "mismatch_fc", None, None, "recorded"),
    Bound("div", "count_errors", None, 0, "row divider_count"),
    Bound("div", "fin_rest_ghz", None, None, "recorded"),
    Bound("vco", "f_low_ghz", None, 0.8, "row range_low"),
    Bound("vco", "f_high_ghz", 1.0, None, "row range_high"),
    Bound("vco", "overlap_pct", 10, None, "row band_overlap"),
    Bound("dac", "glitch_skew_fc", None, 3, "project row dac_glitch_skewed"),
    Bound("dac", "glitch_fc", None, 3, "target, the DAC's 3 fC share of the spur budget"),
    Bound("dac", "monotonic", 1, None, "target, monotonic at every corner"),
    Bound("dac", "lsb_ua", None, None, "recorded"),
    Bound("cp", "up_dev_pct", None, 2, "target, within 2 % over vcm +-0.3 V"),
    Bound("cp", "dn_dev_pct", None, 2, "target, within 2 % over vcm +-0.3 V"),
    Bound("cp", "up_ua", None, None, "recorded (code 3)"),
    Bound("cp", "mismatch_pct", None, None, "recorded"),
    Bound("bias_start", "start_ns", None, 560, "target, the sequencer's bias wait of 56 reference cycles"),
    Bound("bias_start", "dac_error_lsb", None, 1, "project row bias_start_dac"),
    Bound("bias_start", "line_error_lsb", None, 1, "project row bias_start_lines"),
    Bound("bias", "vcm_v", None, None, "recorded (0.9 V nominal)"),
    Bound("bias", "ib_cp_ua", None, None, "recorded"),
    Bound("bias", "ib_vco_ua", None, None, "recorded"),
    Bound("bias", "ramp_ib_vco_ua", None, None, "recorded, after a supply ramp"),
    Bound("gm", "gm_ms", None, None, "recorded (0.67 mS nominal)"),
    Bound("gm", "gm_lin_100_pct", None, None, "recorded"),
    Bound("gm", "iprop0_ua", None, None, "recorded"),
    Bound("buf", "rise_ps", None, 80, "target, 20 to 80 % edges under 80 ps"),
    Bound("buf", "fall_ps", None, 80, "target, 20 to 80 % edges under 80 ps"),
    Bound("buf", "duty_pct", 45, 55, "target, duty 50 +-5 %"),
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PAIR = re.compile(rf"^(\w+)=({NUMBER})$")
MORE = re.compile(r"^(.*) and \d+ more$")
ROW = re.compile(rf"^row (\w+), [^:]+: ({NUMBER}) [^(]*\((?:at most|at least) {NUMBER}\) at (\w+)$")


class ParseError(ValueError):
    pass


def parse_output(text, bench, corner):
    """Figures of one run from what signoff sim printed.

    signoff prints the first thirty figures on the bench's line and ends it with
    'and N more', so a figure that has a row is also taken from the row's own line.
    """
    head = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise ParseError(f"{len(lines)} figure lines for {bench} at {corner}, expected one")
    body = lines[0][len(head):].strip()
    more = MORE.match(body)
    if more:
        body = more.group(1)
    figures = {}
    for item in body.split(", "):
        pair = PAIR.match(item.strip())
        if not pair:
            raise ParseError(f"{bench} at {corner}: unreadable figure {item!r}")
        figures[pair.group(1)] = finite(pair.group(2), bench, corner)

    rows = {}
    for line in text.splitlines():
        row = ROW.match(line.strip())
        if row and row.group(3) == corner:
            rows[row.group(1)] = finite(row.group(2), bench, corner)
    return figures, rows


def finite(word, bench, corner):
    value = float(word)
    if not math.isfinite(value):
        raise ParseError(f"{bench} at {corner}: {word} is not a number")
    return value


def include_chain(config):
    """The configuration and every file it includes, as parsed TOML, outermost first."""
    path = ROOT / config
    while True:
        data = tomllib.loads(path.read_text())
        yield data
        if "include" not in data:
            return
        path = ROOT / data["include"]


def row_figures(config):
    """Figure name of every row, so that a row's line can stand for a truncated figure."""
    found = {}
    for data in include_chain(config):
        for spec in data.get("spec", []):
            bench, _, name = spec["figure"].partition(".")
            found[spec["name"]] = (bench, name)
    return found


def corners_of(config):
    return {corner["name"]: corner for data in include_chain(config) for corner in data.get("corner", [])}


@dataclass
class Run:
    bench: str
    corner: str
    status: int = -1
    seconds: float = 0.0
    output: str = ""
    figures: dict = field(default_factory=dict)
    problem: str = ""


def simulate(run):
    folder = RUNS / run.bench / run.corner
    command = ["signoff", "sim", CONFIG, run.bench, "--corner", run.corner,
               "--samples", "0", "-j", "1", "--out", str(folder.relative_to(ROOT))]
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        run.problem = f"signoff did not start: {error}"
        return run
    run.seconds = time.monotonic() - start
    run.status = done.returncode
    run.output = done.stdout + done.stderr
    record = {"status": run.status, "seconds": round(run.seconds, 1), "output": run.output}
    (RUNS / run.bench / f"{run.corner}.json").write_text(json.dumps(record, indent=1))
    print(f"{run.bench} {run.corner}: exit {run.status} after {run.seconds:.0f} s", flush=True)
    return run


def recorded(run):
    """A run of the last session, read back so that the text can be rewritten without simulating."""
    path = RUNS / run.bench / f"{run.corner}.json"
    try:
        record = json.loads(path.read_text())
        run.status, run.seconds, run.output = record["status"], record["seconds"], record["output"]
    except (OSError, ValueError, KeyError) as error:
        run.problem = f"no record of the run ({error})"
    return run


def local(text):
    """The text with this checkout's own path taken off, so the document names no machine path."""
    return text.replace(f"{ROOT}/", "")


def collect(run, rows):
    """Figures of a finished run, or the reason it has none."""
    if run.problem:
        return
    try:
        figures, printed_rows = parse_output(run.output, run.bench, run.corner)
    except ParseError as error:
        tail = " / ".join(line.strip() for line in run.output.strip().splitlines()[-3:])
        run.problem = local(f"exit {run.status}, {error}; last lines: {tail}")
        return
    for row, value in printed_rows.items():
        bench, name = rows.get(row, (None, None))
        if bench == run.bench:
            figures.setdefault(name, value)
    run.figures = figures

    # signoff exits 1 for a missed row, so only a run without figures counts as not finished
    if run.status not in (0, 1):
        run.problem = f"exit {run.status} although figures were printed"


def judge(runs):
    """Misses of every judged figure at the crossings, a figure not printed counting as one."""
    misses = []
    for bound in BOUNDS:
        if bound.low is None and bound.high is None:
            continue
        for corner in CROSSINGS + REFERENCES:
            run = runs.get((bound.bench, corner))
            if run is None or run.problem:
                continue
            value = run.figures.get(bound.figure)
            if value is None:
                misses.append((bound, corner, None))
            elif not bound.met(value):
                misses.append((bound, corner, value))
    return misses


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "circuits", "benches",
                            "signoff", "crossings", "tools/layout"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise SystemExit("crossings: git rev-parse failed")
    return head.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def cell(run, bound, missed):
    if run.problem:
        return "not run to the end"
    value = run.figures.get(bound.figure)
    if value is None:
        return "not printed"
    text = f"{value:.4g}"
    if (bound.bench, bound.figure, run.corner) in missed:
        text += " (missed)"
    return text


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {widths}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {item}" for item in row[1:])
    return lines


def kept_model_section():
    """The model's section of the present document, so that a rewrite keeps it."""
    if not OUTPUT.is_file():
        return []
    text = OUTPUT.read_text()
    if MODEL_START not in text or MODEL_END not in text:
        return []
    body = text.split(MODEL_START, 1)[1].split(MODEL_END, 1)[0]
    return (MODEL_START + body + MODEL_END).splitlines() + [""]


def write(runs, misses, corners, revision, wall, rewritten=False):
    missed = {(bound.bench, bound.figure, corner) for bound, corner, _ in misses}
    lines = [
        ".. Generated by tools/crossings.py (make crossings). Edit crossings/notes.rst, not this file.",
        "",
        "Corner crossings",
        "================",
        "",
        "The sign-off corners move the passives with the transistors (ss_hot with high",
        "resistors and capacitors, ff_cold with low ones) and pair slow with hot and fast",
        "with cold. Before the corners count as closed, the specification asks for each",
        "block's shortest bench at the crossings that its ranges allow, outside CI.",
        f"We ran them with ``make crossings`` on commit {revision}, each bench once at each",
        f"corner below through ``signoff sim {CONFIG} BENCH --corner C``, three runs at a time,",
        f"in {wall / 60:.1f} minutes of wall time. The crossing corners sit in their own",
        "configuration outside ``signoff/``, so CI never runs them and the locked limits are",
        "unchanged. The detector and pump are simulated from the extraction of their layout",
        "(``make layout`` first), and every other block is a schematic. The pfdcp bench ran",
        "without mismatch samples. The three sign-off corners were run again in the same",
        "session for comparison.",
        "",
    ]
    if rewritten:
        lines += [
            "This text was written again from the records of that session by a later",
            "version of the script (``tools/crossings.py --rewrite``), with no new simulation.",
            "",
        ]
    lines += [
        "ss_cold and ff_hot_low keep the passives with their transistors, as the sign-off",
        "corners do, while ss_lowrc and ff_highrc set them against the transistors. sf_cold",
        "and fs_cold sit at 1.71 V and -40 C with typical passives, because there the",
        "thresholds are highest and the stacked mirrors and switches have the least",
        "headroom. The slow end at 1.71 V and 125 C is already covered by ss_hot and",
        "ss_lowrc.",
        "",
    ]
    header = ["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors, capacitors"]
    rows = []
    for name in CROSSINGS + REFERENCES:
        corner = corners[name]
        rc = f"{corner['res']}, {corner['cap']}" if "res" in corner else "typical"
        label = name if name in CROSSINGS else f"{name} (sign-off)"
        rows.append([label, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", rc])
    lines += list_table(header, rows) + [""]
    lines += [
        "Each figure is judged against the row of the locked limits that reads it, a",
        "project row, or the first-cut target of the plan's Blocks table, as its table",
        "says. A figure marked recorded has no numeric bound and is given for comparison.",
        "Stretch rows gate nothing.",
        "",
        "Results",
        "-------",
        "",
    ]
    for bench in BENCHES:
        title = BLOCKS[bench]
        lines += [title, "~" * len(title), ""]
        header = ["Figure", "Bound"] + list(CROSSINGS) + list(REFERENCES)
        rows = []
        for bound in (b for b in BOUNDS if b.bench == bench):
            limit = bound.source if bound.low is None and bound.high is None else f"{bound.text()} ({bound.source})"
            rows.append([f"``{bound.figure}``", limit]
                        + [cell(runs[(bench, corner)], bound, missed) for corner in CROSSINGS + REFERENCES])
        seconds = [f"{runs[(bench, corner)].seconds:.0f}" for corner in CROSSINGS + REFERENCES]
        rows.append(["wall time (s)", "recorded"] + seconds)
        lines += list_table(header, rows) + [""]

    lines += kept_model_section()
    lines += ["Misses", "------", ""]
    groups = (
        ("Rows and targets at the crossings:", [m for m in misses if m[1] in CROSSINGS and not m[0].stretch]),
        ("Stretch rows at the crossings, which gate nothing:", [m for m in misses if m[1] in CROSSINGS and m[0].stretch]),
        ("At the sign-off corners, run for comparison:", [m for m in misses if m[1] in REFERENCES]),
    )
    for heading, group in groups:
        if not group:
            continue
        lines += [heading, ""]
        for bound, corner, value in group:
            shown = "not printed" if value is None else f"{value:.4g}"
            lines.append(f"- {bound.bench}.{bound.figure} at {corner}: {shown}, against {bound.text()} ({bound.source})")
        lines.append("")
    if not misses:
        lines += ["No figure missed its bound.", ""]

    lines += ["Runs that did not finish", "------------------------", ""]
    failed = [run for run in runs.values() if run.problem]
    if failed:
        for run in failed:
            lines.append(f"- {run.bench} at {run.corner}: {run.problem}")
        lines.append("")
    else:
        lines += ["Every run finished and printed its figures.", ""]

    if NOTES.is_file():
        lines += NOTES.read_text().rstrip().splitlines() + [""]
    OUTPUT.write_text("\n".join(lines))


def main(argv):
    rewrite = "--rewrite" in argv[1:]
    benches = [word for word in argv[1:] if word != "--rewrite"] or list(BENCHES)
    unknown = [bench for bench in benches if bench not in BENCHES]
    if unknown:
        sys.exit(f"crossings: unknown bench {', '.join(unknown)}")
    corners = corners_of(CONFIG)
    missing = [name for name in CROSSINGS + REFERENCES if name not in corners]
    if missing:
        sys.exit(f"crossings: {CONFIG} has no corner {', '.join(missing)}")
    rows = row_figures(CONFIG)

    jobs = [Run(bench, corner) for bench in benches for corner in CROSSINGS + REFERENCES]
    session = RUNS / "session.json"
    if rewrite:
        try:
            record = json.loads(session.read_text())
            revision, wall = record["commit"], record["wall_s"]
        except (OSError, ValueError, KeyError) as error:
            sys.exit(f"crossings: no record of the last session ({error})")
        finished = [recorded(run) for run in jobs]
    else:
        revision = commit()
        for bench in benches:
            (RUNS / bench).mkdir(parents=True, exist_ok=True)
        start = time.monotonic()
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            finished = list(pool.map(simulate, jobs))
        wall = time.monotonic() - start
        if set(benches) == set(BENCHES):
            session.write_text(json.dumps({"commit": revision, "wall_s": round(wall)}))
    runs = {}
    for run in finished:
        collect(run, rows)
        runs[(run.bench, run.corner)] = run

    if set(benches) != set(BENCHES):
        for run in finished:
            print(f"{run.bench} {run.corner}: {run.problem or run.figures}")
        return 0

    misses = judge(runs)
    write(runs, misses, corners, revision, wall, rewritten=rewrite)
    print(f"crossings: {len(misses)} misses, {sum(1 for run in finished if run.problem)} runs not finished, "
          f"{wall:.0f} s; wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
