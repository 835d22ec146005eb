"""Flow bench: the logic through the stock OpenROAD flow, and its figures from the flow's reports."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from kaurel import cputime

ROOT = Path(__file__).resolve().parents[1]
RUN_SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = "kaurel_logic"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATE_EARLY = 0.95
DERATE_LATE = 1.05


class FlowReportError(RuntimeError):
    """A report that is missing, incomplete or not understood."""


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def _number(text, path, line_number):
    try:
        return float(text)
    except ValueError:
        raise FlowReportError(f"{path}:{line_number}: not a number: {text!r}") from None


# slack of each corner

CORNER_HEADING = re.compile(r"^corner (\S+) (\S+)$")
GROUP_ROW = re.compile(r"^(\S+)\s+(\S+)$")


def corner_slacks(path):
    """Worst slack (ns) of each corner and check type, from the flow's corner report.

    Returns {corner: {check: slack}} with the least slack over the path groups.
    """
    tables = {}
    current = None
    for number, raw in enumerate(_text(path).splitlines(), 1):
        line = raw.strip()
        if not line or set(line) == {"-"} or line.split() == ["Group", "Slack"]:
            continue
        heading = CORNER_HEADING.match(line)
        if heading:
            corner, check = heading.groups()
            if check not in CHECKS:
                raise FlowReportError(f"{path}:{number}: unknown check {check!r}")
            if (corner, check) in tables:
                raise FlowReportError(f"{path}:{number}: {corner} {check} given twice")
            current = (corner, check)
            tables[current] = []
            continue
        row = GROUP_ROW.match(line)
        if current is None or row is None:
            raise FlowReportError(f"{path}:{number}: unexpected line {line!r}")
        tables[current].append(_number(row.group(2), path, number))

    slacks = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = tables.get((corner, check))
            if not values:
                raise FlowReportError(f"{path}: no {check} slack for corner {corner}")
            slacks.setdefault(corner, {})[check] = min(values)
    return slacks


def worst_slack(slacks, corner):
    """The lesser of setup and hold slack at one corner."""
    return min(slacks[corner][check] for check in CHECKS)


# violations after routing

ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def drc_markers(path):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    count = 0
    for number, raw in enumerate(_text(path).splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (line.startswith("srcs:") or line.startswith("bbox") or line.startswith("comment:")):
            raise FlowReportError(f"{path}:{number}: unexpected line {line!r}")
    return count


def route_violations(route_log, drc_report):
    """Routing DRC and antenna violations left after the last detailed route.

    The log's last router count must agree with the DRC report, because an empty
    report alone cannot tell a clean route from one that stopped early.
    """
    text = _text(route_log)
    counts = [int(value) for value in ROUTE_VIOLATIONS.findall(text)]
    if not counts:
        raise FlowReportError(f"{route_log}: no router violation count")
    markers = drc_markers(drc_report)
    if markers != counts[-1]:
        raise FlowReportError(f"{drc_report}: {markers} violations listed, "
                              f"the router's last count is {counts[-1]}")
    antennas = [int(value) for value in ANTENNA_NETS.findall(text)]
    if not antennas:
        raise FlowReportError(f"{route_log}: no antenna check")
    return {"drc": counts[-1], "antenna": antennas[-1]}


# power and area

POWER_TOTAL = re.compile(r"^Total(\s+\S+){4}\s+\S+%$")
POWER_HEADING = "finish report_power"


def corner_power(path):
    """Total power (W) of each corner from the final report's report_power section."""
    lines = _text(path).splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip() == POWER_HEADING)
    except StopIteration:
        raise FlowReportError(f"{path}: no '{POWER_HEADING}' section") from None

    power = {}
    corner = None
    for number, raw in enumerate(lines[start + 1:], start + 2):
        line = raw.strip()
        if line.startswith("=" * 10):
            break
        if line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
            continue
        if line.startswith("Total"):
            if corner is None or not POWER_TOTAL.match(line):
                raise FlowReportError(f"{path}:{number}: unexpected total {line!r}")
            if corner in power:
                raise FlowReportError(f"{path}:{number}: corner {corner} given twice")
            power[corner] = _number(line.split()[4], path, number)
    for name in CORNERS:
        if name not in power:
            raise FlowReportError(f"{path}: no total power for corner {name}")
    return power


# power from the switching activity in lock

ACTIVITY_SECTIONS = ("vectorless report_power", "activity annotation", "activity coverage",
                     "activity report_power", "activity run")
