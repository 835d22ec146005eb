import math
import os
import re
import subprocess

import numpy as np
import pytest

from conftest import F_BAND5, I_MID, EXPONENT, BAND_STEP
from kaurel import settling
from kaurel.bench import BenchError
from kaurel.measure import MeasureError
from kaurel.rawfile import MissingVectorError, Vectors

PERIOD = 10e-9
VDD = 1.8
MODELS = "$PDK_ROOT/sky130A/libs.tech/combined"


# divider reset phase

def test_reset_phase_puts_fb_on_target():
    # 13.4 cycles at 1 GHz from release to target, so the phase starts at -13.4 mod 10
    assert settling.reset_phase(1e9, 0.0, 13.4e-9) == pytest.approx(6.6, abs=1e-9)
    phase = settling.reset_phase(0.93e9, 245e-9, 266e-9)
    landed = (phase + 0.93e9 * 21e-9) % 10
    assert min(landed, 10 - landed) == pytest.approx(0.0, abs=1e-6)


def test_reset_phase_stays_below_the_ratio():
    assert settling.wrap(-1e-17, 10) == 0.0
    assert settling.wrap(-0.25, 10) == pytest.approx(9.75)


def test_reset_phase_needs_target_after_release():
    with pytest.raises(BenchError):
        settling.reset_phase(1e9, 20e-9, 10e-9)


def trapezoid(t, first, period=PERIOD, edge=100e-12):
    """Square wave of VDD with linear edges, the first rise starting at first."""
    since = (t - first) % period
    rising = np.clip(since / edge, 0, 1)
    falling = np.clip(1 - (since - period / 2) / edge, 0, 1)
    level = np.where(since < period / 2, rising, falling)
    return np.where(t >= first, VDD * level, 0.0)


def test_placement_moves_fb_onto_target():
    # ring at 1 GHz from a release at 245 ns with the phase at 3, fb 100 ps behind each
    # multiple of 10 and ref 110 ps behind its source. Closing ref edge 26 reaches the
    # detector at 265.16 ns, so fb must cross 1 ns later and the phase 100 ps before that,
    # at 266.06 ns, after 21.06 cycles from release: the reset phase goes to -21.06 mod 10.
    end = settling.ref_edge(26) - settling.PLACE_LEAD
    t = np.arange(0, end, 5e-12)
    released = 245e-9
    phase = np.where(t > released, 3 + 1e9 * (t - released), 3.0)
    waves = Vectors("placement", {
        "time": t,
        "v(phase)": phase,
        "v(ref)": trapezoid(t, settling.T_REF0 + 110e-12),
        "v(fb)": np.where(t > released, trapezoid(t, released + 7e-9 + 50e-12), VDD),
        "v(div_rstb)": np.where(t > released, VDD, 0.0),
    })
    shifted, delay, frequency = settling.placement(waves, VDD, 3.0, 26)
    assert shifted == pytest.approx(8.94, abs=1e-3)
    assert delay == pytest.approx(100e-12, abs=1e-13)
    assert frequency == pytest.approx(1e9, rel=1e-9)


def test_placement_without_release():
    t = np.arange(0, 100e-9, 5e-12)
    waves = Vectors("placement", {"time": t, "v(phase)": np.full_like(t, 3.0),
                                  "v(ref)": trapezoid(t, settling.T_REF0), "v(fb)": np.full_like(t, VDD),
                                  "v(div_rstb)": np.zeros_like(t)})
    with pytest.raises(BenchError):
        settling.placement(waves, VDD, 3.0, 26)


# ngspice log lines

def test_failed_lines():
    reversal = " Reference value :  2.63349e-07Error: time reversal (2.65228e-07->2.652264443e-07) in Icarus Shim VPI!"
    assert not settling.failed(reversal)
    assert not settling.failed("Note: Simulation executed from .control section")
    assert settling.failed("Error: no such vector done")
    assert settling.failed("Error: time reversal (1->0) in Icarus Shim VPI! and more")
    assert settling.time_reversals(reversal + "\n" + reversal + "\nError: other\n") == 2


# sequence run output

def test_parse_sequence():
    assert settling.parse_sequence("release_edge = 24\nclosing_edge = 26\n") == (24, 26)


@pytest.mark.parametrize("text", ["", "release_edge = 24\n", "release_edge = 26\nclosing_edge = 24\n",
                                  "release_edge = x\nclosing_edge = 26\n"])
def test_parse_sequence_garbled(text):
    with pytest.raises(BenchError):
        settling.parse_sequence(text)


# ring edges from the phase record

