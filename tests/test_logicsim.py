"""The loop model with the logic in Icarus through cocotb."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from conftest import table
from test_sdm import serial
from kaurel import logicsim
from kaurel.logicsim import SimulationError

ROOT = Path(__file__).resolve().parent.parent
TABLE_TT = ROOT / "tests" / "cases" / "blocks_tt.json"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    return folder, logicsim.build(folder)


@pytest.fixture(scope="module")
def table_path(tmp_path_factory):
    path = tmp_path_factory.mktemp("table") / "synthetic.json"
    path.write_text(json.dumps(table()))
    return path


def test_register_writes_end_with_restarting_ones():
    case = logicsim.scenario(auto=0, band=6, dac=140, ki=4, ndiv=9)
    writes = logicsim.register_writes(case)
    assert writes[0] == (logicsim.CTRL, logicsim.CTRL_EN)
    assert (logicsim.DAC, 140) in writes and (logicsim.KI, 4) in writes
    assert writes[-2:] == [(logicsim.BAND, 6), (logicsim.NDIV, 9)]
    automatic = logicsim.register_writes(logicsim.scenario(ndiv=8))
    assert automatic == [(logicsim.CTRL, logicsim.CTRL_EN | logicsim.CTRL_AUTO), (logicsim.NDIV, 8)]


def test_scenario_refuses_unknown_fields_and_ratios():
    with pytest.raises(SimulationError):
        logicsim.scenario(ndiv=11)
    with pytest.raises(SimulationError):
        logicsim.scenario(bandd=3)


def test_missing_logic_top_raises(tmp_path):
    with pytest.raises(SimulationError):
        logicsim.build(tmp_path, rtl=tmp_path)


def test_garbled_table_fails_the_run(built, tmp_path):
    folder, build_dir = built
    garbled = table()
    del garbled["ring"]["bands"]["4"]
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(garbled))
    with pytest.raises(SimulationError):
        logicsim.run(path, [dict(cycles=50)], tmp_path / "run", build_dir=build_dir)


def test_band_search_and_lock(built, table_path, tmp_path):
    """Synthetic ring: band 5 runs at 1 GHz at mid code, band 4 and 6 13 % either side."""
    _, build_dir = built
    records = logicsim.run(table_path, [dict(name="n10", ndiv=10, cycles=1000, stop_locked=100),
                                        dict(name="n8", ndiv=8, cycles=1000, stop_locked=100)],
                           tmp_path, build_dir=build_dir, jobs=2)
    for record, band in zip(records, (5, 3)):
        assert record["locked_cycle"] is not None, record["name"]
        assert record["band"] == band
        assert record["lock_s"] < 8e-6
        trace = record["trace"]
        skews = [s for s in trace["skew"][-64:] if s is not None]
        assert len(skews) >= 60
        assert abs(np.mean(skews)) < 50e-12
        assert all(a is not None for a in trace["acc"][-64:])
    # 0.8 GHz lies 0.8 / 1.13^2 = 0.63 of band 3's mid, past band 3's reach from code 128
    assert 100 < records[1]["code"] < 255


def test_half_cycle_codes_follow_the_accumulator_from_reset(built, table_path, tmp_path):
    """Both traced codes of every cycle are the two-step modulation of the accumulator that
    the trace read a cycle before, from a residue of zero when the logic leaves reset."""
    _, build_dir = built
    record = logicsim.run(table_path, [dict(name="codes", ndiv=10, cycles=600, stop_locked=100)],
                          tmp_path, build_dir=build_dir)[0]
    assert record["locked_cycle"] is not None
    trace = record["trace"]
    codes = [code for pair in zip(trace["code"], trace["code_fall"]) for code in pair]
    assert len(set(trace["code_fall"][record["locked_cycle"]:])) > 1
    starts = [k for k in range(1, 20)
              if serial(trace["acc"][k - 1:-1]) == codes[2 * k:] and codes[2 * k - 2:2 * k] == [128, 128]]
    assert starts, "no start from reset gives the traced codes"


def test_step_response_decays_from_either_side(built, table_path, tmp_path):
    _, build_dir = built
    for skew in (500e-12, -500e-12):
        skews = logicsim.step_response(table_path, tmp_path / f"step{skew:+.0e}", band=5, preset=128,
                                       ki=4, ndiv=10, cycles=30, skew_s=skew)
        skews = np.array(skews)
        assert len(skews) == 30 and not np.any(np.isnan(skews))
        # the pump acts during the lead itself, so the first comparison is a little short
        assert skews[0] == pytest.approx(skew, rel=0.1)
        assert np.all(np.sign(skews[:5]) == np.sign(skew))
        assert np.all(np.diff(np.abs(skews[:5])) < 0)
        assert abs(skews[12]) < 0.3 * abs(skew)


def test_lock_on_the_tt_table(built, tmp_path):
    _, build_dir = built
    record = logicsim.run(TABLE_TT, [dict(name="tt", ndiv=10, cycles=1000, stop_locked=32)],
                          tmp_path, build_dir=build_dir)[0]
    assert record["locked_cycle"] is not None
    assert record["lock_s"] < 10e-6
    assert not record["cal_fail"] and not record["err"]
    model_per_us, _ = logicsim.speed([record])
    assert math.isfinite(model_per_us)
