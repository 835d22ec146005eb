"""Loop bench measurements on edges with known answers, and the model started at a skew."""

import math

import numpy as np
import pytest

from conftest import C2, GM, R
from kaurel import loopbench, model
from kaurel.measure import MeasureError
from kaurel.model import Blocks, Loop, ModelError, Reference

PERIOD = 10e-9
OUT = 1e-9


def edges(skews, lag=0.0, first=100e-9, ndiv=10):
    """Ref edges, fb edges at each skew with one more a period before, and output edges
    every OUT, offset by lag from the fb edges."""
    ref = first + PERIOD * np.arange(len(skews))
    fb = np.concatenate(([ref[0] - PERIOD + skews[0]], ref + np.asarray(skews)))
    out = fb[0] - 3 * OUT + lag + OUT * np.arange((len(skews) + 4) * ndiv)
    return ref, fb, out


# count

def test_counts_one_fb_edge_a_cycle_and_ten_output_periods():
    ref, fb, out = edges([0.5e-9, 0.4e-9, 0.3e-9])
    per_ref, per_fb = loopbench.cycle_counts(ref, fb, out, PERIOD)
    assert per_ref.tolist() == [1, 1, 1]
    assert per_fb.tolist() == [10, 10, 10]


@pytest.mark.parametrize("lag", [-1e-12, 0.0, 1e-12, 0.45e-9, -0.45e-9])
def test_output_edges_beside_fb_edges_count_once(lag):
    ref, fb, out = edges([0.0] * 4, lag=lag)
    # fb edges that move by a picosecond against the output
    fb = fb + np.array([0.0, 2e-12, -2e-12, 1e-12, -1e-12])
    _, per_fb = loopbench.cycle_counts(ref, fb, out, PERIOD)
    assert per_fb.tolist() == [10] * 4


def test_wrong_division_and_missing_fb_edge_show():
    out = 90e-9 + OUT * np.arange(60)
    fb = out[[3, 13, 24, 34, 44]]
    ref = fb[1:] - 0.2e-9
    per_ref, per_fb = loopbench.cycle_counts(ref, fb, out, PERIOD)
    assert per_ref.tolist() == [1, 1, 1, 1]
    assert per_fb.tolist() == [10, 11, 10, 10]

    ref, fb, out = edges([0.2e-9] * 4)
    per_ref, _ = loopbench.cycle_counts(ref, np.delete(fb, 3), out, PERIOD)
    assert per_ref.tolist() == [1, 1, 0, 1]


@pytest.mark.parametrize("change", [
    lambda r, f, o: (r, f[::-1], o),
    lambda r, f, o: (r, f, np.where(np.arange(len(o)) == 7, np.nan, o)),
    lambda r, f, o: (r, f, o[:2]),
    lambda r, f, o: (r, f, o[o < f[2]]),
    lambda r, f, o: ([], f, o),
])
def test_count_refuses_garbled_edges(change):
    ref, fb, out = edges([0.1e-9] * 3)
    with pytest.raises(MeasureError):
        loopbench.cycle_counts(*change(ref, fb, out), PERIOD)


# skews and correction sign

def test_closing_skews_are_fb_minus_ref():
    ref, fb, _ = edges([0.5e-9, -0.3e-9, 0.1e-9])
    assert loopbench.closing_skews(ref, fb, PERIOD) == pytest.approx([0.5e-9, -0.3e-9, 0.1e-9],
                                                                     abs=1e-15)


def test_closing_skews_refuse_a_cycle_without_one_fb_edge():
    ref, fb, _ = edges([0.5e-9, 0.3e-9])
    with pytest.raises(MeasureError):
        loopbench.closing_skews(ref, fb[:-1], PERIOD)
    with pytest.raises(MeasureError):
        loopbench.closing_skews(ref, np.sort(np.append(fb, ref[1] + 1e-9)), PERIOD)


def test_correction_of_the_right_sign():
    skews = np.array([500, 420, 300, 150, 30, -10, 5]) * 1e-12
    signs = np.array([1, 1, 1, 1, 1, 1, 0])
    assert loopbench.correction(skews, signs) == (True, True)
    # inside the guard either sign is taken
    assert loopbench.correction(skews, np.array([1, 1, 1, 1, 1, 0, 1])) == (True, True)


