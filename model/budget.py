"""Random-jitter budget of the loop: pump, filter, shared bias, ring and modulator noise.

Every figure is an estimate from simulated sensitivities and device noise:
ngspice has no periodic noise analysis and its devices are silent in a
transient.
"""

import csv
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import noise_decks, noise_spectra
from model.analysis import crossover, open_loop
from model.fit import Fit

DIVIDE = 24.0
LOW, HIGH = 100e3, 62.5e6
STAGES = 4
# plot and integration grid
GRID = np.geomspace(10e3, 100e6, 241)
# white levels: baseband above the flicker corner, and the flicker coefficient's frequency
BASEBAND = 10e6
FLICKER_AT = 10e3
HARMONICS = 5
KICK_SETTLE = 1.0
# Gaps between kick phases, in units of 1 / kicks. Golden-ratio phases give 0.5 to 1.8
# when placed exactly; the kicks' own phase shifts move them by up to 0.02 of a cycle
# (0.29 to 1.60 at tt). 3.5 cycles plus a golden fraction gave 0.14, clusters of three.
KICK_GAPS = (0.2, 2.5)
SOURCES = ["pump", "filter", "bias", "ring", "modulator"]
PATHS = {"tail": "shared_tail", "varactor": "shared_varactor"}


@dataclass
class Result:
    rj_ps: float
    corner: str
    source_ps: dict
    frequency: np.ndarray
    spectra: dict
    figures: dict = field(default_factory=dict)

    def shares(self):
        total = sum(value ** 2 for value in self.source_ps.values())
        return {name: 100 * value ** 2 / total for name, value in self.source_ps.items()}


def interpolate(frequency, density, at):
    """Log-log interpolation of a simulated density onto `at`, which it must cover."""
    if at[0] < frequency[0] * (1 - 1e-9) or at[-1] > frequency[-1] * (1 + 1e-9):
        raise noise_spectra.NoiseInputError("a simulated spectrum does not cover the budget's band")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(density, 1e-300))))


def loop_gain(fit, band, frequency):
    """Open-loop gain from the model's own analysis of the fit, with its divider delay."""
    return open_loop(fit, frequency, band, DIVIDE)


def pump_noise(frequency, spectrum, duty):
    """The pump's noise averaged over the cycle, from its density with both sides conducting."""
    on_frequency, on_density = spectrum
    on = interpolate(on_frequency, on_density, frequency)
    white = float(interpolate(on_frequency, on_density, np.array([BASEBAND]))[0])
    excess = np.maximum(on - white, 0.0)
    return noise_spectra.pump_average_noise(np.full_like(on, white), excess, duty)


def kick_isf(rising, falling, times):
    """Phases, phase shifts per coulomb and period of the kick run; fails on kicks that bunch."""
    phases, shifts, period = noise_spectra.kick_sensitivity(rising, falling, times, noise_decks.KICK_CHARGE,
                                                            settle=KICK_SETTLE)
    narrowest, widest = (gap * phases.size for gap in noise_spectra.phase_gaps(phases))
    if not KICK_GAPS[0] <= narrowest <= widest <= KICK_GAPS[1]:
        raise noise_spectra.NoiseInputError(f"the kick phases are not spread over the cycle: gaps of "
                                            f"{narrowest:.2f} to {widest:.2f} times 1 / {phases.size}")
    return phases, shifts, period, narrowest, widest


def ring_noise(frequency, carrier, kicks, nodes, node_weights):
    """Free-running phase noise of the ring and its sensitivity figures."""
    times, rising, falling = kicks
    phases, shifts, period, narrowest, widest = kick_isf(rising, falling, times)
    weights = noise_spectra.harmonic_weights(phases, shifts, HARMONICS)
    levels = np.empty((len(nodes), weights.size))
    flicker = np.empty(len(nodes))
    for index, (node_frequency, density) in enumerate(nodes):
        probes = np.array([BASEBAND] + [k * carrier for k in range(1, weights.size)])
        levels[index] = interpolate(node_frequency, density, probes)
        _, coefficient = noise_spectra.split_flicker(node_frequency, density, FLICKER_AT, BASEBAND)
        flicker[index] = np.sign(node_weights[index][0]) * np.sqrt(coefficient)
    density, white, coherent = noise_spectra.ring_phase_noise(frequency, weights, levels, flicker, STAGES)
    figures = {"isf_rms_rad_per_fc": float(np.sqrt(np.mean(shifts ** 2))) * 1e-15,
               "isf_dc_rad_per_fc": float(np.mean(noise_spectra.periodic_interpolation(
                   phases, shifts, np.arange(256) / 256))) * 1e-15,
               "isf_first_harmonic_pct": 100 * float(weights[1]),
               "ring_kick_period_ps": period * 1e12,
               "kick_count": len(phases),
               "kick_gap_narrowest": narrowest,
               "kick_gap_widest": widest,
               "ring_flicker_corner_khz": coherent / white / 1e3 if white > 0 else 0.0,
               "ring_white_l_1mhz_dbc": float(10 * np.log10(STAGES * white / (2 * np.pi * 1e6) ** 2 / 2))}
    return density, figures


