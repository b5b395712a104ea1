"""Loop gain, crossover and the phase-step response."""

import dataclasses
from dataclasses import dataclass

import numpy as np

from model import core, mash
from model.loop import Loop, phase_errors


def filter_impedance(fit, s):
    """v_tune over pump current, Z(s) = H3(s) / Y(s) at the pump node."""
    c1, r1, c2, r3, c3 = fit.filter
    s = np.asarray(s, dtype=complex)
    admittance = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    return 1 / admittance / (1 + s * r3 * c3)


def open_loop(fit, frequencies, band=None, n=24.0, kvco=None):
    """Open-loop gain L(j 2 pi f) = Icp Z Kvco / (N s), with the divider's delay.

    Kvco is the fit's at the lock point of `band` unless given.
    """
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    gain = fit.kvco(band) if kvco is None else kvco
    return fit.icp * filter_impedance(fit, s) * gain / (n * s) * np.exp(-s * fit.divider_delay_s)


def crossover(fit, band=None, n=24.0, kvco=None):
    """Crossover frequency (Hz) and phase margin (degrees) from the fitted Kvco (or `kvco`) and Icp."""
    grid = np.logspace(4, 9, 5001)
    magnitude = np.abs(open_loop(fit, grid, band, n, kvco))
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the loop gain does not cross unity between 10 kHz and 1 GHz")
    index = below[0]
    low, high = grid[index - 1], grid[index]
    for _ in range(60):
        middle = np.sqrt(low * high)
        if abs(open_loop(fit, middle, band, n, kvco)) > 1:
            low = middle
        else:
            high = middle
    frequency = np.sqrt(low * high)
    margin = 180 + np.degrees(np.angle(open_loop(fit, frequency, band, n, kvco)))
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


@dataclass
class Closure:
    """A closed run's measured start, for the model to start from the same state.

    `moduli` are the divider's counts from the first paired divider edge on
    (the reset modulus first), `first_error_s` the first divider edge minus
    its reference edge, and `pump_delay_s` the time from that reference edge
    to the pump's enable (negative: before it). The loaded ring's frequency at vmid and at a second
    level of vtune anchor the fit's curve in `band`, and `pre_closure_hz` is
    the ring's frequency at the filter's preset. `settled_error_s`, when
    given, is the run's mean phase error over its last window, modulator
    pattern and all.
    """

    band: int
    fine: int
    modulus: float
    moduli: list
    first_error_s: float
    pump_delay_s: float
    pre_closure_hz: float
    vmid_hz: float
    probe_v: float
    probe_hz: float
    settled_error_s: float = None

    def __post_init__(self):
        if len(self.moduli) < 2 or any(not 16 <= int(m) <= 31 for m in self.moduli):
            raise ValueError("moduli must hold two or more counts of 16 to 31")
        for name in ("pre_closure_hz", "vmid_hz", "probe_hz", "modulus"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"{name} = {value!r} must be positive")
        for name in ("first_error_s", "pump_delay_s", "probe_v"):
            if not np.isfinite(getattr(self, name)):
                raise ValueError(f"{name} is not a number")


def anchored(fit, band, vmid_hz, probe_v, probe_hz):
    """The fit with `band` moved onto two measured points of a loaded ring.

    The band keeps its measured shape; its frequency at vmid becomes vmid_hz
    and its gain scales so that the curve runs through (probe_v, probe_hz).
    """
    shifted = list(fit.band_hz)
    shifted[band] = vmid_hz
    moved = dataclasses.replace(fit, band_hz=shifted)
    rise = moved.ring_hz(band, probe_v) - vmid_hz
    wanted = probe_hz - vmid_hz
    if rise * wanted <= 0:
        raise ValueError(f"the probe at {probe_v:.3f} V does not lie on the band's side of vmid")
    gains = list(fit.gain_hz_per_v)
    gains[band] *= wanted / rise
    return dataclasses.replace(moved, gain_hz_per_v=gains)


def closure_response(fit, closure, window=32):
    """Phase error at each paired reference edge of a closed run, started as `closure` measured.

    The ring runs at the measured pre-closure frequency on the fit's curve,
    anchored to the loaded ring's two points, the divider counts the run's
    moduli, and the pump stays parked until pump_delay_s after the first
    reference edge. With the run's settled error, a constant current into the
    pump node moves the model's own settled error, over the same last `window`
    cycles, onto the run's, as the leakage that the block fit does not see
    would. Returns the errors with the moduli's own phase pattern taken out,
    as sscg.phase does for the run, and the leak current (A).
    """
    errors = _closure_errors(fit, closure, 0.0)
    leak = 0.0
    if closure.settled_error_s is not None:
        if not np.isfinite(closure.settled_error_s) or len(closure.moduli) <= window:
            raise ValueError("a settled error needs a finite value and more cycles than the window")
        # the loop settles where the pump's charge a cycle cancels the leak's
        for _ in range(3):
            miss = closure.settled_error_s - np.mean(errors[-window:])
            leak -= fit.icp * miss * fit.fref
            errors = _closure_errors(fit, closure, leak)
    vco_period = 1 / (fit.fref * closure.modulus)
    moduli = np.asarray(closure.moduli, dtype=float)
    pattern = vco_period * np.concatenate(([0.0], np.cumsum(moduli[:-1] - closure.modulus)))
    return errors - pattern, leak


def _closure_errors(fit, closure, leak):
    period = 1 / fit.fref
    if abs(closure.first_error_s) >= period / 2 or not -period / 2 < closure.pump_delay_s < period / 4:
        raise ValueError("the first error must lie within half a reference period and the pump's enable "
                         "within a quarter period after the first reference edge")
    loop = Loop(anchored(fit, closure.band, closure.vmid_hz, closure.probe_v, closure.probe_hz), leak)
    vtune = loop.vtune_for(closure.band, closure.fine, closure.pre_closure_hz)
    moduli = np.asarray(closure.moduli, dtype=int)
    loop.start(vtune, closure.band, closure.fine, int(moduli[0]), closure.first_error_s, cp_en=False)

    # The count that starts at divider edge k + 1 takes the word of the falling
    # reference edge before edge k, as modreg retimes it. An advance handles an
    # edge that falls on its end.
    words = np.append(moduli[1:], moduli[-1]) - 16
    div = np.zeros(8)
    spare, level = np.zeros(64), np.zeros(64)
    loop.control[core.WORD] = words[0]
    n, _ = loop.advance(closure.pump_delay_s, div, spare, level)
    edges = list(div[:n])
    loop.control[core.CP_EN] = 1.0
    for k in range(1, moduli.size + 1):
        loop.control[core.WORD] = words[min(k, words.size - 1)]
        n, _ = loop.advance((k - 0.5) * period, div, spare, level)
        edges += list(div[:n])
    return phase_errors(edges, period, moduli.size)