def test_correction_shows_a_swapped_sign_or_a_growing_skew():
    skews = np.array([-500, -400, -300]) * 1e-12
    assert loopbench.correction(skews, np.array([0, 0, 0])) == (True, True)
    assert loopbench.correction(skews, np.array([1, 1, 1])) == (True, False)
    assert loopbench.correction(skews[::-1], np.array([0, 0, 0])) == (False, True)


@pytest.mark.parametrize("skews, signs", [
    ([1e-10, 5e-11], [1]),
    ([1e-10, 5e-11], [1, 2]),
    ([1e-10, math.nan], [1, 1]),
    ([1e-10], [1]),
])
def test_correction_refuses_garbled_input(skews, signs):
    with pytest.raises(MeasureError):
        loopbench.correction(skews, signs)


# model agreement

def test_model_error_known_answer():
    transistor = 500e-12 * 0.9 ** np.arange(10)
    model_skews = transistor.copy()
    model_skews[4] += 25e-12
    assert loopbench.model_error_pct(transistor, model_skews) == pytest.approx(5.0)
    assert loopbench.model_error_pct(-transistor, -model_skews) == pytest.approx(5.0)


def test_model_error_shows_a_swapped_sign_or_a_factor_of_two():
    transistor = 500e-12 * 0.9 ** np.arange(10)
    assert loopbench.model_error_pct(transistor, -transistor) == pytest.approx(200.0)
    assert loopbench.model_error_pct(transistor, 2 * transistor) == pytest.approx(100.0)
    assert loopbench.model_error_pct(transistor, transistor / 2) == pytest.approx(50.0)


def test_model_error_takes_the_worst_cycle_at_either_end():
    transistor = np.full(10, 400e-12)
    early, late = transistor.copy(), transistor.copy()
    early[1] += 40e-12
    late[-1] -= 40e-12
    early[-1] += 20e-12
    late[1] -= 20e-12
    assert loopbench.model_error_pct(transistor, early) == pytest.approx(10.0)
    assert loopbench.model_error_pct(transistor, late) == pytest.approx(10.0)


@pytest.mark.parametrize("transistor, model_skews", [
    ([5e-10, 4e-10], [5e-10]),
    ([5e-10], [5e-10, 4e-10]),
    ([0.0, 1e-10], [0.0, 1e-10]),
    ([5e-10, math.nan], [5e-10, 4e-10]),
    ([], []),
])
def test_model_error_refuses_bad_input(transistor, model_skews):
    with pytest.raises(MeasureError):
        loopbench.model_error_pct(transistor, model_skews)


# model started at a skew

def open_loop(blocks, band=5, code=128):
    loop = Loop(blocks)
    loop.set(ring_en=1, band=band, code=code)
    loop.ref_fall()
    loop.set(div_rstb=1)
    return loop


@pytest.mark.parametrize("skew", [0.5e-9, -0.5e-9, 2e-12, -3e-9])
@pytest.mark.parametrize("lead", [4e-9, 8e-9])
def test_model_starts_at_the_skew_asked_for(synthetic, skew, lead):
    # fb is low 4 ns before the edge and high 8 ns before it
    loop = open_loop(Blocks(synthetic))
    reference = Reference()
    loop.advance(reference.rise(3) - lead)
    assert loop.fb == (lead > 5e-9)
    model.start_at_skew(loop, reference.rise(3), skew)
    skews, _ = model.drive(loop, reference, 2, {}, first=3)
    assert skews[0] == pytest.approx(skew, abs=1e-15)
    # the next comparison has moved towards zero
    assert abs(skews[1]) < abs(skews[0])
    assert math.copysign(1, skews[1]) == math.copysign(1, skews[0])


def test_model_start_refuses_a_held_divider_or_a_late_call(synthetic):
    blocks = Blocks(synthetic)
    held = Loop(blocks)
    held.set(ring_en=1)
    with pytest.raises(ModelError):
        model.start_at_skew(held, 20e-9, 0.5e-9)
    loop = open_loop(blocks)
    loop.advance(19.8e-9)
    with pytest.raises(ModelError):
        model.start_at_skew(loop, 20e-9, -0.5e-9)


