"""Oscillator frequency from a differential waveform: mean period over the last cycles."""

import numpy as np

from sscg.spiceio import SimulationOutputError, read_wrdata
from sscg.timing import crossings


def frequency(time, positive, negative, cycles=4):
    """Frequency in hertz from the last `cycles` rising crossings of positive - negative.

    The start-up of a kicked oscillator is left out by using only the final
    cycles. Fewer than cycles + 1 crossings is an error, because a ring that
    stopped or never started must not read as a slow one.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    edges = crossings(time, difference, 0.0, "rising", cubic=True)
    if edges.size < cycles + 1:
        raise SimulationOutputError(f"{edges.size} rising crossings; the frequency needs {cycles + 1}")
    last = edges[-(cycles + 1):]
    return cycles / (last[-1] - last[0])


def read_frequency(path, names=("p1", "n1"), cycles=4):
    """Frequency of a wrdata file whose first two vectors are the sides of a ring tap."""
    data = read_wrdata(path, list(names))
    return frequency(data["time"], data[names[0]], data[names[1]], cycles)


def band_figures(low, high, span, target=3.0e9, lower=2.8e9, upper=3.2e9):
    """Figures of a band table: one frequency per code at each end of the control range.

    `low` holds each code's frequency at the bottom of vtune and `high` at the
    top, `span` is the control range in volts. Bands are ordered by their
    centre. The overlap of two neighbours is the part of the slower band above
    the faster band's bottom, in percent of that bottom, and only neighbours
    that both reach into lower..upper count. Returns a dict with low, high,
    overlap_pct, step_max_pct, kvco_sign, kvco (Hz/V in the band whose centre
    is nearest the target) and nearest_code.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape or low.ndim != 1 or low.size < 2:
        raise ValueError("band tables need one frequency per code at each end, two codes or more")
    if not np.all(np.isfinite(low)) or not np.all(np.isfinite(high)) or np.any(low <= 0) or np.any(high <= 0):
        raise SimulationOutputError("band table holds a missing or non-positive frequency")
    bottom = np.minimum(low, high)
    top = np.maximum(low, high)
    centre = (bottom + top) / 2
    order = np.argsort(centre)
    inside = [code for code in order if top[code] >= lower and bottom[code] <= upper]
    if len(inside) < 2:
        raise SimulationOutputError(f"{len(inside)} band(s) reach into {lower / 1e9:.2f} to {upper / 1e9:.2f} GHz")
    overlaps = [100 * (top[slow] - bottom[fast]) / bottom[fast] for slow, fast in zip(inside, inside[1:])]
    steps = [100 * (centre[fast] - centre[slow]) / centre[slow] for slow, fast in zip(inside, inside[1:])]
    nearest = int(np.argmin(np.abs(centre - target)))
    return {
        "low": float(low.min()),
        "high": float(high.max()),
        "overlap_pct": float(min(overlaps)),
        "step_max_pct": float(max(steps)),
        "kvco_sign": 1 if np.all(high > low) else -1,
        "kvco": float((high[nearest] - low[nearest]) / span),
        "nearest_code": nearest,
    }


def lock_point(target, first, second):
    """Control voltage at which a ring reaches `target`, from two (vtune, frequency) points.

    The tuning curve is taken as the line through both points, so the answer
    is good near them. Returns (vtune, gain in Hz/V). A gain that is not
    positive is an error: the loop would run to a rail.
    """
    (v_first, f_first), (v_second, f_second) = first, second
    if v_second == v_first:
        raise ValueError("the two points need different control voltages")
    gain = (f_second - f_first) / (v_second - v_first)
    if not gain > 0:
        raise SimulationOutputError(f"ring gain {gain / 1e6:.0f} MHz/V is not positive")
    return v_first + (target - f_first) / gain, gain
