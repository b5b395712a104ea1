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
    return abs(tone_phasor(time, signal, frequency, cycles))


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


def recovery_time(time, dump, control, quiet, start, stop, tolerance):
    """Time after `start` from which dump - control stays within `tolerance` of its quiet value up to `stop`.

    The buffer holds the dump at a small offset from the control node, so the
    reference is the mean difference over the window `quiet` = (begin, end)
    before the disturbance, not zero. `stop` ends the judged span before
    the next disturbance.
    """
    time = np.asarray(time, dtype=float)
    dump = np.asarray(dump, dtype=float)
    control = np.asarray(control, dtype=float)
    if time.shape != dump.shape or time.shape != control.shape or time.size < 2:
        raise SimulationOutputError("dump record is missing or garbled")
    difference = dump - control
    if not np.all(np.isfinite(difference)):
        raise SimulationOutputError("dump record is missing or garbled")
    inside = (time >= quiet[0]) & (time < quiet[1])
    if not np.any(inside):
        raise SimulationOutputError("no samples in the quiet window before the pulse")
    if quiet[1] > start or stop <= start:
        raise ValueError("the quiet window must end before the recovery starts, and the recovery before stop")
    if stop > time[-1]:
        raise SimulationOutputError("the record ends before the recovery's stop")
    kept = time <= stop
    return settle_time(time[kept], difference[kept], float(difference[inside].mean()), tolerance, start)


def settled_charges(charges, tolerance):
    """Mean of zero-error charges per cycle, once the last of them agree within `tolerance`.

    A pump that is still recovering from its start gives charges that drift
    from cycle to cycle, and a probe taken then measures the drift, so that
    case raises.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.size < 2 or not np.all(np.isfinite(charges)):
        raise SimulationOutputError("too few zero-error cycles to tell whether the pump has settled")
    spread = float(charges.max() - charges.min())
    if spread > tolerance:
        raise SimulationOutputError(f"zero-error charge still moves by {spread * 1e15:.2f} fC a cycle")
    return float(charges.mean())


def filter_impedance(frequency, c1, r1, c2, r3, c3):
    """Transimpedance from pump current to vtune of the third-order passive filter."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    shunt = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    return 1 / shunt / (1 + s * r3 * c3)


def open_loop(frequency, pump_current, kvco_hz_per_v, divide, filter_values):
    """Open-loop gain Icp/(2 pi) Z(s) 2 pi Kvco / (s N) of the loop at `frequency`."""
    frequency = np.asarray(frequency, dtype=float)
    return pump_current * kvco_hz_per_v * filter_impedance(frequency, *filter_values) / (
        2j * np.pi * frequency * divide)


def crossover(pump_current, kvco_hz_per_v, divide, filter_values, low=1e4, high=1e9):
    """Unity-gain frequency and phase margin (degrees) of the open loop."""
    if pump_current <= 0 or kvco_hz_per_v <= 0 or divide <= 0:
        raise ValueError("pump current, Kvco and divide ratio must be positive")
    frequencies = np.geomspace(low, high, 4001)
    magnitude = np.abs(open_loop(frequencies, pump_current, kvco_hz_per_v, divide, filter_values))
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the open loop does not cross unity inside the search range")
    index = below[0]
    lower, upper = np.log(frequencies[index - 1]), np.log(frequencies[index])
    # bisect on the log scale; 60 halvings of a 0.5 % step is far below any need
    for _ in range(60):
        middle = (lower + upper) / 2
        if abs(open_loop(np.exp(middle), pump_current, kvco_hz_per_v, divide, filter_values)) >= 1:
            lower = middle
        else:
            upper = middle
    unity = float(np.exp((lower + upper) / 2))
    phase = np.degrees(np.angle(open_loop(unity, pump_current, kvco_hz_per_v, divide, filter_values)))
    return unity, float(180 + phase)


def current_for_crossover(target_hz, kvco_hz_per_v, divide, filter_values):
    """Pump current that puts the crossover at `target_hz`: |L| is linear in Icp."""
    if target_hz <= 0:
        raise ValueError("target crossover must be positive")
    gain = np.abs(open_loop(target_hz, 1.0, kvco_hz_per_v, divide, filter_values))
    return float(1 / gain)


def tone_phasor(time, signal, frequency, cycles):
    """Complex amplitude of `signal` at `frequency` over the last whole `cycles`, ramp removed.

    The same window and ramp removal as tone_amplitude, whose result is its
    magnitude. Two runs on the same time base can be subtracted phasor by
    phasor to isolate what one source adds.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise SimulationOutputError("ripple record is missing or garbled")
    if cycles < 2:
        raise ValueError("at least two cycles are needed to remove the ramp")
    span = cycles / frequency
    if span > time[-1] - time[0]:
        raise SimulationOutputError(f"the run is shorter than {cycles} cycles")
    points = 64 * cycles
    grid = time[-1] - span + np.arange(points) * span / points
    values = np.interp(grid, time, signal)
    slope = (values[-64:].mean() - values[:64].mean()) / (span - span / cycles)
    values = values - slope * (grid - grid[0])
    return complex(2 * np.fft.rfft(values)[cycles] / points)