def test_model_run_decays_at_the_proportional_gain(synthetic):
    blocks = Blocks(synthetic)
    tau = R * C2
    gain = 100e-6 * R * GM * blocks.kico(5, 128) / (10 * model.FREF) * (1 - math.exp(-10e-9 / tau))
    for step in (0.5e-9, -0.5e-9):
        skews = loopbench.model_run(synthetic, 5, 128, step, synthetic["filter"]["vcm_v"])
        assert len(skews) == loopbench.CYCLES
        assert skews[0] == pytest.approx(step, abs=1e-15)
        ratios = skews[1:] / skews[:-1]
        assert np.all(np.abs(1 - ratios - gain) < 0.1 * gain), (ratios, gain)


# the ten cycles from waveforms

VDD = 1.8
EDGE = 20e-12


def pulses(rises, widths):
    """PWL points of pulses from 0 to VDD with EDGE-long edges centred on the given times."""
    points = [(0.0, 0.0)]
    for rise, width in zip(rises, widths):
        for t, before, after in ((rise, 0.0, VDD), (rise + width, VDD, 0.0)):
            points += [(t - EDGE / 2, before), (t + EDGE / 2, after)]
    return points


def waveforms(skews, first_ref=110e-9, out_per_fb=10, sign_flop=None):
    """A ten-cycle record: ref, fb at each skew after the first ref edge (and steady before),
    the output ten times faster than fb, the sign flop after each comparison, and supplies
    drawing 3, 0.2 and 1 mA."""
    ref = first_ref + PERIOD * np.arange(-11, len(skews) + 1)
    fb = np.concatenate((ref[:11] + skews[0], ref[11:11 + len(skews)] + np.asarray(skews)))
    fb = np.append(fb, fb[-1] + PERIOD)
    out = np.concatenate([np.linspace(a, b, out_per_fb, endpoint=False) for a, b in zip(fb[:-1], fb[1:])])
    signs = (np.asarray(skews) > 0) if sign_flop is None else np.asarray(sign_flop, dtype=bool)
    settle = ref[11:11 + len(skews)] + np.maximum(skews, 0) + 150e-12
    sign_points = [(0.0, 0.0)]
    level = 0.0
    for t, high in zip(settle, signs):
        new = VDD if high else 0.0
        sign_points += [(t - EDGE / 2, level), (t + EDGE / 2, new)]
        level = new
    series = {"ref": pulses(ref, [PERIOD / 2] * len(ref)),
              "fb": pulses(fb, [PERIOD / 2] * len(fb)),
              "clk_out": pulses(out, [0.4e-9] * len(out)),
              "sign": sign_points}
    stop = ref[-1] + 1e-9
    grid = [np.arange(0, stop, 50e-12)] + [np.array(points)[:, 0] for points in series.values()]
    t = np.unique(np.concatenate(grid))
    t = t[(t >= 0) & (t <= stop)]
    waves = {"time": t}
    for name, points in series.items():
        points = np.array(points)
        waves["v(%s)" % name] = np.interp(t, points[:, 0], points[:, 1])
    waves["v(xcore.vp)"] = np.full_like(t, 0.9)
    waves["v(xcore.vcm)"] = np.full_like(t, 0.9)
    for source, current in (("vsa", 3e-3), ("vsd", 0.2e-3), ("vso", 1e-3)):
        waves["i(%s)" % source] = np.full_like(t, -current)
    return waves


def test_ten_cycles_known_answer():
    skews = 1e-12 * np.array([506, 430, 355, 290, 235, 188, 144, 106, 72, 41])
    result = loopbench.cycle_figures(waveforms(skews), VDD, 110e-9)
    assert result["count_ok"]
    assert result["per_fb"].tolist() == [10] * 10
    assert result["skews"] == pytest.approx(skews, abs=0.5e-12)
    assert result["signs"].tolist() == [1] * 10
    assert (result["falls"], result["matches"]) == (True, True)
    assert result["power"]["vdda"] == pytest.approx(3e-3 * VDD, rel=1e-9)
    assert result["power"]["total"] == pytest.approx(4.2e-3 * VDD, rel=1e-9)


