"""Figures of the model bench on series with known answers."""

import math

import numpy as np
import pytest

from kaurel import modelbench
from kaurel.modelbench import FigureError


def sine(period, cycles, amplitude, phase=0.0, drift=0.0, offset=0.0):
    k = np.arange(cycles)
    return offset + drift * k + amplitude * np.sin(2 * np.pi * k / period + phase)


def test_transfer_reads_gain_and_phase_beside_drift():
    x_in = sine(25, 400, 10e-12)
    x_out = sine(25, 400, 14e-12, phase=-0.5, drift=3e-15, offset=40e-12)
    gain = modelbench.transfer(x_in, x_out, 25)
    assert abs(gain) == pytest.approx(1.4, rel=1e-6)
    assert np.angle(gain) == pytest.approx(-0.5, abs=1e-6)
    # swapped roles give the inverse
    assert abs(modelbench.transfer(x_out, x_in, 25)) == pytest.approx(1 / 1.4, rel=1e-6)


def test_transfer_refuses_part_periods_and_silence():
    with pytest.raises(FigureError):
        modelbench.transfer(sine(25, 410, 1e-12), sine(25, 410, 1e-12), 25)
    with pytest.raises(FigureError):
        modelbench.transfer(np.zeros(100), sine(25, 100, 1e-12), 25)
    with pytest.raises(FigureError):
        modelbench.transfer(sine(25, 100, 1e-12), [math.nan] * 100, 25)


def single_pole(frequencies, corner):
    return -10 * np.log10(1 + (np.asarray(frequencies) / corner) ** 2)


def test_bandwidth_of_single_pole():
    f = np.array([0.25, 0.5, 1, 1.5, 2, 3, 4, 5, 6, 8, 12, 20]) * 1e6
    assert modelbench.bandwidth(f, single_pole(f, 3.0e6)) == pytest.approx(3.0e6, rel=0.02)
    assert modelbench.bandwidth(f, single_pole(f, 1.5e6)) == pytest.approx(1.5e6, rel=0.02)


def test_bandwidth_past_a_peak():
    f = np.array([0.5, 1, 2, 3, 4, 6]) * 1e6
    gains = np.array([0.2, 1.5, 0.5, -2.0, -4.0, -8.0])
    expected = math.exp(math.log(3e6) + 0.5 * (math.log(4e6) - math.log(3e6)))
    assert modelbench.bandwidth(f, gains) == pytest.approx(expected, rel=1e-9)


def test_bandwidth_refuses_a_sweep_that_never_falls():
    f = np.array([1, 2, 4]) * 1e6
    with pytest.raises(FigureError):
        modelbench.bandwidth(f, [0.0, -1.0, -2.0])
    with pytest.raises(FigureError):
        modelbench.bandwidth(f[::-1], [0.0, -1.0, -5.0])
    with pytest.raises(FigureError):
        modelbench.bandwidth(f, [-4.0, -5.0, -6.0])


def test_peaking_takes_highest_in_either_order():
    assert modelbench.peaking([0.1, 1.7, 0.4, -3.5]) == pytest.approx(1.7)
    assert modelbench.peaking([-3.5, 0.4, 1.7, 0.1]) == pytest.approx(1.7)
    assert modelbench.peaking([-0.02, -1.0, -6.0]) == 0.0
    with pytest.raises(FigureError):
        modelbench.peaking([])


def test_dj_pp_of_a_sawtooth():
    period = 1e-9
    wobble = 6e-12 * ((np.arange(200) % 10) / 9.0)
    edges = 5e-9 + np.arange(200) * period + wobble
    assert modelbench.dj_pp(edges, period) == pytest.approx(6e-12, rel=1e-6)
    # a late clock by a constant is no jitter
    assert modelbench.dj_pp(edges + 0.3e-9, period) == pytest.approx(6e-12, rel=1e-6)


