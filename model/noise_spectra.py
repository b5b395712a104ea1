"""Phase-noise spectra of the loop's sources and their integration to jitter."""

import numpy as np

class NoiseInputError(ValueError):
    pass


def _finite(name, values, positive=False):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise NoiseInputError(f"{name}: missing or non-finite values")
    if positive and np.any(array <= 0):
        raise NoiseInputError(f"{name}: values must be positive")
    return array


# integration

def integrated_jitter(frequency, phase_noise, carrier, low=100e3, high=62.5e6):
    """Rms jitter (s) of a one-sided phase-noise spectrum (rad^2/Hz) from low to high.

    The spectrum is integrated by the trapezoidal rule on a log-frequency grid
    that spans the band, interpolated in log-log.
    """
    frequency = _finite("frequency", frequency, positive=True)
    phase_noise = _finite("phase noise", phase_noise)
    if np.any(phase_noise < 0):
        raise NoiseInputError("phase noise: negative density")
    if frequency.size != phase_noise.size or frequency.size < 2:
        raise NoiseInputError("phase noise: frequency and density differ in length")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseInputError("frequency: not rising")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseInputError("phase noise does not cover the integration band")
    carrier = float(_finite("carrier", carrier, positive=True))
    grid = np.geomspace(low, high, 4001)
    floor = np.maximum(phase_noise, 1e-300)
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(floor)))
    density[np.interp(np.log(grid), np.log(frequency), phase_noise) <= 0] = 0.0
    variance = np.trapezoid(density, grid)
    return np.sqrt(variance) / (2 * np.pi * carrier)


# loop

def low_pass(gain):
    """|G / (1 + G)|^2: the shaping of pump, reference and modulator noise."""
    return np.abs(gain / (1 + gain)) ** 2


def high_pass(gain):
    """|1 / (1 + G)|^2: the shaping of the ring's own phase noise."""
    return np.abs(1 / (1 + gain)) ** 2


def pump_to_output(frequency, current_noise, icp, divide, gain):
    """Output phase noise (rad^2/Hz) of a pump current noise (A^2/Hz)."""
    current_noise = _finite("pump current noise", current_noise)
    return current_noise * (2 * np.pi * divide / icp) ** 2 * low_pass(gain)


def tune_to_output(frequency, voltage_noise, kvco, gain):
    """Output phase noise (rad^2/Hz) of a voltage noise (V^2/Hz) on vtune."""
    voltage_noise = _finite("vtune noise", voltage_noise)
    frequency = _finite("frequency", frequency, positive=True)
    return voltage_noise * (kvco / frequency) ** 2 * high_pass(gain)


def frequency_to_phase(frequency, frequency_noise):
    """One-sided phase noise (rad^2/Hz) of a frequency noise (Hz^2/Hz)."""
    frequency = _finite("frequency", frequency, positive=True)
    frequency_noise = _finite("frequency noise", frequency_noise)
    if np.any(frequency_noise < 0):
        raise NoiseInputError("frequency noise: negative density")
    return frequency_noise / frequency ** 2


# correlated sources

def correlated_sum(amplitudes, correlation):
    """Power of a sum of signed noise amplitudes with the given correlation matrix.

    `amplitudes` holds one row a source (a scalar or a spectrum each), with
    the sign of its gain to the output. Fully correlated sources add in
    amplitude and independent ones in power.
    """
    amplitudes = np.atleast_1d(_finite("amplitudes", amplitudes))
    correlation = np.atleast_2d(_finite("correlation", correlation))
    count = amplitudes.shape[0]
    if correlation.shape != (count, count):
        raise NoiseInputError(f"a correlation matrix of {count} sources must be {count} by {count}")
    if not np.allclose(correlation, correlation.T) or not np.allclose(np.diag(correlation), 1.0):
        raise NoiseInputError("a correlation matrix must be symmetric with a unit diagonal")
    if np.any(np.abs(correlation) > 1 + 1e-12):
        raise NoiseInputError("a correlation coefficient lies outside [-1, 1]")
    return np.einsum("i...,ij,j...->...", amplitudes, correlation, amplitudes)


def path_correlation(total, first, second, tolerance=0.02):
    """Correlation of two paths' contributions from the densities of each and of their sum."""
    total = _finite("sum density", total)
    first = _finite("first path density", first)
    second = _finite("second path density", second)
    if not total.shape == first.shape == second.shape:
        raise NoiseInputError("path densities differ in length")
    if np.any(total < 0) or np.any(first <= 0) or np.any(second <= 0):
        raise NoiseInputError("path densities must be positive")
    correlation = (total - first - second) / (2 * np.sqrt(first * second))
    if np.any(np.abs(correlation) > 1 + tolerance):
        raise NoiseInputError("the paths' densities are inconsistent with their sum")
    return np.clip(correlation, -1.0, 1.0)