def test_ten_cycles_show_a_wrong_sign_or_count():
    skews = 1e-12 * np.array([-500, -420, -350, -290, -235, -188, -144, -106, -72, -41])
    result = loopbench.cycle_figures(waveforms(skews), VDD, 110e-9)
    assert result["signs"].tolist() == [0] * 10
    assert (result["falls"], result["matches"]) == (True, True)
    result = loopbench.cycle_figures(waveforms(skews, sign_flop=[1] * 10), VDD, 110e-9)
    assert (result["falls"], result["matches"]) == (True, False)
    result = loopbench.cycle_figures(waveforms(skews, out_per_fb=9), VDD, 110e-9)
    assert not result["count_ok"]
    assert "skews" not in result


def test_ten_cycles_refuse_a_misplaced_reference():
    waves = waveforms(1e-12 * np.linspace(500, 50, 10))
    with pytest.raises(loopbench.BenchError):
        loopbench.cycle_figures(waves, VDD, 113e-9)


def locked_run(skews, ripple=0.0, bend=0.0):
    """A ten-cycle record in lock whose output edges carry a sawtooth of ripple cycles each
    reference period and a phase bend of bend cycles over the ten periods."""
    waves = waveforms(skews)
    run = loopbench.cycle_figures(waves, VDD, 110e-9)
    t = waves["time"]
    ref = run["ref"]
    index = np.arange(-20, 10 * (len(skews) + 1))
    edges = ref[0] + 2e-12 + OUT * (index + ripple * ((index % 10) / 10 - 0.5) + bend * (index / 100) ** 2)
    points = np.array(pulses(edges, [0.4e-9] * len(edges)))
    grid = np.unique(np.concatenate((t, points[:, 0])))
    grid = grid[(grid >= 0) & (grid <= t[-1])]
    run["waves"] = {name: np.interp(grid, t, values) for name, values in waves.items()}
    run["waves"]["v(clk_out)"] = np.interp(grid, points[:, 0], points[:, 1])
    return run


def test_locked_figures_known_answer():
    skews = 1e-12 * np.array([5, 7, 4, 6, 8, 5, 3, 6, 7, 9])
    found = loopbench.locked_figures(locked_run(skews, ripple=0.025, bend=0.01), VDD)
    assert found["phase_error"] == pytest.approx(6e-12, abs=1e-14)
    assert found["mean_skew"] == pytest.approx(6e-12, abs=1e-14)
    assert found["drift"] == pytest.approx(4e-12, abs=1e-14)
    assert found["drift_per_cycle"] == pytest.approx(np.polyfit(np.arange(10), skews, 1)[0], rel=1e-6)
    # ten samples of a 0.025-cycle sawtooth, 0.14 dB above the continuous one
    expected = 20 * np.log10(0.025 * np.pi / (10 * np.sin(np.pi / 10)))
    assert found["spur_dbc"] == pytest.approx(expected, abs=0.1)
    double = loopbench.locked_figures(locked_run(skews, ripple=0.05, bend=0.01), VDD)
    assert double["spur_dbc"] == pytest.approx(expected + 6.02, abs=0.1)


def test_locked_figures_keep_the_sign_of_the_skew():
    skews = -1e-12 * np.array([5, 7, 4, 6, 8, 5, 3, 6, 7, 9])
    found = loopbench.locked_figures(locked_run(skews, ripple=0.025), VDD)
    assert found["mean_skew"] == pytest.approx(-6e-12, abs=1e-14)
    assert found["phase_error"] == pytest.approx(6e-12, abs=1e-14)
    assert found["drift"] == pytest.approx(-4e-12, abs=1e-14)


