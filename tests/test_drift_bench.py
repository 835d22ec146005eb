"""The drift bench's control block, run on a stand-in ring whose frequency law is known."""

import itertools
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TEMPS = (-40, 125)
SUPPLIES = (1.71, 1.89)
CENTRE = int(re.search(r"^let centre = (\d+)$", (ROOT / "benches" / "drift.sp").read_text(), re.M).group(1))


def run_bench(tmp_path, own_temp, vdd, fmid, per_kelvin, per_volt, stop_below=0.0):
    ring = (ROOT / "tests" / "cases" / "drift_ring.sp").read_text().split("\n", 1)
    deck = (ROOT / "benches" / "drift.sp").read_text()
    text = (ring[0] + "\n"
            + ".temp %g\n" % own_temp
            + ".param vdd=%g own_temp=%g fmid=%g per_kelvin=%g per_volt=%g stop_below=%g\n"
            % (vdd, own_temp, fmid, per_kelvin, per_volt, stop_below)
            + ring[1]
            + deck[deck.index(".control"):])
    (tmp_path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return figures, result.stdout


def expected(target, own_temp, vdd, fmid, per_kelvin, per_volt):
    """Figures of one target from the stand-in's law and the bench's bookkeeping."""
    # the stand-in's law puts fmid at code 128, and the bench counts from the lock centre
    def mid(band):
        return fmid * 1.13 ** (band - 5) * (1 + 0.001 * (CENTRE - 128))

    chosen = min(range(8), key=lambda band: abs(mid(band) - target))
    centre = mid(chosen)
    ratios = [1 + per_kelvin * (temp - own_temp) + per_volt * (supply - vdd)
              for temp, supply in itertools.product(TEMPS, SUPPLIES)]
    rise = max(0.0, 100 * (max(ratios) - 1))
    fall = max(0.0, 100 * (1 - min(ratios)))
    reach_up = 100 * (1.127 / (1 + 0.001 * (CENTRE - 128)) - 1)
    reach_down = 100 * (1 - 0.872 / (1 + 0.001 * (CENTRE - 128)))
    half_up = 50 * (mid(chosen + 1) / centre - 1) if chosen < 7 else 100 * (target / centre - 1)
    half_down = 50 * (1 - mid(chosen - 1) / centre) if chosen > 0 else 100 * (1 - target / centre)
    margin_up = 100 * ((1 + reach_up / 100) * (1 - fall / 100) / (1 + half_up / 100) - 1)
    margin_down = 100 * (1 - (1 - reach_down / 100) * (1 + rise / 100) / (1 - half_down / 100))
    return {"band": chosen, "rise_pct": rise, "fall_pct": fall,
            "reach_up_pct": reach_up, "reach_down_pct": reach_down,
            "half_step_up_pct": half_up, "half_step_down_pct": half_down,
            "margin_up_pct": margin_up, "margin_down_pct": margin_down}


def check(figures, own_temp, vdd, fmid, per_kelvin, per_volt):
    margins = []
    for target, label in ((1e9, "1000mhz"), (0.8e9, "800mhz")):
        want = expected(target, own_temp, vdd, fmid, per_kelvin, per_volt)
        assert figures["band_" + label] == want["band"]
        for name in want:
            if name == "band":
                continue
            key = name.replace("_pct", "_%s_pct" % label)
            assert figures[key] == pytest.approx(want[name], abs=0.02), key
        margins += [want["margin_up_pct"], want["margin_down_pct"]]
    assert figures["margin_pct"] == pytest.approx(min(margins), abs=0.02)
    assert figures["centre_code"] == CENTRE


def test_fall_larger_than_rise(tmp_path):
    case = dict(own_temp=-20, vdd=1.8, fmid=1.02e9, per_kelvin=-5e-4, per_volt=0.02)
    figures, _ = run_bench(tmp_path, **case)
    check(figures, **case)
    assert figures["fall_1000mhz_pct"] > figures["rise_1000mhz_pct"] > 0
    assert figures["margin_pct"] == min(figures["margin_up_1000mhz_pct"],
                                        figures["margin_up_800mhz_pct"])


def test_rise_larger_than_fall_from_a_cold_corner(tmp_path):
    # The 1 GHz target lands in band 7, so its upward half step is the target's own offset.
    case = dict(own_temp=-40, vdd=1.89, fmid=0.791e9, per_kelvin=6e-4, per_volt=0.1)
    figures, _ = run_bench(tmp_path, **case)
    check(figures, **case)
    assert figures["band_1000mhz"] == 7
    assert figures["rise_1000mhz_pct"] > figures["fall_1000mhz_pct"] > 0
    assert figures["margin_pct"] == min(figures["margin_down_1000mhz_pct"],
                                        figures["margin_down_800mhz_pct"])


def test_a_stopped_ring_prints_no_margin(tmp_path):
    case = dict(own_temp=25, vdd=1.8, fmid=1.02e9, per_kelvin=4e-4, per_volt=0.3)
    figures, output = run_bench(tmp_path, stop_below=1.75, **case)
    assert "margin_pct" not in figures
    assert "a frequency measure failed" in output