def bias_gains(windows, nodes):
    """Partial sensitivities df/dV (Hz/V) of the ring's frequency to the shared bias nodes.

    Each window of a stepped run is a dict with `node` (the node whose
    injected current is stepped, or None for a window without injection),
    `sign` (+1 or -1), `time` (its middle), `frequency` and `volts` (the mean
    of every node in `nodes`). A current injected into one node moves the
    others too, so the partials come from solving the voltage steps of all
    the injections against their frequency steps. A linear drift taken
    through the windows without injection is removed first.
    """
    nodes = list(nodes)
    if not nodes:
        raise NoiseInputError("no bias nodes")
    base = [window for window in windows if window["node"] is None]
    if len(base) < 2:
        raise NoiseInputError("a stepped run needs two windows without injection")

    def values(window):
        row = [window["frequency"], *(window["volts"][node] for node in nodes)]
        return _finite("window", [window["time"], *row])

    base_rows = np.array([values(window) for window in base])
    if np.ptp(base_rows[:, 0]) <= 0:
        raise NoiseInputError("the windows without injection share one time")
    drift, offset = np.polyfit(base_rows[:, 0], base_rows[:, 1:], 1)

    def corrected(window):
        row = values(window)
        return row[1:] - (drift * row[0] + offset)

    steps, frequency_steps = [], []
    for node in nodes:
        found = {}
        for window in windows:
            if window["node"] == node:
                if window["sign"] not in (1, -1) or window["sign"] in found:
                    raise NoiseInputError(f"{node}: the injection needs one window of each sign")
                found[window["sign"]] = corrected(window)
        if set(found) != {1, -1}:
            raise NoiseInputError(f"{node}: the injection needs one window of each sign")
        change = (found[1] - found[-1]) / 2
        frequency_steps.append(change[0])
        steps.append(change[1:])
    steps = np.array(steps)
    scaled = steps / np.abs(steps).max(axis=1, keepdims=True)
    if not np.all(np.isfinite(scaled)) or np.linalg.cond(scaled) > 1e4:
        raise NoiseInputError("the injections do not move the bias nodes independently")
    partial = np.linalg.solve(steps, np.array(frequency_steps))
    base_frequency = float(np.mean(base_rows[:, 1]))
    return {"gain": dict(zip(nodes, partial)), "response": dict(zip(nodes, frequency_steps)),
            "steps": steps, "frequency": base_frequency, "drift": float(drift[0])}


# modulator

def mash_phase_noise(frequency, reference, order=3):
    """One-sided output phase noise (rad^2/Hz) of a MASH modulator's quantization, before the loop.

    The divider's instantaneous phase error is the quantization error
    shaped by (1 - z^-1)^(order-1), in VCO cycles, and it reaches the
    output unchanged at DC because the divider's 1/N and the loop's N
    cancel. The quantization error is white with a variance of 1/12.
    """
    frequency = _finite("frequency", frequency, positive=True)
    reference = float(_finite("reference", reference, positive=True))
    if order < 1:
        raise NoiseInputError("modulator order below 1")
    shaping = (2 * np.sin(np.pi * frequency / reference)) ** (2 * (order - 1))
    return (2 * np.pi) ** 2 / (6 * reference) * shaping


# pump

def pump_average_noise(white, flicker, duty):
    """Time-averaged pump noise (A^2/Hz) for a pump that conducts a fraction `duty` of each cycle.

    The on-state noise is gated by the pump's conduction window. White noise
    folds from every harmonic of that window and scales by the duty, while
    flicker sits at baseband and scales by the duty squared.
    """
    if not 0 < duty <= 1:
        raise NoiseInputError(f"pump duty {duty} outside (0, 1]")
    return _finite("pump white noise", white) * duty + _finite("pump flicker noise", flicker) * duty ** 2


def split_flicker(frequency, density, low, high):
    """White level and flicker coefficient (density times frequency) of a spectrum.

    The white level is the density at `high`, and the flicker coefficient is
    the excess at `low` times `low`.
    """
    frequency = _finite("frequency", frequency, positive=True)
    density = _finite("density", density)
    at_low = np.interp(np.log(low), np.log(frequency), density)
    at_high = np.interp(np.log(high), np.log(frequency), density)
    return at_high, max(at_low - at_high, 0.0) * low


# impulse sensitivity