def test_locked_figures_need_a_right_count_and_output_edges():
    skews = 1e-12 * np.full(10, 5.0)
    wrong = loopbench.cycle_figures(waveforms(skews, out_per_fb=9), VDD, 110e-9)
    wrong["waves"] = waveforms(skews, out_per_fb=9)
    assert loopbench.locked_figures(wrong, VDD) == {}
    run = locked_run(skews, ripple=0.025)
    run["waves"]["v(clk_out)"] = np.zeros_like(run["waves"]["time"])
    with pytest.raises(MeasureError):
        loopbench.locked_figures(run, VDD)


# deck

def test_deck_bits():
    params = loopbench.deck_params(band=5, icp=6)
    assert [params["b%d" % i] for i in range(3)] == [1, 0, 1]
    assert [params["i%d" % i] for i in range(3)] == [0, 1, 1]
    assert [params["n%d" % i] for i in range(2)] == [0, 1]


def test_code_states_hold_then_step_and_repeat():
    text = loopbench.code_states(150, [150, 151, 150])
    lines = [line.split() for line in text.splitlines()]
    assert len(lines) == 8
    # state 0 holds 150 (1001 0110) as complements, whatever the input
    assert lines[0] == ["0", "0s", "1s", "1s", "0s", "1s", "0s", "0s", "1s", "0", "->", "1"]
    assert lines[1][:9] == lines[0][:9] and lines[1][9:] == ["1", "->", "1"]
    # 151 is 1001 0111, and the last state goes back to the first code
    assert lines[4][1:9] == ["0s", "1s", "1s", "0s", "1s", "0s", "0s", "0s"]
    assert lines[6][-1] == "1" and lines[6][0] == "3"


def test_code_states_of_a_static_code_stay_put():
    lines = loopbench.code_states(7, [7]).splitlines()
    assert [line.split()[-1] for line in lines] == ["1", "1", "1", "1"]
    with pytest.raises(loopbench.BenchError):
        loopbench.code_states(256, [7])
    with pytest.raises(loopbench.BenchError):
        loopbench.code_states(7, [7.5])


@pytest.mark.parametrize("code", [150.0, 150.25, 150.5, 150.9, 0.3, 254.7])
def test_dither_mean_and_its_running_error(code):
    codes = np.array(loopbench.dither(code, 40))
    assert set(codes) <= {int(np.floor(code)), int(np.floor(code)) + 1}
    assert np.mean(codes) == pytest.approx(code, abs=0.5 / 40 + 1e-12)
    # the summed code error stays within half a step
    assert np.max(np.abs(np.cumsum(codes - code))) <= 0.5 + 1e-9


def test_dither_refuses_a_code_out_of_range():
    for code in (-0.1, 255.5, np.nan):
        with pytest.raises(loopbench.BenchError):
            loopbench.dither(code, 10)


def test_modulator_codes_at_half_put_the_lower_code_first():
    codes, falls = loopbench.modulator_codes(144.3, 0.5, 4)
    assert codes == [144] * 4 and falls == [145] * 4
    # the whole code nearest the target is kept, from either side
    assert loopbench.modulator_codes(144.9, 0.5, 2) == ([144, 144], [145, 145])
    assert loopbench.modulator_codes(144.1, 0.5, 2) == ([144, 144], [145, 145])
    assert loopbench.modulator_codes(145.6, 0.5, 2) == ([145, 145], [146, 146])


def test_modulator_codes_at_a_quarter_bump_every_other_code_fall():
    codes, falls = loopbench.modulator_codes(128.25, 0.25, 4)
    assert codes == [128] * 4
    assert falls == [128, 129, 128, 129]
    # at three quarters the missing bump falls in code instead
    codes, falls = loopbench.modulator_codes(128.75, 0.75, 4)
    assert codes == [128, 129, 128, 129]
    assert falls == [129] * 4


def test_modulator_codes_match_the_logic_serially():
    # the order kaurel_sdm's own test gives from reset
    from test_sdm import serial
    for acc in (0x200000 + (1 << 12), 0x1FE000, 0x203000):
        expected = serial([acc] * 8)
        whole, fraction = divmod(acc, 1 << 14)
        codes, falls = loopbench.modulator_codes(whole + fraction / (1 << 14), fraction / (1 << 14), 8)
        assert [c for pair in zip(codes, falls) for c in pair] == expected