def test_phase_edges_of_a_steady_ring():
    t = np.linspace(0, 20e-9, 401)
    phase = 0.3 + 1e9 * t
    edges = settling.phase_edges(t, phase)
    assert len(edges) == 20
    assert np.allclose(edges, (np.arange(1, 21) - 0.3) * 1e-9, rtol=0, atol=1e-15)


def test_phase_edges_several_in_one_step():
    edges = settling.phase_edges([0.0, 1.0, 2.0], [0.5, 3.5, 3.5])
    assert np.allclose(edges, [1 / 6, 0.5, 5 / 6])


@pytest.mark.parametrize("t, phase", [([0.0, 1.0], [0.0]), ([0.0, 1.0], [0.0, np.nan]),
                                      ([1.0, 0.0], [0.0, 1.0]), ([0.0, 1.0], [2.0, 1.0]), ([0.0], [0.0])])
def test_phase_edges_bad_record(t, phase):
    with pytest.raises(MeasureError):
        settling.phase_edges(t, phase)


# lock counts

def test_trailing_count():
    assert settling.trailing_count(np.array([True, False, True, True, True])) == 3
    assert settling.trailing_count(np.array([True, True])) == 2
    assert settling.trailing_count(np.array([True, True, False])) == 0


def test_reversals():
    assert settling.reversals(np.array([True, False, False, True, True, False])) == 3
    assert settling.reversals(np.array([False, False])) == 0


@pytest.mark.parametrize("values", [np.array([]), np.array([1, 0, 1]), np.array([[True], [False]])])
def test_counts_bad_input(values):
    with pytest.raises(MeasureError):
        settling.trailing_count(values)
    with pytest.raises(MeasureError):
        settling.reversals(values)


def test_window_mean():
    t = np.linspace(0, 10e-9, 101)
    assert settling.window_mean(t, 2 * t / 10e-9, 2e-9, 6e-9) == pytest.approx(0.8)
    with pytest.raises(MeasureError):
        settling.window_mean(t, t, 5e-9, 11e-9)


# the run's measurement on a synthetic record

