import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import jitter_budget  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "jitter_budget"


def logs(**swap):
    found = {corner: CASES / ("%s.log" % corner) for corner in jitter_budget.CORNERS}
    found.update({corner: CASES / name for corner, name in swap.items()})
    return found


def row(text, label):
    lines = text.splitlines()
    start = lines.index("   * - %s" % label)
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 5]]


def test_each_corner_in_its_own_column():
    text = jitter_budget.table(logs(), "run x")
    assert row(text, "Ring stages") == ["3.5", "3.10", "5.90", "3.10"]
    assert row(text, "Base current with its bias") == ["2.5", "2.20", "2.20", "0.70"]
    assert row(text, "In all (rms sum)") == ["5.6 (limit 8)", "6.50", "9.25", "5.75"]


def test_pump_and_resistor_add_in_power():
    assert row(jitter_budget.table(logs(), "run x"), "Pump and resistor")[1] == "1.00"


def test_title_names_the_run():
    assert "(CI of abc)" in jitter_budget.table(logs(), "CI of abc").splitlines()[0]


@pytest.mark.parametrize("name", ["missing.log", "garbled.log", "absent.log"])
def test_bad_log_fails(name):
    with pytest.raises(jitter_budget.BudgetError):
        jitter_budget.table(logs(ss_hot=name), "run x")


def test_missing_corner_fails(tmp_path):
    for corner in ("tt", "ss_hot"):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "tt.log", folder / "command.log")
    assert jitter_budget.main([str(tmp_path), "--run", "x", "--out", str(tmp_path / "t.rst")]) == 1
    assert not (tmp_path / "t.rst").exists()
