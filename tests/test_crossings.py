import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings  # noqa: E402

CASES = Path(__file__).parent / "cases" / "crossings"
ROWS = crossings.row_figures(crossings.CONFIG)


def finished(bench, corner, case, status=0):
    run = crossings.Run(bench, corner, status=status, output=(CASES / case).read_text())
    crossings.collect(run, ROWS)
    return run


def misses_of(run):
    return {(bound.figure, corner): value for bound, corner, value in crossings.judge({(run.bench, run.corner): run})}


def test_truncated_line_is_completed_from_the_rows():
    run = finished("vco", "ff_hot_low", "vco_ff_hot_low.txt")
    assert run.problem == ""
    assert run.figures["f_b0_lo_ghz"] == 0.62546
    assert run.figures["ov_b4_pct"] == 75.367
    assert run.figures["f_low_ghz"] == 0.62546
    assert run.figures["f_high_ghz"] == 2.11042
    assert run.figures["overlap_pct"] == 73.5253
    assert "exponent_b7" not in run.figures
    assert misses_of(run) == {}


def test_missed_row_exits_one_and_is_judged():
    run = finished("dac", "ff_hot_low", "dac_ff_hot_low.txt", status=1)
    assert run.problem == ""
    assert run.figures["glitch_skew_fc"] == 6.6254
    assert run.figures["monotonic"] == 1
    assert misses_of(run) == {("glitch_skew_fc", "ff_hot_low"): 6.6254, ("glitch_fc", "ff_hot_low"): 5.9688}


def test_row_of_another_corner_is_ignored():
    text = (CASES / "dac_no_skew.txt").read_text()
    text += "row dac_glitch_skewed, met on the schematic: 1.61 fC (at most 3) at tt\n"
    figures, rows = crossings.parse_output(text, "dac", "ff_hot_low")
    assert "glitch_skew_fc" not in figures
    assert rows == {}


def test_missing_figure_is_a_miss_not_zero():
    run = finished("dac", "ff_hot_low", "dac_no_skew.txt", status=1)
    assert "glitch_skew_fc" not in run.figures
    assert misses_of(run)[("glitch_skew_fc", "ff_hot_low")] is None


def test_garbled_figure_fails():
    with pytest.raises(crossings.ParseError, match="glitch_fc"):
        crossings.parse_output((CASES / "dac_garbled.txt").read_text(), "dac", "ff_hot_low")
    run = finished("dac", "ff_hot_low", "dac_garbled.txt", status=1)
    assert run.figures == {}
    assert "unreadable figure" in run.problem
    assert misses_of(run) == {}


@pytest.mark.parametrize("text", ["", "Error: ngspice stopped\n", "dac ss_cold: monotonic=1\n"])
def test_run_without_its_figure_line_did_not_finish(text):
    run = crossings.Run("dac", "ff_hot_low", status=2, output=text)
    crossings.collect(run, ROWS)
    assert run.problem.startswith("exit 2")
    assert run.figures == {}


@pytest.mark.parametrize("value, message", [("nan", "unreadable"), ("1e999", "not a number"), ("", "unreadable")])
def test_value_that_is_no_number_fails(value, message):
    with pytest.raises(crossings.ParseError, match=message):
        crossings.parse_output(f"gm ss_cold: gm_ms={value}\n", "gm", "ss_cold")


def test_crash_after_figures_is_not_a_finish():
    run = finished("dac", "ff_hot_low", "dac_ff_hot_low.txt", status=3)
    assert "exit 3" in run.problem


@pytest.mark.parametrize("value, met", [(44.9, False), (45.0, True), (50.0, True), (55.0, True), (55.1, False)])
def test_window_bound_both_sides(value, met):
    duty = next(b for b in crossings.BOUNDS if b.figure == "duty_pct")
    assert duty.met(value) is met


def test_every_corner_is_in_the_configuration():
    corners = crossings.corners_of(crossings.CONFIG)
    for name in crossings.CROSSINGS + crossings.REFERENCES:
        assert name in corners
    assert corners["ff_hot_low"]["vdd"] == 1.71 and corners["ff_hot_low"]["temp"] == 125
    assert corners["ss_cold"]["temp"] == -40
