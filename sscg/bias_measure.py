"""Figures of the bias block: supply rejection, output compliance and start-up settling."""

import math

import numpy as np


def _finite_array(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: non-finite values")
    return array


def _current(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name}: expected a positive current, got {value!r}")
    return value


def psr_pct_per_v(ripple_current, dc_current, ripple_volts=1.0):
    """|dI/I| / dVcc in %/V from the output current's ripple amplitude and its DC value."""
    ripple = float(ripple_current)
    if not math.isfinite(ripple):
        raise ValueError(f"ripple current is not finite: {ripple!r}")
    volts = float(ripple_volts)
    if not math.isfinite(volts) or volts <= 0:
        raise ValueError(f"ripple amplitude must be positive, got {volts!r}")
    return 100.0 * abs(ripple) / _current("dc current", dc_current) / volts


def compliance_pct(currents, reference_current):
    """Largest departure of a swept output current from its reference, in %."""
    swept = _finite_array("currents", currents)
    reference = _current("reference current", reference_current)
    return 100.0 * float(np.max(np.abs(swept - reference))) / reference


def settle_time(time, current, final, tolerance=0.02):
    """First time after which the current stays within tolerance of final; inf if it never does."""
    time = _finite_array("time", time)
    current = _finite_array("current", current)
    if time.size != current.size:
        raise ValueError("time and current differ in length")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    final = _current("final current", final)
    outside = np.nonzero(np.abs(current - final) > tolerance * final)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        return math.inf
    return float(time[last + 1])


def dc_slope_pct_per_v(volts, currents):
    """Change of a current between two supply levels, in % of their mean per volt (signed)."""
    volts = _finite_array("volts", volts)
    currents = _finite_array("currents", currents)
    if volts.size != 2 or currents.size != 2:
        raise ValueError("expected two supply levels and two currents")
    if volts[1] == volts[0]:
        raise ValueError("the two supply levels are equal")
    for current in currents:
        _current("current", current)
    mean = float(np.mean(currents))
    return 100.0 * float(currents[1] - currents[0]) / float(volts[1] - volts[0]) / mean


def startup_passed(cases, off_volts):
    """True when every case settled within its limit and left its start-up node below off_volts.

    Each case is (start-up time, start-up node at the end, limit); a time of inf never settled.
    """
    cases = list(cases)
    if not cases:
        raise ValueError("no start-up cases")
    passed = True
    for elapsed, gate, limit in cases:
        elapsed, gate, limit = float(elapsed), float(gate), float(limit)
        if math.isnan(elapsed) or not math.isfinite(gate) or not math.isfinite(limit) or limit <= 0:
            raise ValueError(f"garbled start-up case {(elapsed, gate, limit)!r}")
        if not (elapsed <= limit and gate < off_volts):
            passed = False
    return passed
