"""Divider cycle counts from simulated waveforms, checked against a commanded modulus sequence."""

import numpy as np

from sscg.spiceio import SimulationOutputError


def crossings(time, signal, level=0.0, direction="rise"):
    """Times at which `signal` crosses `level`, linearly interpolated.

    direction is "rise", "fall" or "both".
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.shape != signal.shape or time.size < 2:
        raise SimulationOutputError("crossings need two equal vectors of at least two points")
    above = signal > 0
    step = np.diff(above.astype(int))
    if direction == "rise":
        index = np.flatnonzero(step == 1)
    elif direction == "fall":
        index = np.flatnonzero(step == -1)
    elif direction == "both":
        index = np.flatnonzero(step != 0)
    else:
        raise ValueError(f"unknown direction {direction!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def cycle_counts(clock_edges, output_edges):
    """Clock edges in each interval [output_edges[i], output_edges[i + 1])."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if output_edges.size < 2:
        raise SimulationOutputError("fewer than two output edges: the divider did not run")
    if np.any(np.diff(clock_edges) <= 0) or np.any(np.diff(output_edges) <= 0):
        raise SimulationOutputError("edge times must increase")
    return np.diff(np.searchsorted(clock_edges, output_edges))


def expected_counts(initial, words, latency, intervals):
    """Modulus of each output interval when words[j] is loaded during interval j.

    A word loaded during interval j sets the length of interval j + latency;
    the intervals before that run at the initial modulus.
    """
    expected = [initial] * latency + list(words)
    if intervals > len(expected):
        raise ValueError(f"{intervals} intervals but only {len(expected)} commanded")
    return np.array(expected[:intervals])


def count_errors(counts, expected):
    """Number of intervals whose count differs, and the indices where they do."""
    counts = np.asarray(counts)
    expected = np.asarray(expected)
    if counts.shape != expected.shape:
        raise ValueError(f"{counts.size} counts against {expected.size} commanded moduli")
    wrong = np.flatnonzero(counts != expected)
    return wrong.size, wrong


def high_intervals(time, *signals):
    """Intervals (start, end) in which every signal is above zero."""
    time = np.asarray(time, dtype=float)
    product = np.ones_like(time, dtype=bool)
    for signal in signals:
        product &= np.asarray(signal) > 0
    edges = np.diff(product.astype(int))
    starts = list(time[1:][edges == 1])
    ends = list(time[1:][edges == -1])
    if product[0]:
        starts.insert(0, time[0])
    if product[-1]:
        ends.append(time[-1])
    return np.column_stack([starts, ends]) if starts else np.empty((0, 2))


def window_margin(change_times, windows):
    """Smallest signed distance from any change to the nearest window.

    Positive when every change falls outside every window, negative by the
    depth of the worst change that falls inside one.
    """
    windows = np.asarray(windows, dtype=float).reshape(-1, 2)
    change_times = np.asarray(change_times, dtype=float)
    if windows.size == 0 or change_times.size == 0:
        raise SimulationOutputError("no sampling window or no change to compare")
    worst = np.inf
    for t in change_times:
        inside = (windows[:, 0] <= t) & (t <= windows[:, 1])
        if inside.any():
            depth = np.minimum(t - windows[inside, 0], windows[inside, 1] - t).max()
            worst = min(worst, -depth)
        else:
            gap = np.minimum(np.abs(t - windows[:, 0]), np.abs(t - windows[:, 1])).min()
            worst = min(worst, gap)
    return worst
