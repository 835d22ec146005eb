import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import cpu_minutes  # noqa: E402

CASES = Path(__file__).parent / "cases" / "cpu_minutes"
START = 1_600_000_000.0

# seconds of each tool run, as (config, point folder, step): (start, end) after START
TIMES = {
    ("kaurel", "div/tt", "run"): (0, 296),
    ("kaurel", "div/tt", "post"): (296.5, 300.5),
    ("kaurel", "pfdcp/tt", "run"): (0, 120),
    ("kaurel", "pfdcp/tt_sample_1", "run"): (120, 180),
    ("kaurel", "pfdcp/tt_sample_2", "run"): (120, 180),
    ("kaurel", "logic/tt", "command"): (0, 60),
    ("kaurel", "model/tt", "command"): (0, 720),
    ("kaurel_pfdcp", "pfdcp/tt", "run"): (0, 120),
    ("kaurel_pfdcp", "pfdcp/ss_hot", "run"): (0, 150),
    ("kaurel_pfdcp", "pfdcp/ff_cold", "run"): (0, 90),
}


def stamp(path, seconds):
    os.utime(path, (START + seconds, START + seconds))


@pytest.fixture
def record(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    for (config, point, step), (start, end) in TIMES.items():
        folder = tmp_path / config / "spec" / point
        stamp(folder / f"{step}.log.cmd", start)
        stamp(folder / f"{step}.log", end)
    for config in ("kaurel", "kaurel_pfdcp"):
        stamp(tmp_path / config / "report.json", 800)
    return tmp_path


def run(*folders):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "cpu_minutes.py"), *map(str, folders)],
                          capture_output=True, text=True)


def line_of(output, *words):
    found = [line.split() for line in output.splitlines() if line.split()[: len(words)] == list(words)]
    assert len(found) == 1, output
    return found[0]


def test_known_times_and_total(record):
    result = run(record / "kaurel", record / "kaurel_pfdcp")
    assert result.returncode == 0, result.stderr
    assert line_of(result.stdout, "div", "tt")[2:] == ["300.0", "s", "not", "recorded"]
    assert line_of(result.stdout, "pfdcp", "tt_sample_2")[2] == "60.0"
    typical = [line.split() for line in result.stdout.splitlines() if line.split()[:2] == ["pfdcp", "tt"]]
    assert [words[2] for words in typical] == ["120.0", "120.0"]
    assert line_of(result.stdout, "pfdcp", "ss_hot")[2] == "150.0"
    assert line_of(result.stdout, "pfdcp", "ff_cold")[2] == "90.0"
    assert line_of(result.stdout, "logic", "tt")[2:] == ["60.0", "s", "120.0", "s"]
    assert line_of(result.stdout, "model", "tt")[2:] == ["720.0", "s", "1440.0", "s"]
    lines = [line.strip() for line in result.stdout.splitlines()]
    assert "6 runs, 22.00 wall-minutes" in lines
    assert "2 runs with a CPU record, 26.00 CPU-minutes; no CPU record for 4 runs of div, pfdcp" in lines
    assert "3 runs, 6.00 wall-minutes" in lines
    assert "no CPU record for 3 runs of pfdcp" in lines
    assert lines[-2:] == ["total: 9 runs, 28.00 wall-minutes",
                          "total: 2 runs with a CPU record, 26.00 CPU-minutes; no CPU record for 7 runs of div, pfdcp"]


def test_deck_runs_alone_give_no_cpu_minutes(record):
    result = run(record / "kaurel_pfdcp")
    assert result.returncode == 0, result.stderr
    assert "CPU-minutes" not in result.stdout
    assert result.stdout.splitlines()[-1] == "total: no CPU record for 3 runs of pfdcp"


def test_command_run_without_its_cpu_figure_is_not_recorded(record):
    log = record / "kaurel" / "spec" / "model" / "tt" / "command.log"
    log.write_text("characterise_wall_s = 95\nbw_min_mhz = 4.31\n")
    stamp(log, 720)
    result = run(record / "kaurel")
    assert result.returncode == 0, result.stderr
    assert line_of(result.stdout, "model", "tt")[2:] == ["720.0", "s", "not", "recorded"]
    assert result.stdout.splitlines()[-1] == \
        "total: 1 runs with a CPU record, 2.00 CPU-minutes; no CPU record for 5 runs of div, model, pfdcp"


@pytest.mark.parametrize("figure", ["bench_cpu_s = lots", "bench_cpu_s = -12", "bench_cpu_s = nan",
                                    "bench_cpu_s = 1440\nbench_cpu_s = 1440"])
def test_garbled_cpu_figure_fails(record, figure):
    log = record / "kaurel" / "spec" / "model" / "tt" / "command.log"
    log.write_text(f"bench_wall_s = 720\n{figure}\n")
    stamp(log, 720)
    result = run(record / "kaurel")
    assert result.returncode != 0
    assert "CPU-minutes" not in result.stdout
    assert "bench_cpu_s" in result.stderr


def test_samples_in_numeric_order(record):
    source = record / "kaurel" / "spec" / "pfdcp" / "tt_sample_1"
    shutil.copytree(source, source.with_name("tt_sample_10"))
    stamp(source.with_name("tt_sample_10") / "run.log.cmd", 120)
    stamp(source.with_name("tt_sample_10") / "run.log", 180)
    stamp(record / "kaurel" / "report.json", 800)
    names = [line.split()[1] for line in run(record / "kaurel").stdout.splitlines() if line.startswith("  pfdcp")]
    assert names == ["tt", "tt_sample_1", "tt_sample_2", "tt_sample_10"]


def test_creation_time_of_the_log_starts_the_run(tmp_path):
    command, log = tmp_path / "run.log.cmd", tmp_path / "run.log"
    command.write_text("ngspice\n")
    log.write_text("ngspice output\n")
    now = time.time()
    os.utime(command, (now - 50, now - 50))
    os.utime(log, (now + 100, now + 100))
    births = cpu_minutes.birth_times([log])
    seconds = cpu_minutes.step_seconds(command, births, now + 200)
    assert seconds == pytest.approx(150 if births[log] is None else 100, abs=2)


@pytest.mark.parametrize("removed", ["kaurel/spec/pfdcp/tt_sample_1/run.log", "kaurel/spec/div/tt/post.log",
                                     "kaurel/spec/model/tt/command.log", "kaurel/report.json"])
def test_missing_record_fails(record, removed):
    (record / removed).unlink()
    result = run(record / "kaurel")
    assert result.returncode != 0
    assert "CPU-minutes" not in result.stdout


def test_run_without_command_record_fails(record):
    for path in (record / "kaurel" / "spec" / "pfdcp" / "tt").iterdir():
        path.unlink()
    assert run(record / "kaurel").returncode != 0


def test_folder_without_runs_fails(record):
    shutil.rmtree(record / "kaurel_pfdcp" / "spec")
    assert run(record / "kaurel_pfdcp").returncode != 0


def test_garbled_report_fails(record):
    (record / "kaurel" / "report.json").write_text('{"verdict": "FAIL", "checks": ')
    assert run(record / "kaurel").returncode != 0
    (record / "kaurel" / "report.json").write_text(json.dumps({"checks": {}}))
    assert run(record / "kaurel").returncode != 0


def test_log_from_another_run_fails(record):
    stamp(record / "kaurel" / "spec" / "pfdcp" / "tt" / "run.log", 900)
    assert run(record / "kaurel").returncode != 0
    stamp(record / "kaurel" / "spec" / "pfdcp" / "tt" / "run.log", -10)
    assert run(record / "kaurel").returncode != 0
