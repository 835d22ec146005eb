import numpy as np
import pytest

from kaurel import signskew
from kaurel.bench import BenchError
from kaurel.measure import MeasureError
from kaurel.rawfile import MissingVectorError, Vectors

PERIOD = 10e-9
VDD = 1.71
GRID = np.array([0.0, 2.0, 4.0, 8.0])
SKEWS = np.array([0.0, 5e-12, 11e-12, 23e-12])


# fixture

def test_lengths_slow_one_side():
    assert signskew.lengths(4.5) == (5.5, 1.0)
    assert signskew.lengths(-4.5) == (1.0, 5.5)
    with pytest.raises(BenchError):
        signskew.lengths(float("nan"))


def test_fixture_places_the_flop_behind_both_lines():
    text = signskew.fixture(-4.7)
    assert "xskew_up up sign_up vlogic 0 kaurel_skew_line length=1.0000" in text
    assert "xskew_dn dn sign_dn vlogic 0 kaurel_skew_line length=5.7000" in text
    assert "xsign vddd 0 sign_up sign_dn sign kaurel_signff" in text
    assert "xsign vddd 0 up dn sign kaurel_signff" == signskew.PLAIN.strip()


# sizing

def log(values):
    return "".join("skew_%d_ps = %s\n" % item for item in enumerate(values))


def test_parse_sizing():
    found = signskew.parse_sizing("noise\n" + log(["0", "5.25", "-1e+01"]), 3)
    assert found == pytest.approx([0.0, 5.25e-12, -10e-12])


@pytest.mark.parametrize("text", [log(["0", "5.25"]), log(["0", "nan", "3"]), log(["0", "x", "3"]),
                                  log(["0", "1", "3"]) + "skew_1_ps = 2\n"])
def test_parse_sizing_refuses_a_short_or_garbled_log(text):
    with pytest.raises(BenchError):
        signskew.parse_sizing(text, 3)


def test_extra_length_interpolates_each_way():
    assert signskew.extra_length(8e-12, GRID, SKEWS) == pytest.approx(3.0)
    assert signskew.extra_length(-17e-12, GRID, SKEWS) == pytest.approx(-6.0)


@pytest.mark.parametrize("skew", [0.0, 30e-12, -30e-12, float("nan")])
def test_extra_length_outside_the_table(skew):
    with pytest.raises(BenchError):
        signskew.extra_length(skew, GRID, SKEWS)


def test_extra_length_needs_a_rising_table():
    with pytest.raises(BenchError):
        signskew.extra_length(8e-12, GRID, SKEWS[::-1])
    with pytest.raises(BenchError):
        signskew.extra_length(8e-12, GRID[:3], SKEWS)


# skew in a run

def test_line_delay():
    inputs = np.array([1e-9, 11e-9, 21e-9])
    assert signskew.line_delay(inputs, inputs + 40e-12) == pytest.approx(40e-12)
    with pytest.raises(MeasureError):
        signskew.line_delay(inputs, inputs[:2] + 40e-12)
    with pytest.raises(MeasureError):
        signskew.line_delay(inputs, inputs + 1.5e-9)


def pulses(t, first, width=300e-12, edge=40e-12):
    """Pulses every PERIOD from first, rising and falling in edge."""
    phase = (t - first) % PERIOD
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - width) / edge, 0, 1)
    return VDD * np.where(t >= first, rise - fall, 0.0)


def waves(up_delay, dn_delay, dn_lag=3e-12):
    t = np.arange(0, 20 * PERIOD, 1e-12)
    up = 2e-9
    dn = up + dn_lag
    return Vectors("synthetic", {
        "time": t,
        "v(up)": pulses(t, up),
        "v(dn)": pulses(t, dn),
        "v(sign_up)": pulses(t, up + up_delay),
        "v(sign_dn)": pulses(t, dn + dn_delay),
    })


def test_applied_skew_both_ways():
    assert signskew.applied_skew(waves(93e-12, 80e-12), VDD, 50e-9, 150e-9) == pytest.approx(13e-12, abs=0.1e-12)
    assert signskew.applied_skew(waves(80e-12, 93e-12), VDD, 50e-9, 150e-9) == pytest.approx(-13e-12, abs=0.1e-12)


def test_applied_skew_missing_or_empty():
    record = waves(93e-12, 80e-12)
    del record["v(sign_dn)"]
    with pytest.raises(MissingVectorError):
        signskew.applied_skew(record, VDD, 50e-9, 150e-9)
    with pytest.raises(MeasureError):
        signskew.applied_skew(waves(93e-12, 80e-12), VDD, 50.5e-9, 51e-9)
