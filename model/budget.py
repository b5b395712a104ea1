"""Random-jitter budget of the loop: pump, filter, varactor bias, ring and modulator noise.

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
SOURCES = ["pump", "filter", "varactor", "ring", "modulator"]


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


def ring_noise(frequency, carrier, kicks, nodes, node_weights):
    """Free-running phase noise of the ring and its sensitivity figures."""
    times, rising, falling = kicks
    phases, shifts, period = noise_spectra.kick_sensitivity(rising, falling, times, noise_decks.KICK_CHARGE,
                                                            settle=KICK_SETTLE)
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
        phases, shifts, _ = noise_spectra.kick_sensitivity(rising, falling, times, noise_decks.KICK_CHARGE,
                                                           settle=KICK_SETTLE)
        return lambda phase: noise_spectra.periodic_interpolation(phases, shifts, phase)

    runs = noise_decks.run_all(simulator, band, 1 / fit.band_hz[band], fit.vmid, isf)
    result = combine(fit, band, runs)
    result.figures["cpu_s"] = simulator.cpu_seconds() - cpu_before + time.process_time() - start
    report(result)
    write_spectra(result, folder / "phase_noise.csv")
    return result


def combine(fit, band, runs):
    """Each source's closed-loop phase noise and jitter from the decks' results."""
    kvco = fit.kvco(band)
    carrier = DIVIDE * fit.fref
    duty = fit.reset_s * fit.fref
    frequency = GRID
    gain = loop_gain(fit, band, frequency)
    pump_spectrum, pump_currents = runs["pump"]

    free_ring, ring_figures = ring_noise(frequency, carrier, runs["kicks"], runs["nodes"], runs["node_weights"])
    spectra = {
        "pump": noise_spectra.pump_to_output(frequency, pump_noise(frequency, pump_spectrum, duty),
                                             fit.icp, DIVIDE, gain),
        "filter": noise_spectra.tune_to_output(frequency, interpolate(*runs["filter"], frequency), kvco, gain),
        "varactor": noise_spectra.tune_to_output(frequency, interpolate(*runs["varactor"], frequency), kvco, gain),
        "ring": free_ring * noise_spectra.high_pass(gain),
        "modulator": noise_spectra.mash_phase_noise(frequency, fit.fref) * noise_spectra.low_pass(gain),
    }
    spectra["total"] = sum(spectra[name] for name in SOURCES)
    source_ps = {name: 1e12 * noise_spectra.integrated_jitter(frequency, spectra[name], carrier, LOW, HIGH)
                 for name in SOURCES}
    rj = float(np.sqrt(sum(value ** 2 for value in source_ps.values())))

    bandwidth, margin = crossover(fit, band, DIVIDE)
    figures = {"band": band, "kvco_mhz_per_v": kvco / 1e6, "icp_ua": fit.icp * 1e6,
               "pump_up_ua": pump_currents["pump_up"] * 1e6, "pump_down_ua": pump_currents["pump_down"] * 1e6,
               "pump_duty_pct": 100 * duty, "bandwidth_mhz": bandwidth / 1e6, "phase_margin_deg": margin,
               "vtune_kicks_v": runs["vtune"], **ring_figures}
    return Result(rj, fit.corner, source_ps, frequency, spectra, figures)


def rj_ps(fit, environment):
    """The random-jitter figure alone, for the model bench."""
    return estimate(environment, fit).rj_ps


def report(result):
    figures = result.figures
    print(f"# noise budget at {result.corner}: an estimate from simulated sensitivities and device noise "
          f"(.noise at operating points, impulse sensitivity from charge kicks), {LOW / 1e3:g} kHz to "
          f"{HIGH / 1e6:g} MHz, spread off")
    print(f"# loop: band {figures['band']}, Kvco {figures['kvco_mhz_per_v']:.1f} MHz/V, Icp {figures['icp_ua']:.2f} uA "
          f"(held-output op: up {figures['pump_up_ua']:.2f}, down {figures['pump_down_ua']:.2f}), "
          f"bandwidth {figures['bandwidth_mhz']:.3f} MHz, margin {figures['phase_margin_deg']:.1f} deg")
    shares = result.shares()
    for name in SOURCES:
        print(f"rj_{name}_ps = {result.source_ps[name]:.4f}")
        print(f"rj_{name}_share_pct = {shares[name]:.2f}")
    for name in ("isf_rms_rad_per_fc", "isf_dc_rad_per_fc", "isf_first_harmonic_pct", "ring_kick_period_ps",
                 "ring_flicker_corner_khz", "ring_white_l_1mhz_dbc", "pump_duty_pct", "vtune_kicks_v"):
        print(f"budget_{name} = {figures[name]:.5g}")
    for offset, name in ((100e3, "100khz"), (1e6, "1mhz"), (10e6, "10mhz")):
        index = int(np.argmin(np.abs(result.frequency - offset)))
        level = 10 * np.log10(result.spectra["total"][index] / 2)
        print(f"budget_l_{name}_dbc = {level:.2f}")
    print(f"budget_cpu_s = {figures['cpu_s']:.0f}")
    print(f"# random jitter estimate (model): {result.rj_ps:.3f} ps rms")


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