def test_dj_pp_refuses_missing_edges():
    edges = np.arange(50) * 1e-9
    with pytest.raises(FigureError):
        modelbench.dj_pp(np.delete(edges, 20), 1e-9)
    with pytest.raises(FigureError):
        modelbench.dj_pp(edges[:2], 1e-9)


def test_lock_time_worst_and_unlocked_in_either_order():
    records = [{"name": "a", "lock_s": 2e-6}, {"name": "b", "lock_s": 3.5e-6}]
    assert modelbench.lock_time(records)[0]["name"] == "b"
    assert modelbench.lock_time(records[::-1])[0]["name"] == "b"
    worst, unlocked = modelbench.lock_time(records + [{"name": "c", "lock_s": None}])
    assert worst["name"] == "c" and unlocked == ["c"]
    with pytest.raises(FigureError):
        modelbench.lock_time([])


def test_transfer_segments_are_whole_periods():
    segments, length = modelbench.transfer_segments(10e-12)
    assert length == sum(s[1] for s in segments)
    for (start, cycles, amplitude, frequency), period in zip(segments, modelbench.PERIODS):
        assert cycles % period == 0
        assert frequency == pytest.approx(100e6 / period)
        assert amplitude == 10e-12


def test_sweep_scales_span_one_band_step(synthetic):
    from kaurel.model import Blocks
    blocks = Blocks(synthetic)
    scales, ratio = modelbench.sweep_scales(blocks, 5, 128)
    assert ratio == pytest.approx(1.13, rel=1e-6)
    assert scales[0] == 1.0 and scales[-1] >= 1.13 > scales[-2]
    assert scales[1] == pytest.approx(1.005)
    low, _ = modelbench.sweep_scales(blocks, 1, 128)
    assert low[-1] <= 1 / 1.13 < low[-2]


def test_settled_code_averages_both_half_cycle_codes():
    # at half a code the first half holds the lower code and the second the upper
    trace = {"code": [140] * 4 + [149] * 8, "code_fall": [140] * 4 + [150] * 8,
             "band": [4] * 12, "icp": [3] * 12}
    record = {"name": "settled", "locked_cycle": 4, "trace": trace}
    assert modelbench.settled_code(record) == (4, pytest.approx(149.5), 3)
    first_only = {key: value for key, value in trace.items() if key != "code_fall"}
    with pytest.raises(KeyError):
        modelbench.settled_code({**record, "trace": first_only})


def test_hop_targets_settle_inside_the_reserve(synthetic):
    from kaurel import logicbench
    from kaurel.model import Blocks
    blocks = Blocks(synthetic)
    scales = modelbench.hop_scales(blocks, 10, 5, 128, 120, 110)
    assert 0 < len(scales) <= 2 * modelbench.HOP_CASES
    for scale in scales:
        code = logicbench.nearest_code(blocks, 5, 10, scale)
        assert code < 120 or code > 255 - 110
        counts = logicbench.band_counts(blocks, 10, [128], scale)
        assert int(np.argmin(np.abs(np.array(counts) - 32))) == 5


def test_no_hop_targets_where_the_search_keeps_another_band(synthetic):
    from kaurel.model import Blocks
    assert modelbench.hop_scales(Blocks(synthetic), 10, 5, 128, 20, 20) == []


def test_sequencer_constants_are_read_from_the_rtl(tmp_path):
    (tmp_path / "kaurel_seq.sv").write_text("localparam int MID = 96;\nlocalparam int DRIFT_RESERVE_TOP = 40;\n"
                                            "localparam int DRIFT_RESERVE_BOTTOM = 20;\n")
    assert modelbench.sequencer_constants(tmp_path) == {"MID": 96, "DRIFT_RESERVE_TOP": 40,
                                                        "DRIFT_RESERVE_BOTTOM": 20}
    (tmp_path / "kaurel_seq.sv").write_text("localparam int MID = 96;\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.sequencer_constants(tmp_path)