COVERAGE_KEYS = ("cell_outputs", "cell_outputs_vcd", "inputs", "inputs_vcd", "clocks", "registers",
                 "register_outputs", "register_outputs_vcd")
RUN_KEYS = ("table", "ndiv", "first_cycle", "cycles", "liberty", "parasitics")
# Combinational nets lose their names in synthesis and take their activity from the
# registers and inputs by propagation, so the registers' share is what must be high.
MIN_REGISTERS_PCT = 80.0
CLOCK_PERIOD_WARNING = "STA-1452"


def activity_power(path):
    """Power (W) at the typical corner with and without the VCD's activity, and its coverage."""
    sections = {}
    current = None
    for number, raw in enumerate(_text(path).splitlines(), 1):
        line = raw.strip()
        if CLOCK_PERIOD_WARNING in line:
            raise FlowReportError(f"{path}:{number}: {line}")
        if line in ACTIVITY_SECTIONS:
            if line in sections:
                raise FlowReportError(f"{path}:{number}: section {line!r} given twice")
            current = sections[line] = []
        elif current is not None and line:
            current.append((number, line))
    missing = [name for name in ACTIVITY_SECTIONS if name not in sections]
    if missing:
        raise FlowReportError(f"{path}: no '{missing[0]}' section")

    totals = {}
    for name in ("vectorless report_power", "activity report_power"):
        rows = [(number, line) for number, line in sections[name] if line.startswith("Total")]
        if len(rows) != 1 or not POWER_TOTAL.match(rows[0][1]):
            raise FlowReportError(f"{path}: '{name}' has no single total")
        number, line = rows[0]
        totals[name] = _number(line.split()[4], path, number)

    coverage = {}
    for number, line in sections["activity coverage"]:
        words = line.split()
        if len(words) != 2 or words[0] not in COVERAGE_KEYS:
            raise FlowReportError(f"{path}:{number}: unexpected line {line!r}")
        coverage[words[0]] = _number(words[1], path, number)
    run = {}
    for number, line in sections["activity run"]:
        words = line.split(maxsplit=1)
        if len(words) != 2:
            raise FlowReportError(f"{path}:{number}: unexpected line {line!r}")
        run[words[0]] = words[1]
    for keys, found, name in ((COVERAGE_KEYS, coverage, "activity coverage"), (RUN_KEYS, run, "activity run")):
        absent = [key for key in keys if key not in found]
        if absent:
            raise FlowReportError(f"{path}: '{name}' has no {absent[0]}")

    if coverage["cell_outputs"] <= 0 or coverage["registers"] <= 0:
        raise FlowReportError(f"{path}: no cells or no registers")
    annotated = 100 * coverage["cell_outputs_vcd"] / coverage["cell_outputs"]
    registers = 100 * coverage["register_outputs_vcd"] / coverage["registers"]
    if registers < MIN_REGISTERS_PCT:
        raise FlowReportError(f"{path}: the VCD reaches {registers:.1f} % of the registers, "
                              f"under {MIN_REGISTERS_PCT:.0f} %")
    if coverage["inputs_vcd"] + coverage["clocks"] < coverage["inputs"]:
        raise FlowReportError(f"{path}: {coverage['inputs'] - coverage['inputs_vcd'] - coverage['clocks']:.0f} "
                              f"inputs have no activity from the VCD")
    return {"activity_w": totals["activity report_power"], "vectorless_w": totals["vectorless report_power"],
            "annotated_pct": annotated, "registers_pct": registers, "run": run}


CELL_ROW = re.compile(r"^(\S.*?)\s+(\d+)\s+(\d+\.?\d*)$")


def cell_usage(path):
    """Cell count and area (um2) of every cell but the fillers, from the final log."""
    lines = _text(path).splitlines()
    starts = [i for i, line in enumerate(lines) if line.startswith("Cell type report:")]
    if not starts:
        raise FlowReportError(f"{path}: no cell type report")

    rows = {}
    for number, raw in enumerate(lines[starts[-1] + 1:], starts[-1] + 2):
        line = raw.strip()
        row = CELL_ROW.match(line)
        if row is None:
            raise FlowReportError(f"{path}:{number}: unexpected line {line!r}")
        rows[row.group(1)] = (int(row.group(2)), float(row.group(3)))
        if row.group(1) == "Total":
            break
    if "Total" not in rows:
        raise FlowReportError(f"{path}: cell type report has no total")
    listed = [value for name, value in rows.items() if name != "Total"]
    if sum(count for count, _ in listed) != rows["Total"][0]:
        raise FlowReportError(f"{path}: cell counts do not add up to the total")
    count, area = rows["Total"]
    fill_count, fill_area = rows.get("Fill cell", (0, 0.0))
    return count - fill_count, area - fill_area


