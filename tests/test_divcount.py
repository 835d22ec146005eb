import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from kaurel.divcount import check_case, count_errors, read_wrdata
from kaurel.measure import crossings

ROOT = pathlib.Path(__file__).resolve().parents[1]
PERIOD = 1e-9
STEP = 10e-12


def square(time, rises, width, edge=20e-12):
    """Trapezoid pulses of 1.8 V starting at each rise time."""
    value = np.zeros_like(time)
    for start in rises:
        up = np.clip((time - start) / edge, 0, 1)
        down = np.clip((time - start - width) / edge, 0, 1)
        value += 1.8 * (up - down)
    return value


def case(lengths, delay=150e-12):
    """Ring at 1 GHz and an fb whose periods last the given numbers of ring cycles."""
    cycles = 12 + sum(lengths) + 12
    time = np.arange(0, cycles * PERIOD, STEP)
    ring = square(time, np.arange(cycles) * PERIOD, PERIOD / 2)
    starts = 12 + np.concatenate([[0], np.cumsum(lengths)])
    fb = square(time, starts * PERIOD + delay, 4 * PERIOD)
    return np.array([time, ring, time, fb])


def test_edges_interpolate_and_ignore_falls():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 1.0, 0.0, 0.5, 1.0])
    assert crossings(time, volts, 0.5) == pytest.approx([0.5, 3.0])


def test_exact_ratio_has_no_errors():
    errors, periods, frequency = check_case(case([9] * 22), 9, 10e-9)
    assert (errors, periods) == (0, 22)
    assert frequency == pytest.approx(1e9, rel=1e-3)


def test_factor_of_two_is_caught():
    errors, periods, _ = check_case(case([18] * 21), 9, 10e-9)
    assert (errors, periods) == (21, 21)


def test_missed_and_extra_edge_are_both_counted():
    lengths = [9] * 10 + [8, 10] + [9] * 10
    errors, periods, _ = check_case(case(lengths), 9, 10e-9)
    assert (errors, periods) == (2, 22)


def test_falling_edge_is_not_a_timing_edge():
    columns = case([9] * 22)
    columns[3] = 1.8 - columns[3]
    errors, _, _ = check_case(columns, 9, 10e-9)
    assert errors == 0
    ring_edges = crossings(columns[0], columns[1], 0.9)
    fb_edges = crossings(columns[2], columns[3], 0.9)
    assert fb_edges[0] == pytest.approx(16.15e-9, abs=2 * STEP)
    assert count_errors(ring_edges, fb_edges, 9)[0] == 0


def test_short_run_and_coarse_steps_are_refused():
    with pytest.raises(ValueError):
        check_case(case([9] * 15), 9, 10e-9)
    columns = case([9] * 22)[:, ::3]
    with pytest.raises(ValueError):
        check_case(columns, 9, 10e-9)


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "div_post.py")],
                          env=env, capture_output=True, text=True)


SEGMENTS = [(8, "rest"), (9, "rest"), (10, "rest"), (10, "max"), (9, "max"), (8, "max")]
LEAD_CYCLES = 10


def write_run(folder, bad=None, at=8, periods=22.5):
    """One run as the div deck writes it: ring and fb in div.txt, the segments apart.

    Each segment lasts the given number of fb periods. The fb period with index
    at in the case named by bad is one ring cycle longer, or every period there
    when at is None.
    """
    lengths = [int(periods * ratio) for ratio, _ in SEGMENTS]
    total = LEAD_CYCLES + sum(lengths) + 5
    time = np.arange(0, total * PERIOD, STEP)
    ring = square(time, np.arange(total) * PERIOD, PERIOD / 2)
    starts, lines = [], []
    first = LEAD_CYCLES
    for (ratio, condition), length in zip(SEGMENTS, lengths):
        edge, count = first, 0
        while edge < first + length:
            starts.append(edge)
            edge += ratio + (1 if (ratio, condition) == bad and at in (count, None) else 0)
            count += 1
        lines.append(f"segment {first * PERIOD:g} {(first + length) * PERIOD:g} {ratio} {condition}")
        first += length
    fb = square(time, np.array(starts) * PERIOD + 150e-12, 3 * PERIOD)
    np.savetxt(folder / "div.txt", np.array([time, ring, time, fb]).T)
    (folder / "segments.txt").write_text("\n".join(lines) + "\n")


def test_post_prints_totals(tmp_path):
    write_run(tmp_path, bad=(9, "max"))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "count_errors = 1" in result.stdout
    assert "errors_n9_max = 1" in result.stdout
    assert "errors_n8_rest = 0" in result.stdout
    assert "periods_n8_rest = 21" in result.stdout
    assert "periods_n10_max = 21" in result.stdout


def test_period_running_at_the_change_is_not_counted(tmp_path):
    write_run(tmp_path, bad=(10, "rest"), at=0)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "count_errors = 0" in result.stdout
    write_run(tmp_path, bad=(10, "rest"), at=1)
    result = post(tmp_path)
    assert "errors_n10_rest = 1" in result.stdout
    assert "count_errors = 1" in result.stdout


def test_overshoot_before_the_count_loses_no_period(tmp_path):
    write_run(tmp_path)
    columns = np.loadtxt(tmp_path / "div.txt").T
    first_pulse = (columns[0] > (LEAD_CYCLES + 1) * PERIOD) & (columns[0] < (LEAD_CYCLES + 2) * PERIOD)
    columns[3][first_pulse] = 2.4
    np.savetxt(tmp_path / "div.txt", columns.T)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "periods_n8_rest = 21" in result.stdout


def test_wrong_ratio_counts_although_fewer_periods_fit(tmp_path):
    write_run(tmp_path, bad=(9, "rest"), at=None)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "errors_n9_rest = 19" in result.stdout
    assert "periods_n9_rest = 19" in result.stdout
    assert "count_errors = 19" in result.stdout


def test_post_fails_under_five_periods(tmp_path):
    write_run(tmp_path, periods=6)
    assert post(tmp_path).returncode != 0
    write_run(tmp_path, periods=7)
    assert post(tmp_path).returncode == 0


@pytest.mark.parametrize("name", ["div.txt", "segments.txt"])
def test_post_fails_on_missing_file(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    assert post(tmp_path).returncode != 0


def test_post_fails_on_garbled_file(tmp_path):
    write_run(tmp_path)
    (tmp_path / "div.txt").write_text("time ring\n1 2 3\nnan x\n")
    assert post(tmp_path).returncode != 0
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "div.txt")


def test_post_fails_on_garbled_segments(tmp_path):
    write_run(tmp_path)
    (tmp_path / "segments.txt").write_text("segment 1e-8 2e-8 nine rest\n")
    assert post(tmp_path).returncode != 0