def kick_sensitivity(rising, falling, kick_times, charge, settle=2.0, guard=0.3):
    """Phase of each kick in the cycle and the phase shift it leaves per charge (rad/C).

    `rising` and `falling` are the crossings of the kicked node's differential
    voltage in one run with kicks. Around each kick, the settled crossings
    before it (after the previous kick) and after it are fitted by one line
    against their half-cycle count, with an offset for the falling crossings
    and a step at the kick. The step is the kick's delay, and a later edge is
    a phase lag, so it gives a negative shift. Because the line is fitted
    locally, a slow drift of the frequency drops out. The phase is the kick's
    time after the last rising crossing, in cycles.
    """
    rising = _finite("rising crossings", rising)
    falling = _finite("falling crossings", falling)
    kicks = _finite("kick times", kick_times)
    if charge == 0 or not np.isfinite(charge):
        raise NoiseInputError("kick charge must be finite and non-zero")
    if rising.size < 4 or falling.size < 4:
        raise NoiseInputError("too few crossings")
    if np.any(np.diff(kicks) <= 0):
        raise NoiseInputError("kick times are not rising")
    edges = np.concatenate((rising, falling))
    is_falling = np.concatenate((np.zeros(rising.size), np.ones(falling.size)))
    order = np.argsort(edges)
    edges, is_falling = edges[order], is_falling[order]
    if np.any(is_falling[1:] == is_falling[:-1]):
        raise NoiseInputError("rising and falling crossings do not alternate")
    period = 2 * float(np.median(np.diff(edges)))
    count = np.arange(edges.size)

    spacing = float(np.median(np.diff(kicks))) if kicks.size > 1 else (edges[-1] - kicks[0])
    bounds = [edges[0] + period] + [kick + settle * period for kick in kicks] + [kicks[-1] + spacing - guard * period]
    phases, shifts = [], []
    for number, kick in enumerate(kicks):
        before = (edges > bounds[number]) & (edges < kick - guard * period)
        after_stop = kicks[number + 1] - guard * period if number + 1 < kicks.size else bounds[-1]
        after = (edges > bounds[number + 1]) & (edges < after_stop)
        if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
            raise NoiseInputError(f"fewer than two settled crossings on a side of kick {number}")
        used = before | after
        design = np.column_stack((np.ones(np.count_nonzero(used)), count[used], is_falling[used], after[used]))
        if np.linalg.matrix_rank(design) < 4:
            raise NoiseInputError(f"kick {number}: the crossings around it do not fix the step")
        solution, *_ = np.linalg.lstsq(design, edges[used], rcond=None)
        last = rising[rising <= kick]
        if last.size == 0:
            raise NoiseInputError(f"kick {number} comes before the first rising crossing")
        phases.append(((kick - last[-1]) / period) % 1.0)
        shifts.append(-2 * np.pi * solution[3] / period / charge)
    return np.array(phases), np.array(shifts), period


def phase_gaps(phases):
    """Narrowest and widest gap between neighbouring samples of the cycle, in cycles, wrapping at the ends."""
    phases = np.sort(_finite("phases", phases) % 1.0)
    if phases.size < 2:
        raise NoiseInputError("fewer than two phases")
    gaps = np.diff(np.append(phases, phases[0] + 1.0))
    return float(np.min(gaps)), float(np.max(gaps))


def periodic_interpolation(phases, values, at):
    """Linear interpolation of samples over one cycle, wrapping at its ends."""
    phases = _finite("phases", phases) % 1.0
    values = _finite("values", values)
    if phases.size != values.size or phases.size < 8:
        raise NoiseInputError(f"{phases.size} samples of the sensitivity; at least 8 are needed")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise NoiseInputError("two samples of the sensitivity at the same phase")
    return np.interp(np.asarray(at, dtype=float) % 1.0, phases, values, period=1.0)


def harmonic_weights(phases, values, harmonics=8):
    """Share of the sensitivity's mean square in its DC term and in each harmonic up to `harmonics`."""
    grid = np.arange(256) / 256
    spectrum = np.fft.rfft(periodic_interpolation(phases, values, grid)) / grid.size
    powers = np.abs(spectrum[: harmonics + 1]) ** 2
    powers[1:] *= 2
    if powers.sum() <= 0:
        raise NoiseInputError("the impulse sensitivity is zero")
    return powers / powers.sum()


def ring_phase_noise(frequency, weights, white_levels, flicker, stages):
    """One-sided phase noise (rad^2/Hz) of the free-running ring by Hajimiri's method.

    The held node currents at each bias point of the cycle, weighted by
    their sensitivities there (h_p i_p + h_n i_n), give an effective density
    in (rad/s)^2/Hz. `white_levels[j, k]` is its white level at point j near k
    times the carrier (k = 0 at baseband). White noise near the k-th harmonic
    is converted by the sensitivity's k-th harmonic, so the white term is the
    cycle mean of the levels weighted by `weights`.

    `flicker[j]` is the signed flicker amplitude (rad/s) of h_p i_p at point
    j: the root of its flicker coefficient with the sign of h_p, since every
    current-noise source feeds the node through a fraction of fixed sign.
    Flicker converts through the cycle mean of the effective amplitude. The
    n side gives the same mean by symmetry, and the two are taken as fully
    correlated (as a tail source is), which bounds the flicker term from
    above. The levels hold each stage's own devices alone (the shared bias
    is a source of its own), so the stages add in power.
    """
    frequency = _finite("frequency", frequency, positive=True)
    weights = _finite("harmonic weights", weights)
    white_levels = np.atleast_2d(_finite("white levels", white_levels))
    flicker = _finite("flicker", flicker)
    if white_levels.shape[1] < weights.size or white_levels.shape[0] != flicker.size:
        raise NoiseInputError("white levels, weights and flicker do not match")
    if np.any(white_levels < 0):
        raise NoiseInputError("negative noise density")
    white = float(np.mean(white_levels[:, : weights.size] @ weights))
    coherent = (2 * float(np.mean(flicker))) ** 2
    omega = 2 * np.pi * frequency
    independent = float(correlated_sum(np.ones(stages), np.eye(stages)))
    return independent * (white + coherent / frequency) / omega ** 2, white, coherent