DERATE = re.compile(r"^set_timing_derate\s+-(early|late)\s+(\S+)\s*$")


def check_derates(path):
    """The final SDC must still hold the 5 % early and late derates."""
    found = {}
    for number, raw in enumerate(_text(path).splitlines(), 1):
        match = DERATE.match(raw.strip())
        if match:
            found[match.group(1)] = _number(match.group(2), path, number)
    if found.get("early", 1.0) > DERATE_EARLY or found.get("late", 1.0) < DERATE_LATE:
        raise FlowReportError(f"{path}: derates {found}, not 5 % early and late")


# the whole report

def figures(work):
    """Every figure of the flow bench from a finished flow's work folder."""
    work = Path(work)
    variant = Path(PLATFORM) / DESIGN / "base"
    reports = work / "reports" / variant
    logs = work / "logs" / variant
    results = work / "results" / variant

    check_derates(results / "6_final.sdc")
    slacks = corner_slacks(reports / "6_corners.rpt")
    violations = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    power = corner_power(reports / "6_finish.rpt")
    cells, area = cell_usage(logs / "6_report.log")
    activity = activity_power(reports / "6_power_activity.rpt")

    result = {
        "violations": violations["drc"] + violations["antenna"],
        "drc_violations": violations["drc"],
        "antenna_violations": violations["antenna"],
        "cells": cells,
        "area_um2": area,
    }
    for corner in CORNERS:
        result[f"slack_{corner}_ns"] = worst_slack(slacks, corner)
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = slacks[corner][check]
        result[f"power_{corner}_mw"] = power[corner] * 1e3
    result["power_mw"] = max(result[f"power_{corner}_mw"] for corner in CORNERS)
    result["power_activity_tt_mw"] = activity["activity_w"] * 1e3
    result["power_vectorless_tt_mw"] = activity["vectorless_w"] * 1e3
    result["activity_annotated_pct"] = activity["annotated_pct"]
    result["activity_registers_pct"] = activity["registers_pct"]
    result["activity_run"] = activity["run"]
    return result


def print_figures(result):
    for name in ("violations", "drc_violations", "antenna_violations"):
        print(f"{name} = {result[name]}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {result[f'{check}_slack_{corner}_ns']:.3f}")
        print(f"slack_{corner}_ns = {result[f'slack_{corner}_ns']:.3f}")
    for corner in CORNERS:
        print(f"power_{corner}_mw = {result[f'power_{corner}_mw']:.3f}")
    print(f"power_mw = {result['power_mw']:.3f}")
    print(f"cells = {result['cells']}")
    print(f"area_um2 = {result['area_um2']:.1f}")
    run = result["activity_run"]
    print(f"flow: power_activity_tt_mw is the routed netlist ({run['parasitics']}) at {run['liberty']} with the "
          f"switching activity of the RTL in Icarus around the model on {run['table']} with N at {run['ndiv']}, "
          f"{run['cycles']} reference cycles from cycle {run['first_cycle']} in lock; OpenSTA propagates the "
          f"activity of registers and inputs to the combinational nets, without glitches")
    print(f"power_activity_tt_mw = {result['power_activity_tt_mw']:.3f}")
    print(f"power_vectorless_tt_mw = {result['power_vectorless_tt_mw']:.3f}")
    print(f"activity_annotated_pct = {result['activity_annotated_pct']:.1f}")
    print(f"activity_registers_pct = {result['activity_registers_pct']:.1f}")


def run_flow(work):
    """Run flow/run.sh in an emptied work folder; its output goes to flow.log there."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "flow.log"
    with open(log, "w") as stream:
        status = subprocess.run([str(RUN_SCRIPT), str(work)], cwd=ROOT,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowReportError("flow/run.sh exited with %d; last lines of %s:\n%s"
                              % (status, log, "\n".join(tail)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", type=Path,
                        help="read a finished flow's work folder instead of running the flow")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        if arguments.reports:
            work = arguments.reports
        else:
            signoff_dir = os.environ.get("SIGNOFF_DIR")
            work = Path(signoff_dir) / "orfs" if signoff_dir else ROOT / "build" / "flow"
            run_flow(work)
        result = figures(work)
    except (FlowReportError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    if not arguments.reports:
        print(f"flow_wall_s = {time.monotonic() - started:.0f}")
        print(f"bench_cpu_s = {cputime.seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
