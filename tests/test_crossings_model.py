import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import crossings_model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings_model"


def test_figures_of_a_log():
    found = crossings_model.figures(CASES / "good.log")
    assert found["bw_max_mhz"] == 5.61
    assert found["lock_us"] == 4.215
    assert found["icp_n10"] == 4
    assert "model" not in found


def test_garbled_figure_fails():
    with pytest.raises(crossings_model.ModelLogError, match="cannot read"):
        crossings_model.figures(CASES / "garbled.log")


def test_missing_row_figure_fails():
    with pytest.raises(crossings_model.ModelLogError, match="peaking_db"):
        crossings_model.figures(CASES / "short.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(crossings_model.ModelLogError, match="no such log"):
        crossings_model.figures(tmp_path / "command.log")


def judged(results):
    return {(bound.source, corner, value) for bound, corner, value in crossings_model.misses(results, list(results))}


def test_misses_against_both_edges():
    good = crossings_model.figures(CASES / "good.log")
    found = judged({"sf_cold": good})
    # 5.61 MHz passes the 6 MHz row but not the 5.4 MHz held window, and lock passes 5 but not 4.0
    assert ("project row bandwidth_held_high", "sf_cold", 5.61) in found
    assert ("target, a fifth under the row", "sf_cold", 4.215) in found
    assert not any(source == "row bandwidth_high" for source, _, _ in found)
    assert not any(source == "project row bandwidth_held_low" for source, _, _ in found)
    assert not any(source == "row peaking" for source, _, _ in found)


def test_low_bound_catches_a_low_value_only():
    good = crossings_model.figures(CASES / "good.log")
    low = dict(good, bw_min_mhz=3.9)
    high = dict(good, bw_min_mhz=8.0)
    assert ("project row bandwidth_held_low", "a", 3.9) in judged({"a": low})
    assert not any(source == "project row bandwidth_held_low" for source, _, _ in judged({"a": high}))


def test_missing_figure_is_a_miss():
    good = crossings_model.figures(CASES / "good.log")
    del good["dj_pp_ps"]
    assert ("stretch row deterministic_jitter_stretch", "a", None) in judged({"a": good})


def test_section_replaces_the_old_one():
    old = "Head\n\n" + crossings_model.START + "\nold\n" + crossings_model.END + "\n\nMisses\n------\n\nx\n"
    text = crossings_model.splice(old, [crossings_model.START, "new", crossings_model.END])
    assert "old" not in text and "new" in text and text.endswith("Misses\n------\n\nx\n")


def test_section_goes_before_the_misses():
    old = "Head\n\nMisses\n------\n\nx\n"
    text = crossings_model.splice(old, [crossings_model.START, "new", crossings_model.END])
    assert text.index("new") < text.index("Misses")


def test_problem_text_names_no_machine_path():
    text = f"see {crossings_model.ROOT}/build/crossings/model/x/command.log"
    assert crossings_model.crossings.local(text) == "see build/crossings/model/x/command.log"
