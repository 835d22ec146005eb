import numpy as np
import pytest

from kaurel.measure import (
    MeasureError,
    average_power,
    crossings,
    locked_cycles,
    pair_skews,
    sample_at,
    spur_dbc,
    static_phase_error,
)

PERIOD = 10e-9


# crossings

def test_crossings_of_a_sine():
    t = np.linspace(0, 50e-9, 20001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * t / PERIOD - 0.4)
    start = 0.4 / (2 * np.pi) * PERIOD
    rising = crossings(t, v, 0.9)
    falling = crossings(t, v, 0.9, rising=False)
    assert np.allclose(rising, start + PERIOD * np.arange(5), atol=1e-13)
    assert np.allclose(falling, start + PERIOD * (np.arange(5) + 0.5), atol=1e-13)


def test_crossings_interpolate():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 2.0, 2.0, 0.0]
    assert crossings(t, v, 0.5).tolist() == [0.25]
    assert crossings(t, v, 0.5, rising=False).tolist() == [2.75]
    assert crossings(t, v, 1.5).tolist() == [0.75]


@pytest.mark.parametrize(
    "t, v",
    [([], []), ([0.0], [1.0]), ([0.0, 1.0, 2.0], [0.0, 1.0]), ([0.0, 1.0], [0.0, np.nan]), ([1.0, 0.0], [0.0, 1.0])],
)
def test_crossings_bad_input(t, v):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5)


# pair_skews

def test_skews_sign_follows_fb():
    ref = PERIOD * np.arange(20)
    late = pair_skews(ref, ref + 30e-12)
    early = pair_skews(ref, ref - 45e-12)
    assert np.allclose(late.skews, 30e-12, rtol=0, atol=1e-16) and late.unmatched == 0
    assert np.allclose(early.skews, -45e-12, rtol=0, atol=1e-16) and early.unmatched == 0
    assert np.array_equal(late.times, ref)
    times, skews, unmatched = late
    assert np.array_equal(times, ref) and np.array_equal(skews, late.skews) and unmatched == 0


@pytest.mark.parametrize("offsets, expected", [((2e-9, -3e-9), 2e-9), ((-2e-9, 3e-9), -2e-9)])
def test_skews_pick_nearest(offsets, expected):
    ref = PERIOD * np.arange(10)
    fb = np.sort(np.concatenate([ref + offsets[0], ref + offsets[1]]))
    assert np.allclose(pair_skews(ref, fb).skews, expected, rtol=0, atol=1e-16)


def test_skews_drop_and_count_unmatched():
    ref = PERIOD * np.arange(10)
    fb = np.delete(ref + 100e-12, [3, 4])
    result = pair_skews(ref, fb)
    assert result.unmatched == 2
    assert np.array_equal(result.times, np.delete(ref, [3, 4]))
    assert np.allclose(result.skews, 100e-12, rtol=0, atol=1e-16)


@pytest.mark.parametrize(
    "ref, fb",
    [([], [1e-9]), ([0.0], [0.0]), ([0.0, 1e-8], []), ([0.0, 1e-8], [np.inf]), ([0.0, 1e-8, 2e-8], [6e-8])],
)
def test_skews_bad_input(ref, fb):
    with pytest.raises(MeasureError):
        pair_skews(ref, fb)


# sample_at

def test_sample_just_before():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 0.0, 1.8, 1.8, 0.0]
    assert sample_at(t, v, [2.0, 4.0, 3.5, 1.5], 0.9).tolist() == [False, True, True, False]