def test_modulator_codes_refuse_a_bad_fraction_or_code():
    for fraction in (-0.1, 1.0, 0.99999, np.nan):
        with pytest.raises(loopbench.BenchError):
            loopbench.modulator_codes(128.0, fraction, 4)
    for target in (-1.0, 256.0, np.nan):
        with pytest.raises(loopbench.BenchError):
            loopbench.modulator_codes(target, 0.5, 4)


def test_probe_line():
    assert loopbench.parse_probe("probe 9985.79\n") == pytest.approx(9985.79e-12)
    for text in ("probe\n", "probe x\n", "period 9985\n", "probe 99857.9\n", "probe 1 2\n"):
        with pytest.raises(loopbench.BenchError):
            loopbench.parse_probe(text)


def test_locking_code_puts_the_scaled_ring_on_target(synthetic):
    # band 5 at code 128 runs at 1 GHz in the synthetic table
    assert loopbench.locking_code(synthetic, 5, 1.0) == pytest.approx(128, abs=1e-6)
    faster = loopbench.locking_code(synthetic, 5, 1.001)
    slower = loopbench.locking_code(synthetic, 5, 0.999)
    assert faster < 128 < slower
    blocks = model.Blocks(synthetic)
    below, above = int(np.floor(faster)), int(np.floor(faster)) + 1
    f = [1.001 * blocks.ring(5, blocks.control(c, 0.0)) for c in (below, above)]
    assert np.interp(1e9, f, [below, above]) == pytest.approx(faster, abs=1e-9)
    with pytest.raises(loopbench.BenchError):
        loopbench.locking_code(synthetic, 5, 2.0)
    with pytest.raises(MeasureError):
        loopbench.locking_code(synthetic, 5, 0.0)


def test_ring_scale_is_transistor_over_model_frequency(synthetic):
    # band 5 at code 128 runs at 1 GHz in the synthetic table
    assert loopbench.ring_scale(synthetic, 5, 128, 10e-9) == pytest.approx(1.0, rel=1e-9)
    assert loopbench.ring_scale(synthetic, 5, 128, 9.9e-9) == pytest.approx(10 / 9.9, rel=1e-9)
    assert loopbench.ring_scale(synthetic, 6, 128, 10e-9) == pytest.approx(1 / 1.13, rel=1e-9)
    with pytest.raises(MeasureError):
        loopbench.ring_scale(synthetic, 5, 128, 0.0)


def test_faster_model_ring_pulls_fb_earlier_each_cycle(synthetic):
    vcm = synthetic["filter"]["vcm_v"]
    plain = loopbench.model_run(synthetic, 5, 128, 0.5e-9, vcm)
    fast = loopbench.model_run(synthetic, 5, 128, 0.5e-9, vcm, scale=1.001)
    assert fast[0] == pytest.approx(plain[0], abs=1e-15)
    # 10 ps a cycle earlier at first, less as the pump answers the gap
    gaps = plain[1:] - fast[1:]
    assert gaps[0] == pytest.approx(10e-12, rel=0.15)
    assert np.all(np.diff(gaps) > 0)


class Ended:
    def poll(self):
        return 0


def test_probe_is_read_from_the_run_and_a_run_without_one_fails(tmp_path):
    run = {"name": "cycles", "folder": tmp_path, "process": Ended()}
    with pytest.raises(loopbench.BenchError):
        loopbench.read_probe(run)
    (tmp_path / "probe.txt").write_text("probe 10012.5")
    with pytest.raises(loopbench.BenchError):
        loopbench.read_probe(run)
    (tmp_path / "probe.txt").write_text("probe 10012.5\n")
    assert loopbench.read_probe(run) == pytest.approx(10012.5e-12)


def test_committed_table_of_each_signed_corner_and_none_elsewhere():
    class Named:
        def __init__(self, name):
            self.name = name
    for name in ("tt", "ss_hot", "ff_cold"):
        path = loopbench.committed_table(Named(name))
        assert path is not None and path.name == "blocks_%s.json" % name
    assert loopbench.committed_table(Named("ss_cold")) is None