def record(skew=30e-12, cycles=60, tone=0.01, code=150, band=5, lock_cycle=20, flip_every=3, fall=2):
    """A loop at 1 GHz: fb skew after ref, a ring phase tone of `tone` cycles peak at fref,
    the sign reversing every flip_every cycles, the code dithering between code and
    code + 1, each a cycle, and code_fall held at code + fall."""
    t = np.arange(0, (cycles + 0.5) * PERIOD, 20e-12)
    start = 5e-9
    closed = start + 2 * PERIOD + 1e-9
    cycle = np.floor((t - start - 2e-9) / PERIOD)
    dithered = code + (cycle % 2 == 1)
    waves = {
        "time": t,
        "v(ref)": trapezoid(t, start),
        "v(fb)": trapezoid(t, start + skew),
        "v(pump_en)": np.where(t > closed, VDD, 0.0),
        "v(locked)": np.where(t > start + lock_cycle * PERIOD + 1e-9, 1.0, 0.0),
        "v(done)": np.zeros_like(t),
        "v(sign)": np.where((cycle // flip_every) % 2 == 0, VDD, 0.0),
        "v(phase)": 1e9 * t + tone * np.sin(2 * np.pi * t / PERIOD),
        "v(vp)": np.full_like(t, 0.95),
        "v(vcm)": np.full_like(t, 0.9),
    }
    for bit in range(8):
        waves["v(code%d)" % bit] = VDD * ((dithered.astype(int) >> bit) & 1)
        waves["v(codef%d)" % bit] = np.full_like(t, VDD * (((code + fall) >> bit) & 1))
    for bit in range(3):
        waves["v(band%d)" % bit] = np.full_like(t, VDD * ((band >> bit) & 1))
    return Vectors("synthetic", waves)


def test_measure_run_locked_record():
    found = settling.measure_run(record(), VDD)
    assert found["locked_cycles"] == 39
    assert found["skew_s"] == pytest.approx(30e-12, abs=1e-13)
    assert found["phase_error_s"] == pytest.approx(30e-12, abs=1e-13)
    # 31 samples with a flip every third
    assert found["reversals"] == 10
    # tone of 0.01 cycle peak: 20 log10(2 pi 0.01 / 2) dBc
    assert found["spur_dbc"] == pytest.approx(20 * math.log10(math.pi * 0.01), abs=0.2)
    # the last of the 30 cycles has the even code, and the mean takes code_fall's 152 in too
    assert found["band"] == 5 and found["code"] == 150 and found["code_mean"] == pytest.approx(151.25)
    assert found["vp_v"] == pytest.approx(0.95) and found["vcm_v"] == pytest.approx(0.9)
    assert found["closing_skew_s"] == pytest.approx(30e-12, abs=1e-13)
    assert found["lock_at_s"] == pytest.approx(18 * PERIOD, abs=0.2e-9)


def test_measure_run_reads_past_a_reset_phase_moved_back():
    waves = record()
    t = waves["time"]
    # the phase held and moved back by a third of a cycle 10 ns in, before the ring runs
    held = t < 12e-9
    phase = waves["v(phase)"].copy()
    phase[held] = np.where(t[held] < 10e-9, 0.33, 0.0)
    waves = Vectors("moved", {**{name: waves[name] for name in waves}, "v(phase)": phase})
    found = settling.measure_run(waves, VDD)
    assert found["spur_dbc"] == pytest.approx(20 * math.log10(math.pi * 0.01), abs=0.2)


def test_measure_run_fb_early_and_unlocked():
    found = settling.measure_run(record(skew=-45e-12, lock_cycle=100, code=3, band=2), VDD)
    assert found["skew_s"] == pytest.approx(-45e-12, abs=1e-13)
    assert found["phase_error_s"] == pytest.approx(45e-12, abs=1e-13)
    assert found["locked_cycles"] == 0 and found["lock_at_s"] is None
    assert found["band"] == 2 and found["code"] == 3


def test_measure_run_missing_vector():
    waves = record()
    del waves["v(phase)"]
    with pytest.raises(MissingVectorError):
        settling.measure_run(waves, VDD)


def test_measure_run_needs_code_fall():
    waves = record()
    del waves["v(codef3)"]
    with pytest.raises(MissingVectorError):
        settling.measure_run(waves, VDD)


def test_measure_run_never_closed():
    waves = record()
    waves["v(pump_en)"] = np.zeros_like(waves["time"])
    with pytest.raises(BenchError):
        settling.measure_run(waves, VDD)


# the behavioural ring on the synthetic table

def test_settled_frequency(synthetic):
    # code 128 with the proportional path at rest is I_MID, where band 5 runs at 1 GHz
    assert settling.settled_frequency(synthetic, 5, 128) == pytest.approx(F_BAND5, rel=1e-9)
    assert settling.settled_frequency(synthetic, 6, 128) == pytest.approx(F_BAND5 * BAND_STEP, rel=1e-9)


def test_ring_subcircuit_text(synthetic):
    text = settling.ring_subcircuit(synthetic, 1e9, 2.5, VDD)
    assert text.splitlines()[0].startswith("* generated by kaurel.settling: the settling run's behavioural ring")
    assert "corner synthetic" in text.splitlines()[0]
    line = [row for row in text.splitlines() if row.startswith("bf5 ")][0]
    numbers = [float(x) for x in re.findall(r"-?\d+\.\d+(?:e-?\d+)?", line.split("pwl(")[1])]
    current = np.asarray(synthetic["ring"]["bands"]["5"]["ictl_a"])
    assert np.allclose(numbers[0::2], np.log(current), atol=1e-7)
    assert np.allclose(np.exp(numbers[1::2]), synthetic["ring"]["bands"]["5"]["f_hz"], rtol=1e-7)


@pytest.mark.parametrize("phase", [-0.1, 10.0, math.nan])
def test_ring_subcircuit_bad_phase(synthetic, phase):
    with pytest.raises(BenchError):
        settling.ring_subcircuit(synthetic, 1e9, phase, VDD)


def test_ring_subcircuit_bad_table(synthetic):
    del synthetic["ring"]["bands"]["3"]
    with pytest.raises(Exception):
        settling.ring_subcircuit(synthetic, 1e9, 2.5, VDD)


RING_DECK = """behavioural ring check
.include corner.spice
.include ring.spice
vdda vdda 0 1.8
iin 0 ictl {current}
* band 6 (110), then band 3 (011) from 30 ns; N = 9 (nsel 01)
vb2 band2 0 pwl(0 1.8 30n 1.8 30.05n 0)
vb1 band1 0 1.8
vb0 band0 0 pwl(0 0 30n 0 30.05n 1.8)
vn1 nsel1 0 0
vn0 nsel0 0 1.8
ven en 0 pwl(0 0 2n 0 2.05n 1.8)
vrst rstb 0 pwl(0 0 5n 0 5.05n 1.8)
xring vdda 0 ictl band2 band1 band0 en rstb nsel1 nsel0 fb pre phase kaurel_settle_ring
.option method=trap
.control
tran 10p 60n
meas tran held find v(phase) at=4n
meas tran a1 find v(phase) at=15n
meas tran a2 find v(phase) at=25n
meas tran b1 find v(phase) at=45n
meas tran b2 find v(phase) at=55n
meas tran fb1 when v(fb)=0.9 rise=1
meas tran fb2 when v(fb)=0.9 rise=2
meas tran pre1 when v(pre)=0.9 rise=1 td=10n
meas tran pre2 when v(pre)=0.9 rise=2 td=10n
meas tran pre3 when v(pre)=0.9 rise=3 td=10n
.endc
.end
"""


def test_ring_frequency_in_ngspice(synthetic, tmp_path):
    models = os.path.expandvars(MODELS)
    (tmp_path / "corner.spice").write_text(
        ".param mc_mm_switch=0 mc_pr_switch=0\n.lib %s/sky130.lib.spice tt\n" % models)
    (tmp_path / "ring.spice").write_text(settling.ring_subcircuit(synthetic, 1e9, 2.5, VDD))
    current = 1.1e-3
    (tmp_path / "ring.cir").write_text(RING_DECK.replace("{current}", "%g" % current))
    result = subprocess.run(["ngspice", "-b", "ring.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = {name: float(value) for name, value in
              re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.MULTILINE)}
    assert {"held", "a1", "a2", "b1", "b2", "fb1", "fb2", "pre1", "pre2", "pre3"} <= set(values), result.stdout
    law = (current / I_MID) ** EXPONENT
    fast = F_BAND5 * BAND_STEP * law
    slow = F_BAND5 * BAND_STEP ** -2 * law
    assert values["held"] == pytest.approx(2.5, abs=1e-3)
    assert (values["a2"] - values["a1"]) / 10e-9 == pytest.approx(fast, rel=1e-3)
    assert (values["b2"] - values["b1"]) / 10e-9 == pytest.approx(slow, rel=1e-3)
    assert values["fb2"] - values["fb1"] == pytest.approx(9 / fast, rel=2e-3)
    # pre rises twice an fb period, evenly in the behavioural pair
    assert values["pre2"] - values["pre1"] == pytest.approx(4.5 / fast, rel=2e-3)
    assert values["pre3"] - values["pre1"] == pytest.approx(9 / fast, rel=2e-3)


@pytest.mark.parametrize("band, code", [(8, 128), (-1, 128), (2.5, 128), (3, math.nan), (3, 255.6), (3, -0.6)])
def test_run_refuses_bad_presets(synthetic, tmp_path, band, code):
    with pytest.raises(BenchError):
        settling.run(None, synthetic, band, code, tmp_path)


def test_measure_run_takes_the_spur_from_clk_out_without_a_phase_record():
    vectors = record()
    waves = dict(vectors)
    phase = waves.pop("v(phase)")
    # clk_out of the same phase, rising through mid-supply where the phase crosses a whole cycle
    waves["v(clk_out)"] = VDD / 2 * (1 + np.sin(2 * np.pi * phase))
    found = settling.measure_run(Vectors("synthetic", waves), VDD)
    assert found["spur_dbc"] == pytest.approx(20 * math.log10(math.pi * 0.01), abs=0.2)


def test_ring_fragments(synthetic):
    behavioural = settling.behavioural_ring(synthetic, 1e9, 2.5, VDD)
    assert ".subckt kaurel_settle_ring" in behavioural
    assert "\nxring " in behavioural and ".save v(phase)" in behavioural
    transistor = settling.TRANSISTOR_RING
    for device in ("xvco ", "xdiv ", "xbuf ", "cload clk_out 0 300f", ".save v(clk_out)"):
        assert device in transistor
    assert "kaurel_settle_ring" not in transistor


def test_placed_phase_is_read_and_a_garbled_one_fails(tmp_path):
    path = tmp_path / "placed.txt"
    path.write_text("placed 3.25016\n")
    assert settling.read_placed(path) == pytest.approx(3.25016)
    for text in ("", "placed\n", "placed x\n", "moved 3.2\n", "placed 3.2 4\n"):
        path.write_text(text)
        with pytest.raises(settling.BenchError):
            settling.read_placed(path)
    with pytest.raises(settling.BenchError):
        settling.read_placed(tmp_path / "missing.txt")


def test_ring_subcircuit_of_one_band_stops_the_ring_elsewhere(synthetic):
    synthetic["ring"]["bands"] = {"5": synthetic["ring"]["bands"]["5"]}
    synthetic["ring"]["bands_run"] = [5]
    text = settling.ring_subcircuit(synthetic, 1e9, 2.5, VDD)
    assert re.search(r"^bf5 f5 vss v = exp\(pwl\(", text, re.MULTILINE)
    for band in (0, 1, 2, 3, 4, 6, 7):
        assert re.search(r"^bf%d f%d vss v = 0$" % (band, band), text, re.MULTILINE)
