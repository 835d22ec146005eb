import shutil
from pathlib import Path

import pytest

from kaurel import flowreport
from kaurel.flowreport import FlowReportError

CASES = Path(__file__).parent / "cases" / "flow"


def work_folder(tmp_path, **files):
    """A finished flow's folders with the case files in the places the flow writes them."""
    chosen = {"corners": "corners.rpt", "route": "route_clean.log", "drc": "drc_clean.rpt",
              "finish": "finish.rpt", "report": "report.log", "sdc": "final.sdc", "power": "power_activity.rpt"}
    chosen.update(files)
    variant = Path("sky130hd") / "kaurel_logic" / "base"
    places = {"corners": ("reports", "6_corners.rpt"), "route": ("logs", "5_2_route.log"),
              "drc": ("reports", "5_route_drc.rpt"), "finish": ("reports", "6_finish.rpt"),
              "report": ("logs", "6_report.log"), "sdc": ("results", "6_final.sdc"),
              "power": ("reports", "6_power_activity.rpt")}
    for key, (kind, name) in places.items():
        folder = tmp_path / kind / variant
        folder.mkdir(parents=True, exist_ok=True)
        if chosen[key] is not None:
            shutil.copy(CASES / chosen[key], folder / name)
    return tmp_path


# slack

def test_slack_picks_setup_or_hold_whichever_is_worse():
    slacks = flowreport.corner_slacks(CASES / "corners.rpt")
    assert slacks["slow"] == {"setup": -0.217, "hold": 0.126}
    assert slacks["fast"] == {"setup": 1.263, "hold": -0.031}
    assert flowreport.worst_slack(slacks, "slow") == -0.217
    assert flowreport.worst_slack(slacks, "fast") == -0.031


def test_slack_with_hold_listed_first():
    slacks = flowreport.corner_slacks(CASES / "corners_met.rpt")
    assert flowreport.worst_slack(slacks, "slow") == 0.126
    assert flowreport.worst_slack(slacks, "fast") == 0.047


@pytest.mark.parametrize("name, message", [
    ("corners_no_fast.rpt", "no setup slack for corner fast"),
    ("corners_garbled.rpt", "unexpected line"),
    ("corners_not_a_number.rpt", "not a number"),
    ("missing.rpt", "missing"),
])
def test_slack_report_that_cannot_be_read_fails(name, message):
    with pytest.raises(FlowReportError, match=message):
        flowreport.corner_slacks(CASES / name)


# violations

def test_violations_after_the_last_route():
    assert flowreport.route_violations(CASES / "route_clean.log", CASES / "drc_clean.rpt") == \
        {"drc": 0, "antenna": 0}
    assert flowreport.route_violations(CASES / "route_left.log", CASES / "drc_three.rpt") == \
        {"drc": 3, "antenna": 2}


@pytest.mark.parametrize("log, report, message", [
    ("route_left.log", "drc_clean.rpt", "0 violations listed, the router's last count is 3"),
    ("route_no_count.log", "drc_clean.rpt", "no router violation count"),
    ("route_no_antenna.log", "drc_clean.rpt", "no antenna check"),
    ("route_left.log", "drc_garbled.rpt", "unexpected line"),
    ("route_clean.log", "missing.rpt", "missing"),
])
def test_violations_that_cannot_be_counted_fail(log, report, message):
    with pytest.raises(FlowReportError, match=message):
        flowreport.route_violations(CASES / log, CASES / report)


# power, cells and derates

def test_power_of_each_corner():
    assert flowreport.corner_power(CASES / "finish.rpt") == {"slow": 2.60e-3, "fast": 3.75e-3}
    assert flowreport.corner_power(CASES / "finish_swapped.rpt") == {"slow": 2.60e-3, "fast": 1.75e-3}


@pytest.mark.parametrize("name, message", [
    ("finish_no_power.rpt", "no 'finish report_power' section"),
    ("finish_no_fast.rpt", "no total power for corner fast"),
    ("finish_garbled.rpt", "unexpected total"),
])
def test_power_that_cannot_be_read_fails(name, message):
    with pytest.raises(FlowReportError, match=message):
        flowreport.corner_power(CASES / name)