def estimate(environment, fit):
    """The jitter estimate at the corner of `environment` (the sign-off variables), for `fit`."""
    if not isinstance(fit, Fit):
        raise TypeError("estimate needs a model.fit.Fit")
    start = time.process_time()
    folder = Path(environment["SIGNOFF_DIR"]) / "budget"
    simulator = noise_decks.Simulator(folder, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
    cpu_before = simulator.cpu_seconds()
    band = fit.nearest_band()

    def isf(rising, falling, times):
        phases, shifts, *_ = kick_isf(rising, falling, times)
        return lambda phase: noise_spectra.periodic_interpolation(phases, shifts, phase)

    def partials(windows):
        return noise_spectra.bias_gains(windows, noise_decks.SHARED)["gain"]

    vtune, _ = lock(fit, band)
    runs = noise_decks.run_all(simulator, band, 1 / fit.ring_hz(band, vtune), vtune, isf, partials)
    result = combine(fit, band, runs)
    result.figures["cpu_s"] = simulator.cpu_seconds() - cpu_before + time.process_time() - start
    report(result)
    write_spectra(result, folder / "phase_noise.csv")
    return result


def lock(fit, band):
    """The lock point of 3.0 GHz in `band`: vtune, at which every deck runs, and the ring's local gain there."""
    vtune = fit.lock_point(band, DIVIDE * fit.fref)
    return vtune, float(fit.gain_at(band, vtune))


def shared_noise(frequency, shared, gain):
    """Closed-loop phase noise of the shared bias, and each path's alone with their correlation."""
    alone = {path: noise_spectra.frequency_to_phase(frequency, interpolate(*shared[name], frequency))
             for path, name in PATHS.items()}
    together = noise_spectra.frequency_to_phase(frequency, interpolate(*shared["shared"], frequency))
    correlation = noise_spectra.path_correlation(together, alone["tail"], alone["varactor"])
    shaping = noise_spectra.high_pass(gain)
    return together * shaping, {path: density * shaping for path, density in alone.items()}, correlation


def combine(fit, band, runs):
    """Each source's closed-loop phase noise and jitter from the decks' results."""
    _, kvco = lock(fit, band)
    carrier = DIVIDE * fit.fref
    duty = fit.reset_s * fit.fref
    frequency = GRID
    gain = loop_gain(fit, band, frequency)
    pump_spectrum, pump_currents = runs["pump"]

    free_ring, ring_figures = ring_noise(frequency, carrier, runs["kicks"], runs["nodes"], runs["node_weights"])
    bias, paths, correlation = shared_noise(frequency, runs["shared"], gain)
    spectra = {
        "pump": noise_spectra.pump_to_output(frequency, pump_noise(frequency, pump_spectrum, duty),
                                             fit.icp, DIVIDE, gain),
        "filter": noise_spectra.tune_to_output(frequency, interpolate(*runs["filter"], frequency), kvco, gain),
        "bias": bias,
        "ring": free_ring * noise_spectra.high_pass(gain),
        "modulator": noise_spectra.mash_phase_noise(frequency, fit.fref) * noise_spectra.low_pass(gain),
    }
    spectra["total"] = sum(spectra[name] for name in SOURCES)

    def jitter(density):
        return 1e12 * noise_spectra.integrated_jitter(frequency, density, carrier, LOW, HIGH)

    source_ps = {name: jitter(spectra[name]) for name in SOURCES}
    rj = float(np.sqrt(sum(value ** 2 for value in source_ps.values())))

    steps = noise_spectra.bias_gains(runs["steps"], noise_decks.SHARED)
    bandwidth, margin = crossover(fit, band, DIVIDE)
    figures = {"band": band, "kvco_mhz_per_v": kvco / 1e6, "icp_ua": fit.icp * 1e6,
               "pump_up_ua": pump_currents["pump_up"] * 1e6, "pump_down_ua": pump_currents["pump_down"] * 1e6,
               "pump_duty_pct": 100 * duty, "bandwidth_mhz": bandwidth / 1e6, "phase_margin_deg": margin,
               "vtune_v": runs["vtune"], "ring_step_ghz": steps["frequency"] / 1e9,
               "ring_drift_mhz_per_ns": steps["drift"] / 1e6 / 1e9, **ring_figures}
    for node, value in steps["gain"].items():
        figures[f"gain_{node}_mhz_per_v"] = value / 1e6
    for path, density in paths.items():
        figures[f"bias_{path}_alone_ps"] = jitter(density)
    figures["bias_paths_in_power_ps"] = float(np.hypot(figures["bias_tail_alone_ps"],
                                                       figures["bias_varactor_alone_ps"]))
    for offset, name in ((10e3, "10khz"), (1e6, "1mhz")):
        index = int(np.argmin(np.abs(frequency - offset)))
        figures[f"bias_correlation_{name}"] = float(correlation[index])
    return Result(rj, fit.corner, source_ps, frequency, spectra, figures)


def rj_ps(fit, environment):
    """The random-jitter figure alone, for the model bench."""
    return estimate(environment, fit).rj_ps


def report(result):
    figures = result.figures
    print(f"# noise budget at {result.corner}: an estimate from simulated sensitivities and device noise "
          f"(.noise at operating points, impulse sensitivity from charge kicks, frequency steps of the "
          f"shared bias), {LOW / 1e3:g} kHz to {HIGH / 1e6:g} MHz, spread off")
    print(f"# loop: band {figures['band']}, Kvco {figures['kvco_mhz_per_v']:.1f} MHz/V, Icp {figures['icp_ua']:.2f} uA "
          f"(held-output op: up {figures['pump_up_ua']:.2f}, down {figures['pump_down_ua']:.2f}), "
          f"bandwidth {figures['bandwidth_mhz']:.3f} MHz, margin {figures['phase_margin_deg']:.1f} deg")
    print("# bias: the shared bias devices (bias block, ring mirror and cascode gate, varactor bias) as one "
          "source through the tails and the varactors together; ring: each stage's own devices, "
          "stages in power")
    shares = result.shares()
    for name in SOURCES:
        print(f"rj_{name}_ps = {result.source_ps[name]:.4f}")
        print(f"rj_{name}_share_pct = {shares[name]:.2f}")
    for name in ("gain_nb_mhz_per_v", "gain_nbc_mhz_per_v", "gain_vb_mhz_per_v", "bias_tail_alone_ps",
                 "bias_varactor_alone_ps", "bias_paths_in_power_ps", "bias_correlation_10khz",
                 "bias_correlation_1mhz", "ring_step_ghz", "ring_drift_mhz_per_ns", "kick_count",
                 "kick_gap_narrowest", "kick_gap_widest", "isf_rms_rad_per_fc", "isf_dc_rad_per_fc", "isf_first_harmonic_pct",
                 "ring_kick_period_ps", "ring_flicker_corner_khz", "ring_white_l_1mhz_dbc", "pump_duty_pct",
                 "vtune_v"):
        print(f"budget_{name} = {figures[name]:.5g}")
    for offset, name in ((100e3, "100khz"), (1e6, "1mhz"), (10e6, "10mhz")):
        index = int(np.argmin(np.abs(result.frequency - offset)))
        level = 10 * np.log10(result.spectra["total"][index] / 2)
        print(f"budget_l_{name}_dbc = {level:.2f}")
    print(f"budget_cpu_s = {figures['cpu_s']:.0f}")
    print(f"# random jitter estimate (model, from simulated sensitivities and device noise): "
          f"{result.rj_ps:.3f} ps rms")


def write_spectra(result, path):
    """One-sided phase noise by source, rad^2/Hz, for the plot."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["# corner", result.corner, "rj_ps", f"{result.rj_ps:.4f}"]
                        + [f"{name}={result.source_ps[name]:.4f}" for name in SOURCES])
        writer.writerow(["frequency_hz", *SOURCES, "total"])
        for index, frequency in enumerate(result.frequency):
            writer.writerow([f"{frequency:.6e}"] + [f"{result.spectra[name][index]:.6e}" for name in [*SOURCES, "total"]])


def main():
    environment = dict(os.environ)
    if "BUDGET_FIT" in environment:
        fit = Fit.from_json(Path(environment["BUDGET_FIT"]).read_text())
        print(f"# fit read from {environment['BUDGET_FIT']} ({fit.source})")
    else:
        from model.fit import measure
        fit = measure(environment)
        print(f"# fit measured at {fit.corner} ({fit.source})")
        (Path(environment["SIGNOFF_DIR"]) / "fit.json").write_text(fit.to_json())
    result = estimate(environment, fit)
    print(f"rj_ps = {result.rj_ps:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (noise_spectra.NoiseInputError, RuntimeError, KeyError, OSError, ValueError, TypeError) as error:
        print(f"budget failed: {error}", file=sys.stderr)
        sys.exit(1)
