"""Loop gain, crossover and the phase-step response."""

import numpy as np

from model import core, mash
from model.loop import Loop, phase_errors


def filter_impedance(fit, s):
    """v_tune over pump current, Z(s) = H3(s) / Y(s) at the pump node."""
    c1, r1, c2, r3, c3 = fit.filter
    s = np.asarray(s, dtype=complex)
    admittance = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    return 1 / admittance / (1 + s * r3 * c3)


def open_loop(fit, frequencies, band=None, n=24.0):
    """Open-loop gain L(j 2 pi f) = Icp Z Kvco / (N s), with the divider's delay."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    return fit.icp * filter_impedance(fit, s) * fit.kvco(band) / (n * s) * np.exp(-s * fit.divider_delay_s)


def crossover(fit, band=None, n=24.0):
    """Crossover frequency (Hz) and phase margin (degrees) from the fitted Kvco and Icp."""
    grid = np.logspace(4, 9, 5001)
    magnitude = np.abs(open_loop(fit, grid, band, n))
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the loop gain does not cross unity between 10 kHz and 1 GHz")
    index = below[0]
    low, high = grid[index - 1], grid[index]
    for _ in range(60):
        middle = np.sqrt(low * high)
        if abs(open_loop(fit, middle, band, n)) > 1:
            low = middle
        else:
            high = middle
    frequency = np.sqrt(low * high)
    margin = 180 + np.degrees(np.angle(open_loop(fit, frequency, band, n)))
    return float(frequency), float(margin)


def step_response(fit, step_s, cycles, band, fine, n=24.0):
    """Phase error (divider edge minus reference edge, s) at each of `cycles` reference edges after a step.

    The loop starts locked at N in (band, fine), with the filter settled at
    the lock point and the detector's static error from the pump's mismatch,
    and the divider's next edge is then moved late by step_s. Entry 0 is the
    first edge after the step, so it holds about the static error plus step_s.
    A fractional N runs the modulator of rtl/mash111.sv.
    """
    if cycles < 1:
        raise ValueError("at least one cycle")
    loop = Loop(fit)
    words = mash.words(n, cycles + 4)
    mean_modulus = n
    vtune = loop.vtune_for(band, fine, mean_modulus * fit.fref)
    loop.start(vtune, band, fine, int(words[0]) + 16 if n != int(n) else int(n), loop.static_error() + step_s)
    div, _, _ = loop.run(words)
    return phase_errors(div, loop.period, cycles)