def test_power_from_the_activity_in_lock():
    result = flowreport.activity_power(CASES / "power_activity.rpt")
    assert result["activity_w"] == pytest.approx(2.0243e-3)
    assert result["vectorless_w"] == pytest.approx(2.7188e-3)
    assert result["annotated_pct"] == pytest.approx(12.5)
    assert result["registers_pct"] == pytest.approx(90.0)
    assert result["run"]["first_cycle"] == "362"
    assert result["run"]["liberty"] == "sky130_fd_sc_hd__tt_025C_1v80.lib"


@pytest.mark.parametrize("name, message", [
    ("power_activity_few_registers.rpt", "20.0 % of the registers"),
    ("power_activity_inputs.rpt", "5 inputs have no activity"),
    ("power_activity_garbled.rpt", "'activity report_power' has no single total"),
    ("power_activity_no_run.rpt", "no 'activity run' section"),
    ("power_activity_clock_period.rpt", "STA-1452"),
    ("power_activity_bad_coverage.rpt", "not a number"),
    ("missing.rpt", "missing"),
])
def test_power_from_activity_that_cannot_be_read_fails(name, message):
    with pytest.raises(FlowReportError, match=message):
        flowreport.activity_power(CASES / name)


def test_cells_leave_out_the_fillers():
    cells, area = flowreport.cell_usage(CASES / "report.log")
    assert cells == 1938
    assert area == pytest.approx(15713.82)


@pytest.mark.parametrize("name, message", [
    ("report_garbled.log", "unexpected line"),
    ("report_bad_total.log", "do not add up"),
    ("report_no_cells.log", "no cell type report"),
])
def test_cells_that_cannot_be_read_fail(name, message):
    with pytest.raises(FlowReportError, match=message):
        flowreport.cell_usage(CASES / name)


def test_final_sdc_without_the_late_derate_fails():
    flowreport.check_derates(CASES / "final.sdc")
    with pytest.raises(FlowReportError, match="not 5 %"):
        flowreport.check_derates(CASES / "final_no_late.sdc")


# the bench's figures

def test_figures_of_a_finished_flow(tmp_path):
    result = flowreport.figures(work_folder(tmp_path, route="route_left.log", drc="drc_three.rpt",
                                            finish="finish_swapped.rpt"))
    assert result["violations"] == 5
    assert result["slack_slow_ns"] == -0.217
    assert result["slack_fast_ns"] == -0.031
    assert result["power_mw"] == pytest.approx(2.60)
    assert result["area_um2"] == pytest.approx(15713.82)


def test_bench_prints_no_figure_when_a_report_is_missing(tmp_path, capsys):
    folder = work_folder(tmp_path, corners=None)
    assert flowreport.main(["--reports", str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "6_corners.rpt: missing" in captured.err


def test_bench_prints_its_figures(tmp_path, capsys):
    assert flowreport.main(["--reports", str(work_folder(tmp_path, corners="corners_met.rpt"))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 0" in lines
    assert "slack_slow_ns = 0.126" in lines
    assert "slack_fast_ns = 0.047" in lines
    assert "power_mw = 3.750" in lines
    assert "area_um2 = 15713.8" in lines
    assert "power_activity_tt_mw = 2.024" in lines
    assert "power_vectorless_tt_mw = 2.719" in lines
    assert "activity_annotated_pct = 12.5" in lines
    assert "activity_registers_pct = 90.0" in lines
    statement = [line for line in lines if line.startswith("flow: power_activity_tt_mw")]
    assert len(statement) == 1 and "tt_025C_1v80" in statement[0] and "cycle 362" in statement[0]
    assert not any(" = " in line for line in statement)


def test_bench_prints_no_figure_without_the_activity_report(tmp_path, capsys):
    assert flowreport.main(["--reports", str(work_folder(tmp_path, power=None))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "6_power_activity.rpt: missing" in captured.err
