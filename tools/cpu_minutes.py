#!/usr/bin/env python3
"""Wall time and CPU time of every bench run of the last sign-off runs, and their sums."""

import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STEPS = ("run", "command", "post")
CPU_FIGURE = re.compile(r"^bench_cpu_s\s*=\s*(.*?)\s*$", re.M)


class RecordError(Exception):
    pass


def default_folders():
    configs = [path for path in sorted((ROOT / "signoff").glob("*.toml"))
               if not path.name.endswith(".limits.toml")]
    return [ROOT / "build" / "signoff" / path.stem for path in configs]


# tt_sample_2 before tt_sample_10
def natural(path):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", str(path))]


def birth_times(paths):
    """Creation times where the file system keeps them, else None."""
    if not paths:
        return {}
    try:
        done = subprocess.run(["stat", "--format=%.9W", "--", *map(str, paths)], capture_output=True, text=True)
    except OSError as error:
        raise RecordError(f"stat did not start: {error}") from None
    lines = done.stdout.split()
    if done.returncode != 0 or len(lines) != len(paths):
        raise RecordError(f"stat could not read the logs: {done.stderr.strip()}")
    times = {}
    for path, word in zip(paths, lines):
        try:
            value = float(word)
        except ValueError:
            value = 0.0
        times[path] = value if value > 0 else None
    return times


def read_report(folder):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise RecordError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str) \
            or not isinstance(report.get("checks"), dict):
        raise RecordError(f"{path}: no verdict or checks")
    return report


def step_seconds(cmd, births, written):
    """Seconds from the start of one tool run to its log's last line.

    signoff writes NAME.log.cmd before it waits for a free core and creates
    NAME.log once the tool starts, so the log's creation time is the start
    where the file system keeps it. A copied log is created after its last
    write, and then the command file's time stands.
    """
    log = cmd.with_name(cmd.name[: -len(".cmd")])
    if not log.is_file():
        raise RecordError(f"{cmd} has no log {log.name}, so the run never started or was removed")
    end = log.stat().st_mtime
    start = cmd.stat().st_mtime
    born = births.get(log)
    if born is not None and start <= born <= end:
        start = born
    if end < start or end > written:
        raise RecordError(f"{log}: last written outside the run that wrote report.json")
    return end - start


def cpu_seconds(point):
    """CPU seconds of one bench run, or None where no log of the run records them.

    A command bench prints bench_cpu_s, the user and system time of its own process
    and of every process it waited for. ngspice's log of a deck run holds no CPU time,
    and neither does the log of a command bench that failed before its last line.
    """
    log = point / "command.log"
    if not log.is_file():
        return None
    found = CPU_FIGURE.findall(log.read_text(errors="replace"))
    if not found:
        return None
    if len(found) > 1:
        raise RecordError(f"{log}: bench_cpu_s given {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise RecordError(f"{log}: bench_cpu_s is not a number: {found[0]!r}") from None
    if not math.isfinite(value) or value < 0:
        raise RecordError(f"{log}: bench_cpu_s = {found[0]} is not a time")
    return value


def folder_runs(folder):
    report = read_report(folder)
    written = (folder / "report.json").stat().st_mtime
    points = sorted((path for path in folder.glob("spec/*/*") if path.is_dir()), key=natural)
    commands = {point: [point / f"{step}.log.cmd" for step in STEPS if (point / f"{step}.log.cmd").is_file()]
                for point in points}
    empty = [point for point, found in commands.items() if not found]
    if empty:
        raise RecordError(f"{empty[0]}: no command record (run.log.cmd or command.log.cmd)")
    if not points:
        raise RecordError(f"{folder}: no bench run under spec/")
    births = birth_times([cmd.with_name(cmd.name[: -len(".cmd")]) for found in commands.values() for cmd in found])
    runs = []
    for point, found in commands.items():
        seconds = sum(step_seconds(cmd, births, written) for cmd in found)
        runs.append((point.parent.name, point.name, seconds, cpu_seconds(point)))
    return report, runs


def cpu_summary(runs):
    """The CPU-minutes of the runs that record them, and which benches record none."""
    timed = [run[3] for run in runs if run[3] is not None]
    untimed = [run for run in runs if run[3] is None]
    parts = []
    if timed:
        parts.append(f"{len(timed)} runs with a CPU record, {sum(timed) / 60:.2f} CPU-minutes")
    if untimed:
        benches = sorted({run[0] for run in untimed})
        parts.append(f"no CPU record for {len(untimed)} runs of {', '.join(benches)}")
    return "; ".join(parts)


def main(argv):
    folders = [Path(word) for word in argv] or default_folders()
    every = []
    try:
        for folder in folders:
            report, runs = folder_runs(folder)
            spec = report["checks"].get("spec", {})
            print(f"{folder.name}: verdict {report['verdict']}, spec check {spec.get('seconds', 'n/a')} s")
            print(f"  {'bench':<10} {'point':<16} {'wall':>8}   {'CPU':>8}")
            for bench, point, seconds, cpu in runs:
                used = "not recorded" if cpu is None else f"{cpu:8.1f} s"
                print(f"  {bench:<10} {point:<16} {seconds:8.1f} s {used}")
            print(f"  {len(runs)} runs, {sum(run[2] for run in runs) / 60:.2f} wall-minutes")
            print(f"  {cpu_summary(runs)}")
            every += runs
    except RecordError as error:
        print(f"cpu_minutes: {error}", file=sys.stderr)
        return 1
    print(f"total: {len(every)} runs, {sum(run[2] for run in every) / 60:.2f} wall-minutes")
    print(f"total: {cpu_summary(every)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
