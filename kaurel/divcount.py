"""Period check of the feedback divider: every fb period must span exactly N input periods."""

import numpy as np

from kaurel.measure import crossings


def count_errors(input_edges, output_edges, ratio, start=0.0):
    """Count output periods after start that do not hold exactly ratio input edges.

    Returns (errors, periods). An input edge is counted in the output period
    (t_k, t_k+1] that contains it.
    """
    input_edges = np.sort(np.asarray(input_edges, dtype=float))
    output_edges = np.sort(np.asarray(output_edges, dtype=float))
    output_edges = output_edges[output_edges >= start]
    if output_edges.size < 2:
        return 0, 0
    counts = np.diff(np.searchsorted(input_edges, output_edges, side="right"))
    return int(np.count_nonzero(counts != ratio)), int(counts.size)


def read_wrdata(path):
    """Read an ngspice wrdata file into an array of columns (time, value, time, value, ...)."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 2 or data.shape[1] % 2:
        raise ValueError(f"{path}: expected pairs of columns, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-numeric samples")
    return data.T


def check_case(columns, ratio, start, min_periods=20, min_steps=50):
    """Count wrong fb periods in one wrdata case (time, ring, time, fb).

    Thresholds sit halfway between each signal's extremes after start. Raises
    ValueError when the run is too short or too coarse to judge.
    Returns (errors, periods, ring frequency in Hz).
    """
    t_ring, v_ring, t_fb, v_fb = columns[:4]
    window = t_ring >= start
    if np.count_nonzero(window) < 2:
        raise ValueError("no samples after the settling time")
    ring_mid = 0.5 * (v_ring[window].min() + v_ring[window].max())
    fb_mid = 0.5 * (v_fb[t_fb >= start].min() + v_fb[t_fb >= start].max())
    ring_edges = crossings(t_ring, v_ring, ring_mid)
    fb_edges = crossings(t_fb, v_fb, fb_mid)
    late = ring_edges[ring_edges >= start]
    if late.size < 2:
        raise ValueError("ring does not oscillate after the settling time")
    frequency = (late.size - 1) / (late[-1] - late[0])
    step = np.max(np.diff(t_ring[window]))
    if step * frequency * min_steps > 1.0 + 1e-6:
        raise ValueError(f"time step {step:.3g} s gives under {min_steps} points a ring cycle")
    errors, periods = count_errors(ring_edges, fb_edges, ratio, start)
    if periods < min_periods:
        raise ValueError(f"only {periods} fb periods after the settling time, {min_periods} needed")
    return errors, periods, frequency