def test_sample_sign_at_ref_edges():
    t = np.linspace(0, 100e-9, 10001)
    sign = np.where((t // PERIOD) % 2 == 0, 1.8, 0.0)
    edges = PERIOD * np.arange(1, 10)
    # the value held through each cycle, not the one that starts at the edge
    assert sample_at(t, sign, edges, 0.9).tolist() == [i % 2 == 0 for i in range(9)]


@pytest.mark.parametrize("times", [[], [0.0], [5.0], [np.nan]])
def test_sample_bad_times(times):
    with pytest.raises(MeasureError):
        sample_at([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], times, 0.5)


def test_sample_mismatched():
    with pytest.raises(MeasureError):
        sample_at([0.0, 1.0, 2.0], [0.0, 1.0], [1.5], 0.5)


# locked_cycles

def test_lock_on_alternating_sign():
    signs = np.arange(100) % 2
    assert locked_cycles(np.full(100, 5e-12), signs, 20e-12) == (98, 2)


def test_no_lock_without_reversals():
    assert locked_cycles(np.zeros(100), np.ones(100), 20e-12) == (0, None)


def test_reversal_count():
    signs = np.ones(100)
    signs[60:62] = 0
    skews = np.zeros(100)
    assert locked_cycles(skews, signs, 20e-12) == (38, 62)
    assert locked_cycles(skews, signs, 20e-12, reversals=3) == (0, None)
    assert locked_cycles(skews, signs, 20e-12, span=2, reversals=1) == (40, 60)


def test_reversal_before_the_span_is_not_counted():
    signs = np.ones(120)
    signs[20:] = 0
    signs[60:] = 1
    skews = np.zeros(120)
    assert locked_cycles(skews, signs, 20e-12) == (0, None)
    signs[70:] = 0
    assert locked_cycles(skews, signs, 20e-12) == (50, 70)


def test_no_lock_outside_the_window():
    signs = np.arange(100) % 2
    skews = np.full(100, 30e-12)
    assert locked_cycles(skews, signs, 20e-12) == (0, None)
    skews[90:] = 10e-12
    assert locked_cycles(skews, signs, 20e-12) == (10, 90)


@pytest.mark.parametrize("spike", [25e-12, -25e-12])
def test_excursion_drops_lock(spike):
    skews = np.full(200, 5e-12)
    skews[100] = spike
    signs = np.arange(200) % 2
    assert locked_cycles(skews, signs, 20e-12) == (99, 101)
    skews[-1] = spike
    assert locked_cycles(skews, signs, 20e-12) == (0, None)


def test_window_is_inclusive():
    skews = np.full(64, -20e-12)
    assert locked_cycles(skews, np.arange(64) % 2, 20e-12) == (62, 2)


@pytest.mark.parametrize(
    "skews, signs, window",
    [
        (np.zeros(31), np.arange(31) % 2, 1e-12),
        (np.zeros(40), np.arange(39) % 2, 1e-12),
        (np.full(40, np.nan), np.arange(40) % 2, 1e-12),
        (np.zeros(40), np.arange(40) % 2, 0.0),
        ([], [], 1e-12),
    ],
)
def test_lock_bad_input(skews, signs, window):
    with pytest.raises(MeasureError):
        locked_cycles(skews, signs, window)


# static_phase_error

@pytest.mark.parametrize("skews, expected", [([10e-12, 20e-12, 36e-12], 22e-12), ([-10e-12, -20e-12, -36e-12], 22e-12), ([-5e-12, 25e-12], 10e-12), ([25e-12, -5e-12], 10e-12)])
def test_static_phase_error(skews, expected):
    assert static_phase_error(skews) == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("skews", [[], [np.nan, 1e-12], [[1e-12, 2e-12]]])
def test_static_phase_error_bad_input(skews):
    with pytest.raises(MeasureError):
        static_phase_error(skews)


# spur_dbc

def output_edges(n_div, periods, phase_cycles):
    index = np.arange(n_div * periods)
    step = PERIOD / n_div
    return 3e-9 + step * (index + phase_cycles(index))


def test_spur_of_a_sawtooth():
    # the architecture's rule, A = 0.025 gives -32 dBc
    n_div = 100
    edges = output_edges(n_div, 40, lambda i: 0.025 * ((i % n_div) / n_div - 0.5))
    assert spur_dbc(edges, n_div, PERIOD) == pytest.approx(20 * np.log10(0.025), abs=0.02)
    assert spur_dbc(edges, n_div, PERIOD) == pytest.approx(-32.0, abs=0.05)


def test_spur_of_a_sawtooth_at_n10():
    # ten samples a period read 0.14 dB above the continuous sawtooth
    edges = output_edges(10, 200, lambda i: 0.05 * ((i % 10) / 10 - 0.5))
    assert spur_dbc(edges, 10, PERIOD) == pytest.approx(20 * np.log10(0.05), abs=0.2)


@pytest.mark.parametrize("beta", [0.01, 0.02, 0.3])
def test_spur_of_a_sine(beta):
    edges = output_edges(10, 100, lambda i: beta / (2 * np.pi) * np.sin(2 * np.pi * i / 10 + 0.7))
    assert spur_dbc(edges, 10, PERIOD) == pytest.approx(20 * np.log10(beta / 2), abs=0.01)


def test_spur_ignores_partial_period_and_ramp():
    edges = output_edges(9, 51, lambda i: 0.01 / (2 * np.pi) * np.sin(2 * np.pi * i / 9))
    edges = edges[:-4] * 1.001
    assert spur_dbc(edges, 9, PERIOD * 1.001) == pytest.approx(20 * np.log10(0.005), abs=0.01)


def test_spur_of_a_clean_output():
    assert spur_dbc(output_edges(10, 40, lambda i: 0 * i), 10, PERIOD) < -150


@pytest.mark.parametrize(
    "edges, n_div, ref_period",
    [
        (PERIOD / 10 * np.arange(39), 10, PERIOD),
        (PERIOD / 10 * np.arange(400), 9, PERIOD),
        (PERIOD / 10 * np.arange(400), 10, 0.0),
        (PERIOD / 10 * np.arange(400), 10.5, PERIOD),
        (np.append(PERIOD / 10 * np.arange(399), np.nan), 10, PERIOD),
        (PERIOD / 10 * np.arange(400)[::-1], 10, PERIOD),
    ],
)
def test_spur_bad_input(edges, n_div, ref_period):
    with pytest.raises(MeasureError):
        spur_dbc(edges, n_div, ref_period)


# average_power

def test_power_per_supply():
    t = np.sort(np.random.default_rng(7).uniform(0, 1e-6, 3000))
    t[0], t[-1] = 0.0, 1e-6
    wave = np.sin(2 * np.pi * 10e6 * t)
    supplies = {
        "vdda": (1.8 + 0.2 * wave, 2e-3 + 1e-3 * wave),
        "vddd": (np.full_like(t, 1.8), np.full_like(t, 0.5e-3)),
    }
    power = average_power(t, supplies, 0.0, 1e-6)
    assert power["vdda"] == pytest.approx(3.7e-3, rel=1e-3)
    assert power["vddd"] == pytest.approx(0.9e-3, rel=1e-9)
    assert power["total"] == pytest.approx(4.6e-3, rel=1e-3)


def test_power_window_between_samples():
    t = np.array([0.0, 0.3e-6, 0.55e-6, 1e-6])
    ramp = 1e-3 * t / 1e-6
    power = average_power(t, {"vdda": (np.ones(4), ramp)}, 0.25e-6, 0.75e-6)
    assert power["vdda"] == pytest.approx(0.5e-3, rel=1e-12)
    power = average_power(t, {"vdda": (np.ones(4), ramp)}, 0.0, 0.5e-6)
    assert power["vdda"] == pytest.approx(0.25e-3, rel=1e-12)


@pytest.mark.parametrize(
    "supplies, t0, t1",
    [
        ({}, 0.0, 1.0),
        ({"vdda": ([1.0, 1.0, 1.0], [1.0, 1.0, 1.0])}, 0.5, 0.5),
        ({"vdda": ([1.0, 1.0, 1.0], [1.0, 1.0, 1.0])}, -0.5, 1.0),
        ({"vdda": ([1.0, 1.0, 1.0], [1.0, 1.0, 1.0])}, 0.0, 2.5),
        ({"vdda": ([1.0, 1.0], [1.0, 1.0, 1.0])}, 0.0, 1.0),
        ({"vdda": ([1.0, 1.0, 1.0], [1.0, np.nan, 1.0])}, 0.0, 1.0),
        ({"vdda": ([1.0, 1.0, 1.0],)}, 0.0, 1.0),
        ({"total": ([1.0, 1.0, 1.0], [1.0, 1.0, 1.0])}, 0.0, 1.0),
    ],
)
def test_power_bad_input(supplies, t0, t1):
    with pytest.raises(MeasureError):
        average_power([0.0, 1.0, 2.0], supplies, t0, t1)
