"""Supply-induced jitter of a ring by the time-domain method of "Analysis of Timing Jitter
in Ring Oscillators Due to Power Supply Noise" (Pialis and Phang, Sections 1 and 3)."""

import numpy as np

from sscg import timing

STAGES = 4


def step_response(nominal, stepped, crossing, step, probe=0.5e-12):
    """Supply gain dVo/dV and slope S at a crossing, from runs without and with a supply step.

    `nominal` and `stepped` are (time, differential output) pairs, `crossing`
    is the nominal crossing instant and `step` the supply step in volts.
    """
    time, value = (np.asarray(array, dtype=float) for array in nominal)
    stepped_time, stepped_value = (np.asarray(array, dtype=float) for array in stepped)
    if step == 0:
        raise ValueError("the supply step must not be zero")
    for grid in (time, stepped_time):
        if not grid[0] + probe <= crossing <= grid[-1] - probe:
            raise ValueError(f"crossing {crossing:.4g} s lies outside the waveform")

    gain = (np.interp(crossing, stepped_time, stepped_value) - np.interp(crossing, time, value)) / step
    slope = (np.interp(crossing + probe, time, value) - np.interp(crossing - probe, time, value)) / (2 * probe)
    if slope == 0:
        raise ValueError(f"no slope at {crossing:.4g} s: not a crossing")
    return float(gain), float(slope)


def settled_response(nominal_edges, stepped_edges, step, start, step_time, period):
    """dT/dV and the delay term d(t)/dV, in s/V, from the edges after a held supply step.

    The edges of runs without and with the step are paired in order. Once the
    step's own edge has died out (after `start`) their difference is a line
    in time. Its slope times the period T0 is the change of every period, and
    its value at the step is a delay that follows the supply directly, which
    is what remains of slower settling (the varactor bias, the collector
    junctions) and of the first transitions.
    """
    nominal_edges = np.asarray(nominal_edges, dtype=float)
    stepped_edges = np.asarray(stepped_edges, dtype=float)
    if step == 0:
        raise ValueError("the supply step must not be zero")
    count = min(nominal_edges.size, stepped_edges.size)
    keep = nominal_edges[:count] >= start
    if np.count_nonzero(keep) < 4:
        raise ValueError(f"only {np.count_nonzero(keep)} edges after {start:.4g} s to fit the drift")
    times = nominal_edges[:count][keep]
    drift, offset = np.polyfit(times - step_time, stepped_edges[:count][keep] - times, 1)
    return float(drift * period / step), float(offset / step)


def gain_from_sensitivity(sensitivity, slope, stages=STAGES):
    """The per-transition dVo/dV that gives `sensitivity` through period_sensitivity."""
    return -sensitivity * slope / (2.0 * stages)


def period_sensitivity(gain, slope, stages=STAGES):
    """dT/dV in s/V: 2N transitions a period, each moved by -dVo/S."""
    return -2.0 * stages * gain / slope


def period_deviations(sensitivity, amplitude, frequency, starts, period, stages=STAGES, phase=0.0, delay=0.0):
    """dT_k of the periods that begin at `starts`, for a ripple A sin(2 pi fm t + phase).

    Transition j of a period is centred at (j + 1/2) T0 / 2N after its start,
    and the period deviation is dT/dV times the ripple averaged over them. A
    delay term moves each edge by `delay` times the ripple at that edge, which
    adds its change over the period.
    """
    starts = np.asarray(starts, dtype=float)
    centres = (np.arange(2 * stages) + 0.5) * period / (2 * stages)
    angle = 2 * np.pi * frequency
    ripple = amplitude * np.sin(angle * (starts[:, None] + centres[None, :]) + phase)
    direct = amplitude * (np.sin(angle * (starts + period) + phase) - np.sin(angle * starts + phase))
    return sensitivity * ripple.mean(axis=1) + delay * direct


def predict(sensitivity, amplitude, frequency, period, count, start=0.0, stages=STAGES, phase=0.0, delay=0.0):
    """Predicted edges, period deviations, pk-pk phase deviation and cycle-to-cycle jitter.

    `count` edges of an ideal clock of period T0 from `start` are moved by the
    accumulated period deviations; the excess phase is then measured exactly
    as a transient's edges are, against a least-squares ideal clock.
    """
    if count < 4:
        raise ValueError("a prediction needs at least 4 edges")
    ideal = start + period * np.arange(count)
    deviations = period_deviations(sensitivity, amplitude, frequency, ideal[:-1], period, stages, phase, delay)
    edges = ideal + np.concatenate(([0.0], np.cumsum(deviations)))
    phase_error = timing.excess_phase(edges)
    return {
        "edges": edges,
        "deviations": deviations,
        "excess_phase": phase_error,
        "deviation_pp": timing.peak_to_peak(phase_error),
        "cycle_to_cycle": timing.cycle_to_cycle(period + deviations),
    }


def measure(edges, reference=None):
    """The same figures from a transient's edge times.

    With `reference`, the edges of the same circuit without the ripple, the
    two are paired in order and only their difference is measured, so a slow
    start-up drift common to both drops out.
    """
    edges = np.asarray(edges, dtype=float)
    if reference is None:
        phase_error = timing.excess_phase(edges)
        period_series = timing.periods(edges)
    else:
        reference = np.asarray(reference, dtype=float)
        count = min(edges.size, reference.size)
        shift = edges[:count] - reference[:count]
        phase_error = timing.excess_phase(shift + np.mean(timing.periods(edges)) * np.arange(count))
        period_series = np.mean(timing.periods(edges)) + np.diff(shift)
    return {
        "excess_phase": phase_error,
        "deviation_pp": timing.peak_to_peak(phase_error),
        "cycle_to_cycle": timing.cycle_to_cycle(period_series),
    }


def shape_agreement(measured_phase, predicted_phase):
    """Correlation of measured and predicted excess phase: near +1 when the sign is right."""
    measured_phase = np.asarray(measured_phase, dtype=float)
    predicted_phase = np.asarray(predicted_phase, dtype=float)
    if measured_phase.shape != predicted_phase.shape:
        raise ValueError("measured and predicted series differ in length")
    if np.std(measured_phase) == 0 or np.std(predicted_phase) == 0:
        return 0.0
    return float(np.corrcoef(measured_phase, predicted_phase)[0, 1])


def shares(gains):
    """Each source's share of the supply gain in percent, |g_i| / sum |g|."""
    if not gains:
        raise ValueError("no sources")
    total = sum(abs(value) for value in gains.values())
    if total == 0:
        return {name: 0.0 for name in gains}
    return {name: 100.0 * abs(value) / total for name, value in gains.items()}


def dominant(gains):
    """The source with the largest supply gain in magnitude."""
    if not gains:
        raise ValueError("no sources")
    return max(gains, key=lambda name: abs(gains[name]))


def pushing_from_deviation(deviation_pp, ripple_frequency, f0):
    """Peak frequency swing in Hz that gives `deviation_pp` seconds of pk-pk excess phase.

    A frequency swing df sin(2 pi fm t) moves the edges by df / (f0 2 pi fm)
    either way. Only the magnitude is known from a deviation.
    """
    if not np.isfinite(deviation_pp) or deviation_pp < 0:
        raise ValueError(f"deviation {deviation_pp!r} is not a peak-to-peak time")
    if not ripple_frequency > 0 or not f0 > 0:
        raise ValueError("ripple and oscillator frequencies must be positive")
    return float(deviation_pp * f0 * np.pi * ripple_frequency)
