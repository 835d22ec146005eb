"""The DAC bench's static sweep, run on stand-in cells with chosen bit currents."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def sweep(tmp_path, weights, droop=0.0, pair=0.0):
    cells = (ROOT / "tests" / "cases" / "dac_cells.sp").read_text().split("\n", 1)
    deck = (ROOT / "benches" / "blocks" / "dac.sp").read_text()
    control = deck[deck.index(".control"):deck.index("* toggles")]
    params = " ".join("w%d=%g" % (bit, weight) for bit, weight in enumerate(weights))
    params += " droop=%g pair=%g" % (droop, pair)
    text = (cells[0] + "\n.param vsup=1.8 " + params + "\n" + cells[1]
            + control + ".endc\n.end\n")
    (tmp_path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def binary(lsb, errors=None):
    weights = [lsb * 2 ** bit for bit in range(8)]
    for bit, error in (errors or {}).items():
        weights[bit] += error
    return weights


def test_ideal_cells(tmp_path):
    figures = sweep(tmp_path, binary(2.0))
    assert figures["lsb_ua"] == pytest.approx(2.0, rel=1e-4)
    assert figures["idac128_ua"] == pytest.approx(256.0, rel=1e-4)
    assert figures["idac255_ua"] == pytest.approx(510.0, rel=1e-4)
    assert figures["dnl_worst_lsb"] < 1e-3
    assert figures["monotonic"] == 1
    assert figures["sum_gap_lsb"] < 1e-4


def full_sweep(weights):
    """Worst DNL over all 255 steps, the way the bench's eight kinds of step must agree with."""
    currents = [sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
                for code in range(256)]
    lsb = (currents[255] - currents[0]) / 255
    return lsb, max(abs((high - low) / lsb - 1) for low, high in zip(currents, currents[1:]))


# Paired errors leave the top step alone and put a 0.8 LSB defect at the 3/4 step
# or at the 63/64 step, with a half-size one at the other.
@pytest.mark.parametrize("errors", [{1: 0.8, 2: -0.8, 5: 0.4, 6: -0.4},
                                    {1: 0.4, 2: -0.4, 5: 0.8, 6: -0.8}])
def test_worst_step_is_found_in_either_order(tmp_path, errors):
    weights = binary(2.0, errors)
    lsb, worst = full_sweep(weights)
    figures = sweep(tmp_path, weights)
    assert figures["lsb_ua"] == pytest.approx(lsb, rel=1e-4)
    assert worst == pytest.approx(0.8, rel=1e-2)
    assert figures["dnl_worst_lsb"] == pytest.approx(worst, rel=1e-3)
    assert figures["monotonic"] == 1


def test_a_short_msb_is_not_monotonic(tmp_path):
    figures = sweep(tmp_path, binary(2.0, {7: -3.0}))
    assert figures["monotonic"] == 0
    assert figures["idac128_ua"] < figures["idac127_ua"]


# The droop takes the share 0.01 S / 510 off every sum S of bits, so code 255 falls
# 338.7 droop uA short of its bits' sum (510 - 171.3 droop uA, 255 LSB), and code 127 only
# 83.7 droop uA short.
def droop_gap(droop):
    return 338.67 * droop / ((510 - 171.33 * droop) / 255)


def test_a_top_code_that_droops(tmp_path):
    figures = sweep(tmp_path, binary(2.0), droop=0.01)
    assert figures["sum_gap_lsb"] == pytest.approx(droop_gap(0.01), rel=2e-3)


# The pair term lifts code 7 alone (bit 3 is on in every later code 2^k - 1), so the worst
# gap sits at code 7 in the first case and at code 255 in the second.
@pytest.mark.parametrize("droop, pair, at_top", [(0.002, 2.0, False), (0.01, 0.5, True)])
def test_worst_gap_is_found_in_either_order(tmp_path, droop, pair, at_top):
    figures = sweep(tmp_path, binary(2.0), droop=droop, pair=pair)
    lsb = (510 - 171.33 * droop) / 255
    top, seven = droop_gap(droop), pair / lsb
    assert (top > seven) == at_top
    assert figures["sum_gap_lsb"] == pytest.approx(max(top, seven), rel=2e-3)


def test_dead_cells_print_no_gap(tmp_path):
    figures = sweep(tmp_path, [0.0] * 8)
    assert "sum_gap_lsb" not in figures


# The toggle, halves and dither measures, run on a stand-in DAC whose current steps one LSB
# where sel7 crosses, 100 ps after each edge, with a known charge pulse after each edge.

