"""mon_clk edge streams of known frequency and spread, and the two ways of reading their depth."""

import numpy as np

PERIOD = 4000
HALF = PERIOD // 2
PRESCALE = 32


def ramp(cycles, period=PERIOD):
    """The profile's triangle: 0 at a period's start, period / 2 in its middle."""
    phase = np.arange(cycles) % period
    return np.where(phase <= period // 2, phase, period - phase)


def g_values(cycles, period=PERIOD):
    """The profile's g scaled by 1000: +1000 at the top of the spread, -1000 at its bottom."""
    return period // 4 - ramp(cycles, period)


def vco_cycles(n_top, depth, cycles, period=PERIOD):
    """Ring cycles completed at each reference edge 0..cycles for a loop that follows N exactly.

    N falls from n_top by n_top × depth at the middle of each triangle period,
    as the profile sets it.
    """
    if not (n_top > 0 and 0 <= depth < 0.1 and cycles > 0):
        raise ValueError("n_top, depth or cycles out of range")
    n = n_top * (1.0 - depth * ramp(cycles, period) / (period // 2))
    return np.concatenate(([0.0], np.cumsum(n)))


def mon_edges(theta, fref, prescaler_phase=0.0, start_s=0.0):
    """mon_clk transitions (times in s, levels) from ring cycles theta at each reference edge.

    The prescaler divides by 32 and toggles every 16 ring cycles; prescaler_phase
    in [0, 1) shifts its first rising edge by that share of an output period.
    """
    theta = np.asarray(theta, dtype=float)
    if theta.ndim != 1 or theta.size < 2 or np.any(np.diff(theta) <= 0):
        raise ValueError("theta must rise at every reference edge")
    if not 0 <= prescaler_phase < 1:
        raise ValueError("prescaler phase lies in [0, 1)")
    half = PRESCALE // 2
    first = half * 2 * (1.0 - prescaler_phase) if prescaler_phase else half * 2
    marks = np.arange(first - 2 * half, theta[-1], half)
    marks = marks[marks > 0]
    times = start_s + np.interp(marks, theta, np.arange(theta.size)) / fref
    index = np.rint((marks - first) / half).astype(int)
    levels = np.where(index % 2 == 0, 1, 0)
    return times, levels


def cycle_counts(times, levels, fref, cycles, start_s=0.0):
    """Rising mon_clk edges in each reference cycle (k T, (k + 1) T]: the stream c_k."""
    rising = np.asarray(times)[np.asarray(levels) == 1]
    index = np.ceil((rising - start_s) * fref - 1e-9).astype(int) - 1
    index = index[(index >= 0) & (index < cycles)]
    return np.bincount(index, minlength=cycles)


def correlation_depth(counts, period=PERIOD):
    """depth = 6 Σ c_k g_k / Σ c_k over whole periods."""
    counts = np.asarray(counts, dtype=float)
    if counts.size < period or counts.size % period or counts.sum() <= 0:
        raise ValueError("the stream must hold whole periods of counts")
    g = g_values(counts.size, period) / (period // 4)
    return 6.0 * float(np.sum(counts * g)) / float(np.sum(counts))


def window_depth(counts, period=PERIOD):
    """The old formula: 2 (C_max - C_min) / C_mean over quarter-period windows at the extremes."""
    counts = np.asarray(counts, dtype=float)
    if counts.size < period or counts.size % period:
        raise ValueError("the stream must hold whole periods of counts")
    quarter = period // 4
    shaped = counts.reshape(-1, period)
    top = shaped[:, :quarter // 2].sum(axis=1) + shaped[:, period - quarter // 2:].sum(axis=1)
    bottom = shaped[:, period // 2 - quarter // 2:period // 2 + quarter // 2].sum(axis=1)
    mean = shaped.sum(axis=1) / 4
    return float(np.mean(2 * (top - bottom) / mean))
