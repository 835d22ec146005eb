"""Loop measurements on edge times and waveforms from the transistor runs."""

from collections import namedtuple

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made on the data given."""


Skews = namedtuple("Skews", "times skews unmatched")


def series(name, values, minimum=1, error=MeasureError):
    """A finite 1-D float array of at least `minimum` values, or `error` raised."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise error(f"{name}: expected a 1-D series, got shape {array.shape}")
    if array.size < minimum:
        raise error(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise error(f"{name}: non-finite values")
    return array



def _same_length(*pairs):
    lengths = {name: len(array) for name, array in pairs}
    if len(set(lengths.values())) != 1:
        raise MeasureError(f"mismatched lengths: {lengths}")


def _time(name, values, minimum=2):
    t = series(name, values, minimum)
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{name}: times go backwards")
    return t


def crossings(t, v, level, rising=True):
    """Times where v crosses level, interpolated linearly between samples."""
    t = _time("t", t)
    v = series("v", v, 2)
    _same_length(("t", t), ("v", v))
    if not np.isfinite(level):
        raise MeasureError("level is not finite")

    before, after = v[:-1], v[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def pair_skews(ref_edges, fb_edges):
    """Pair every ref edge with the nearest fb edge inside half a reference period.

    The skew is t_fb - t_ref, so it is positive when fb is late (ref leads).
    Ref edges without a partner are dropped and counted in unmatched.
    """
    ref = _time("ref_edges", ref_edges, 2)
    fb = _time("fb_edges", fb_edges, 1)
    period = np.median(np.diff(ref))
    if period <= 0:
        raise MeasureError("ref_edges: no positive period")

    right = np.searchsorted(fb, ref).clip(0, len(fb) - 1)
    left = (right - 1).clip(0)
    nearest = np.where(np.abs(fb[left] - ref) <= np.abs(fb[right] - ref), left, right)
    skews = fb[nearest] - ref

    matched = np.abs(skews) < period / 2
    if not np.any(matched):
        raise MeasureError("no fb edge within half a reference period of any ref edge")
    return Skews(ref[matched], skews[matched], int(np.count_nonzero(~matched)))


def sample_at(t, v, times, level):
    """Logic level of v at the last sample before each time (True above level)."""
    t = _time("t", t)
    v = series("v", v, 2)
    _same_length(("t", t), ("v", v))
    times = series("times", times)
    if not np.isfinite(level):
        raise MeasureError("level is not finite")
    if times.min() <= t[0] or times.max() > t[-1]:
        raise MeasureError(f"sample times outside the record ({t[0]:g} to {t[-1]:g} s)")

    index = np.searchsorted(t, times, side="left") - 1
    return v[index] > level


def locked_cycles(skews, signs, window, span=32, reversals=2):
    """Consecutive locked cycles at the end of the record and the cycle lock was declared.

    Lock is declared at cycle k once the sign has reversed at least `reversals` times
    within the last `span` cycles (fewer at the start of the record) and |skew| at k is
    within window, as the lock detector's rule. It holds until one cycle's |skew|
    exceeds window. Returns (0, None) when not locked at the end.
    """
    skews = series("skews", skews)
    signs = series("signs", signs)
    _same_length(("skews", skews), ("signs", signs))
    if span < 2 or reversals < 1:
        raise MeasureError("span must be at least 2 and reversals at least 1")
    if len(skews) < span:
        raise MeasureError(f"{len(skews)} cycles, at least span = {span} needed")
    if not window > 0:
        raise MeasureError("window must be positive")

    inside = np.abs(skews) <= window
    flips = np.concatenate(([0], (np.diff(signs) != 0).astype(int)))
    declared = None
    for k in range(len(skews)):
        if declared is not None:
            if not inside[k]:
                declared = None
            continue
        first = max(0, k - span + 1)
        if inside[k] and flips[first + 1 : k + 1].sum() >= reversals:
            declared = k

    if declared is None:
        return 0, None
    return len(skews) - declared, declared


def static_phase_error(skews):
    """Magnitude of the mean skew."""
    return float(abs(np.mean(series("skews", skews))))


def spur_dbc(out_edges, n_div, ref_period):
    """Reference spur of the output in dBc from its edge times.

    The phase of each edge is its deviation from a least-squares line of edge time
    against index, over a whole number of reference periods. The tone every n_div
    edges of peak amplitude beta radians gives 20 log10(beta / 2).
    """
    if int(n_div) != n_div or n_div < 2:
        raise MeasureError(f"n_div = {n_div} must be an integer of at least 2")
    n_div = int(n_div)
    if not (np.isfinite(ref_period) and ref_period > 0):
        raise MeasureError("ref_period must be positive")
    edges = _time("out_edges", out_edges, 4 * n_div)

    periods = len(edges) // n_div
    edges = edges[: periods * n_div]
    index = np.arange(len(edges))
    slope, intercept = np.polyfit(index, edges, 1)
    if abs(slope * n_div / ref_period - 1) > 0.05:
        raise MeasureError(
            f"output period {slope:g} s is not ref_period / n_div = {ref_period / n_div:g} s"
        )

    phase = 2 * np.pi * (edges - (slope * index + intercept)) / slope
    tone = np.sum(phase * np.exp(-2j * np.pi * index / n_div))
    beta = 2 * abs(tone) / len(edges)
    if beta == 0:
        raise MeasureError("no phase modulation at the reference frequency")
    return float(20 * np.log10(beta / 2))


def average_power(t, currents_and_volts, t0, t1):
    """Mean power of each supply over [t0, t1] and their total.

    currents_and_volts maps a supply name to (v, i), with i the current the supply
    delivers, which is minus ngspice's branch current of its source.
    """
    t = _time("t", t)
    if not currents_and_volts:
        raise MeasureError("no supplies given")
    if "total" in currents_and_volts:
        raise MeasureError("a supply may not be called total")
    if not (np.isfinite(t0) and np.isfinite(t1) and t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0:g} to {t1:g} s is not inside the record {t[0]:g} to {t[-1]:g} s")

    inside = (t > t0) & (t < t1)
    grid = np.concatenate(([t0], t[inside], [t1]))
    power = {}
    for name, pair in currents_and_volts.items():
        if len(pair) != 2:
            raise MeasureError(f"{name}: expected (v, i)")
        v = series(f"{name} v", pair[0], 2)
        i = series(f"{name} i", pair[1], 2)
        _same_length(("t", t), (f"{name} v", v), (f"{name} i", i))
        product = np.interp(grid, t, v) * np.interp(grid, t, i)
        power[name] = float(np.trapezoid(product, grid) / (t1 - t0))

    power["total"] = sum(power.values())
    return power