TOGGLE_EDGES = [15, 25, 35, 45, 60, 70, 80, 90]
DITHER_EDGES = [100, 105, 110, 115, 130, 135, 140, 145]
# 1 for code 128, from each switching time (ns) on
STEPS = [(15, 1), (25, 0), (35, 1), (45, 0), (60, 1), (70, 0), (80, 1), (90, 0), (100, 1), (105, 0),
         (110, 1), (115, 0), (120, 1), (130, 0), (135, 1), (140, 0), (145, 1), (150, 0)]


def standin(charges, steps=STEPS):
    """Netlist of the stand-in DAC: charges in fC after the toggle and dither edges."""
    base, lsb = 505e-6, 4e-6
    current, select = [(0.0, base)], [(0.0, 1.8)]
    level = 0
    for edge, value in steps:
        t = (edge + 0.1) * 1e-9
        current += [(t - 5e-12, base + lsb * level), (t + 5e-12, base + lsb * value)]
        select += [(t - 5e-12, 1.8 * (1 - level)), (t + 5e-12, 1.8 * (1 - value))]
        level = value
    pulses = dict(zip(TOGGLE_EDGES + DITHER_EDGES, charges))
    points = []
    for t, value in current:
        points.append((t, value))
    # triangles of 200 ps from 200 ps after each edge, on the level then in force
    for edge, charge in pulses.items():
        start = (edge + 0.2) * 1e-9
        height = 2 * charge * 1e-15 / 200e-12
        held = [v for t, v in current if t <= start][-1]
        points += [(start, held), (start + 100e-12, held + height), (start + 200e-12, held)]
    points.sort()
    pwl = lambda pairs: " ".join("%.6g %.6g" % pair for pair in pairs)
    return "\n".join([
        ".subckt standin_core gnd",
        "vsel sel7 gnd pwl(%s)" % pwl(select),
        ".ends",
        ".subckt standin_dac gnd",
        "xcore gnd standin_core",
        ".ends",
        "xdut 0 standin_dac",
        "iout 0 idac pwl(%s)" % pwl(points),
        "vmeas idac 0 0",
    ]) + "\n"


def toggles(tmp_path, charges, steps=STEPS):
    cells = (ROOT / "tests" / "cases" / "dac_cells.sp").read_text().split("\n", 1)
    deck = (ROOT / "benches" / "blocks" / "dac.sp").read_text()
    control = deck[deck.index(".control"):deck.index(".endc")]
    params = " ".join("w%d=%g" % (bit, 4.0 * 2 ** bit) for bit in range(8)) + " droop=0 pair=0"
    text = (cells[0] + "\n.param vsup=1.8 " + params + "\n" + cells[1] + standin(charges, steps)
            + control + ".endc\n.end\n")
    (tmp_path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return figures, result.stdout


DITHER = [1, -0.5, 1, -0.5, -1.2, 0.4, -1.2, 0.4]


@pytest.mark.parametrize("code, fall, aligned, skewed", [
    ([1, -2, 3, -0.5], [0.7, -4, 2.5, -1.5], 4, 3),
    ([-4, 0.7, -1.5, 2.5], [-2, 1, -0.5, 3], 4, 3),
])
def test_toggles_take_the_worse_bank_in_either_order(tmp_path, code, fall, aligned, skewed):
    figures, _ = toggles(tmp_path, code + fall + DITHER)
    assert figures["glitch_fc"] == pytest.approx(aligned, abs=0.02)
    assert figures["glitch_skew_fc"] == pytest.approx(skewed, abs=0.02)
    assert figures["glitch_dither_fc"] == pytest.approx(1.2, abs=0.02)
    # net charge a reference cycle: 0.5 in the first pattern, -0.8 in the second
    assert figures["glitch_dither_cycle_fc"] == pytest.approx(0.8, abs=0.02)
    assert figures["halves_ok"] == 1


def test_a_half_showing_the_wrong_bank_fails(tmp_path):
    # the current steps on the falling edge at 65 ns instead of the rising one at 60
    steps = [(65 if edge == 60 else edge, value) for edge, value in STEPS]
    figures, _ = toggles(tmp_path, [0] * 16, steps)
    assert figures["halves_ok"] == 0


def test_a_dither_edge_without_a_switch_is_an_error(tmp_path):
    steps = [step for step in STEPS if step[0] not in (110, 115)]
    _, text = toggles(tmp_path, [0] * 16, steps)
    assert "error: sel7 did not switch" in text
