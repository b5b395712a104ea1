"""Measurements of the phase detector, charge pump and window comparators."""

import numpy as np

from sscg.spiceio import SimulationOutputError
from sscg.timing import crossings


def mismatch_pct(up_currents, down_currents):
    """Worst |Iup - Idn| over their mean, in %, across the control voltages given.

    Both lists hold one current per control voltage, in amperes, each taken
    as a positive magnitude.
    """
    up = np.asarray(up_currents, dtype=float)
    down = np.asarray(down_currents, dtype=float)
    if up.size == 0 or up.shape != down.shape:
        raise SimulationOutputError("pump currents missing or unpaired")
    if not np.all(np.isfinite(up)) or not np.all(np.isfinite(down)):
        raise SimulationOutputError("pump currents are not finite")
    if np.any(up <= 0) or np.any(down <= 0):
        raise SimulationOutputError("a pump current is not positive: the pump is off or reversed")
    return float(np.max(100 * np.abs(up - down) / ((up + down) / 2)))


def threshold(sweep, output, level, edge):
    """Input at which a swept comparator output first passes `level` (rising or falling)."""
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float)
    if sweep.size < 2 or sweep.shape != output.shape:
        raise SimulationOutputError("comparator sweep is missing or garbled")
    if np.any(np.diff(sweep) <= 0):
        raise SimulationOutputError("comparator sweep is not increasing")
    found = crossings(sweep, output, level, edge)
    if found.size == 0:
        raise SimulationOutputError(f"comparator output never goes {edge} through {level:g} V")
    return float(found[0])


def cycle_charges(time, current, starts, period):
    """Charge of `current` over each window [start, start + period)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise SimulationOutputError("pump current record is missing or garbled")
    charges = []
    for start in starts:
        stop = start + period
        if start < time[0] or stop > time[-1]:
            raise SimulationOutputError(f"charge window {start:g}..{stop:g} s lies outside the run")
        grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    return np.array(charges)


def follows(error, charge, offset_charge, pump_current, tolerance=0.5):
    """True when the net charge for a phase error has its sign and at least half its size.

    `error` is the feedback edge's delay after the reference edge (positive
    means the pump must push charge up), and the charge is judged after
    removing what the pump delivers at zero error.
    """
    expected = pump_current * error
    measured = charge - offset_charge
    if expected == 0:
        raise ValueError("a zero phase error can't show whether the charge follows")
    ratio = measured / expected
    return bool(1 - tolerance <= ratio <= 1 + tolerance)


def dead_zone(errors, charges, offset_charge, pump_current):
    """Smallest swept |error| from which every larger error gets a following charge.

    0 when every swept error is followed, so the sweep's smallest steps must
    be fine enough to show a dead zone that matters. When even the largest
    error fails, the dead zone is at least that and the largest is returned.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size == 0 or errors.shape != charges.shape:
        raise SimulationOutputError("phase-error sweep is missing or unpaired with its charges")
    if pump_current <= 0:
        raise SimulationOutputError("pump current must be positive")
    magnitudes = np.unique(np.abs(errors))
    good = {m: all(follows(e, q, offset_charge, pump_current)
                   for e, q in zip(errors, charges, strict=True) if abs(e) == m)
            for m in magnitudes}
    if all(good.values()):
        return 0.0
    failed = [m for m in magnitudes if not good[m]]
    above = [m for m in magnitudes if m > max(failed)]
    return float(min(above)) if above else float(magnitudes[-1])


def pulses(time, signal, level):
    """(rise, fall) pairs of the high pulses of a logic signal."""
    rises = crossings(time, signal, level, "rising")
    falls = crossings(time, signal, level, "falling")
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pairs.append((float(rise), float(later[0])))
    return pairs


def net_widths(time, up, down, level, edges, period):
    """Up minus down pulse width in each cycle that starts at a reference edge.

    Returns None for a cycle in which either output does not pulse exactly
    once, which is how a detector that misses an edge or never resets shows.
    """
    up_pulses = pulses(time, up, level)
    down_pulses = pulses(time, down, level)
    widths = []
    for edge in edges:
        window = (edge - period / 4, edge + 3 * period / 4)
        ups = [f - r for r, f in up_pulses if window[0] <= r < window[1]]
        downs = [f - r for r, f in down_pulses if window[0] <= r < window[1]]
        widths.append(ups[0] - downs[0] if len(ups) == 1 and len(downs) == 1 else None)
    return widths


def spur_dbc(ripple_amplitude, kvco_hz_per_v, reference_hz):
    """Reference sideband of narrowband FM, 20 log10(Kvco A1 / (2 fref))."""
    if ripple_amplitude <= 0 or kvco_hz_per_v <= 0 or reference_hz <= 0:
        raise ValueError("ripple, Kvco and reference frequency must be positive")
    return float(20 * np.log10(kvco_hz_per_v * ripple_amplitude / (2 * reference_hz)))


def tone_amplitude(time, signal, frequency, cycles):
    """Amplitude of `signal` at `frequency` over the last whole `cycles` of the record.

    The record is resampled onto a uniform grid so that the window holds
    exactly `cycles` periods and the tone falls on one FFT bin. A loop held
    slightly off its lock point ramps, and a ramp leaks into every bin, so
    the ramp is removed first. Its slope comes from the means of the first
    and last cycles, which a periodic signal leaves equal.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise SimulationOutputError("ripple record is missing or garbled")
    span = cycles / frequency
    if span > time[-1] - time[0]:
        raise SimulationOutputError(f"the run is shorter than {cycles} cycles")
    points = 64 * cycles
    grid = time[-1] - span + np.arange(points) * span / points
    values = np.interp(grid, time, signal)
    if cycles < 2:
        raise ValueError("at least two cycles are needed to remove the ramp")
    slope = (values[-64:].mean() - values[:64].mean()) / (span - span / cycles)
    values = values - slope * (grid - grid[0])
    spectrum = np.fft.rfft(values)
    return float(2 * np.abs(spectrum[cycles]) / points)


def settle_time(time, signal, target, tolerance, start):
    """Time after `start` from which `signal` stays within `tolerance` of `target`."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise SimulationOutputError("settling record is missing or garbled")
    outside = np.nonzero((time >= start) & (np.abs(signal - target) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise SimulationOutputError("the signal has not settled by the end of the run")
    return float(time[last + 1] - start)
