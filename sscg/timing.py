"""Edge timing of simulated clocks: crossings, periods, excess phase and jitter."""

import numpy as np

from sscg.spiceio import SimulationOutputError, read_wrdata


def crossings(time, signal, level=0.0, edge="rising", cubic=False):
    """Times at which `signal` passes `level` in the direction of `edge`, linearly interpolated.

    With `cubic`, each crossing is the root of the cubic through the two
    samples that bracket it and their outer neighbours, so a smooth waveform
    sampled at 50 points a cycle still gives its edges to about a femtosecond.
    Keep it off for piecewise-linear signals, where the cubic overshoots a
    corner.
    """
    if edge not in ("rising", "falling"):
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(signal, dtype=float) - level
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and signal must be 1-D arrays of equal length")
    if time.size > 1 and np.any(np.diff(time) <= 0):
        raise SimulationOutputError("time is not strictly increasing")

    before, after = value[:-1], value[1:]
    if edge == "rising":
        found = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        found = np.nonzero((before > 0) & (after <= 0))[0]

    result = np.empty(found.size)
    for number, index in enumerate(found):
        width = time[index + 1] - time[index]
        linear = before[index] / (before[index] - after[index])
        result[number] = time[index] + linear * width
        if not cubic or index == 0 or index + 2 >= time.size:
            continue
        local = (time[index - 1:index + 3] - time[index]) / width
        fit = np.polynomial.Polynomial.fit(local, value[index - 1:index + 3], 3, domain=[0, 1], window=[0, 1])
        roots = fit.roots()
        roots = roots[(np.abs(roots.imag) < 1e-9) & (roots.real >= 0) & (roots.real <= 1)].real
        if roots.size:
            result[number] = time[index] + roots[np.argmin(np.abs(roots - linear))] * width
    return result


def periods(times):
    return np.diff(np.asarray(times, dtype=float))


def excess_phase(times):
    """Deviation of each edge from an ideal clock at the mean frequency, in seconds.

    The ideal clock is the least-squares line through the edge times against
    their index, so a constant frequency offset and the start phase drop out.
    """
    times = np.asarray(times, dtype=float)
    if times.size < 3:
        raise SimulationOutputError(f"only {times.size} edges; excess phase needs at least 3")
    index = np.arange(times.size)
    slope, offset = np.polyfit(index, times, 1)
    return times - (offset + slope * index)


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("peak-to-peak of an empty series")
    return float(values.max() - values.min())


def autocorrelation(deviations, lag):
    """C_TT at a lag of whole periods: mean product of zero-mean period deviations."""
    deviations = np.asarray(deviations, dtype=float)
    deviations = deviations - deviations.mean()
    if lag < 0 or lag >= deviations.size:
        raise ValueError(f"lag {lag} outside a series of {deviations.size}")
    return float(np.mean(deviations[lag:] * deviations[: deviations.size - lag]))


def cycle_to_cycle(period_series):
    """RMS cycle-to-cycle jitter sqrt(2 C_TT(0) - 2 C_TT(T0)) of a period series.

    Both terms are taken over the same pairs of neighbouring periods. With
    C_TT(0) over all periods instead, the end of a short record biases the
    difference by about C_TT(0)/n, which swamps the jitter of a slow ripple.
    """
    period_series = np.asarray(period_series, dtype=float)
    if period_series.size < 3:
        raise SimulationOutputError(f"only {period_series.size} periods; cycle-to-cycle jitter needs at least 3")
    deviations = period_series - period_series.mean()
    first, second = deviations[:-1], deviations[1:]
    zero_lag = np.mean((first**2 + second**2) / 2)
    one_lag = np.mean(first * second)
    return float(np.sqrt(max(2.0 * zero_lag - 2.0 * one_lag, 0.0)))


def edges_in(data, positive, negative, start, edge="rising", least=3, source="simulation"):
    """Edges of data[positive] - data[negative] after `start`, by cubic interpolation."""
    for name in (positive, negative):
        if name not in data:
            raise SimulationOutputError(f"{source}: no vector {name}")
    keep = data["time"] >= start
    times = crossings(data["time"][keep], data[positive][keep] - data[negative][keep], 0.0, edge, cubic=True)
    if times.size < least:
        raise SimulationOutputError(
            f"{source}: {times.size} {edge} edges of {positive}-{negative} after {start:.3g} s, need {least}"
        )
    return times


def load_edges(path, names, positive, negative, start, edge="rising", least=3):
    """Edges of v(positive) - v(negative) after `start`, from a wrdata file."""
    return edges_in(read_wrdata(path, names), positive, negative, start, edge, least, str(path))
