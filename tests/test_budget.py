import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

from model import budget, noise_decks
from model.analysis import open_loop
from model.fit import typical
from model import noise_spectra as ns
from sscg.spiceio import SimulationOutputError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import plot_phase_noise  # noqa: E402

# integration

def test_flat_spectrum_integrates_to_its_area():
    frequency = np.geomspace(1e4, 1e8, 200)
    density = np.full_like(frequency, 1e-12)
    carrier = 3e9
    expected = np.sqrt(1e-12 * (62.5e6 - 100e3)) / (2 * np.pi * carrier)
    assert ns.integrated_jitter(frequency, density, carrier) == pytest.approx(expected, rel=1e-6)


def test_band_edges_are_respected():
    frequency = np.geomspace(1e4, 1e8, 200)
    density = np.where(frequency < 1e6, 1e-10, 1e-14)
    whole = ns.integrated_jitter(frequency, density, 3e9)
    upper = ns.integrated_jitter(frequency, density, 3e9, low=2e6)
    assert upper == pytest.approx(np.sqrt(1e-14 * (62.5e6 - 2e6)) / (2 * np.pi * 3e9), rel=1e-3)
    assert whole > 5 * upper


def test_one_over_f_squared_spectrum():
    frequency = np.geomspace(1e4, 1e8, 300)
    density = 1.0 / frequency ** 2
    expected = np.sqrt(1 / 100e3 - 1 / 62.5e6) / (2 * np.pi * 3e9)
    assert ns.integrated_jitter(frequency, density, 3e9) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("frequency, density", [
    (np.geomspace(1e6, 1e8, 50), np.ones(50)),          # starts above the band
    (np.geomspace(1e4, 1e8, 50), np.ones(49)),          # lengths differ
    (np.geomspace(1e4, 1e8, 50), np.full(50, np.nan)),  # garbled
    (np.geomspace(1e4, 1e8, 50), -np.ones(50)),         # negative density
    (np.array([]), np.array([])),                       # missing
])
def test_bad_spectrum_fails(frequency, density):
    with pytest.raises(ns.NoiseInputError):
        ns.integrated_jitter(frequency, density, 3e9)


# loop shaping

def loop_gain(frequency, kvco=None):
    fit = typical()
    if kvco is not None:
        fit = dataclasses.replace(fit, gain_hz_per_v=[kvco] * len(fit.gain_hz_per_v))
    return open_loop(fit, frequency, fit.nearest_band(), 24.0)


def test_shaping_at_dc_and_far_above_the_bandwidth():
    low, high = np.array([1e2]), np.array([1e9])
    assert ns.low_pass(loop_gain(low))[0] == pytest.approx(1.0, abs=1e-6)
    assert ns.high_pass(loop_gain(low))[0] < 1e-6
    assert ns.low_pass(loop_gain(high))[0] < 1e-4
    assert ns.high_pass(loop_gain(high))[0] == pytest.approx(1.0, abs=1e-3)


def test_pump_noise_at_dc_is_referred_through_n_and_the_pump_gain():
    frequency = np.array([1e2])
    current = np.array([1e-22])
    output = ns.pump_to_output(frequency, current, 100e-6, 24, loop_gain(frequency))
    assert output[0] == pytest.approx(1e-22 * (2 * np.pi * 24 / 100e-6) ** 2, rel=1e-5)


def test_tune_noise_far_above_the_bandwidth_is_the_free_ring_fm():
    frequency = np.array([1e9])
    output = ns.tune_to_output(frequency, np.array([1e-16]), 400e6, loop_gain(frequency))
    assert output[0] == pytest.approx(1e-16 * (400e6 / 1e9) ** 2, rel=2e-3)


def test_higher_kvco_widens_the_loop():
    frequency = np.array([20e6])
    assert ns.low_pass(loop_gain(frequency, 600e6))[0] > ns.low_pass(loop_gain(frequency, 300e6))[0]


def test_bad_loop_figures_fail():
    with pytest.raises(ns.NoiseInputError):
        ns.pump_to_output(np.array([1e6]), np.array([np.nan]), 100e-6, 24, loop_gain(np.array([1e6])))
    with pytest.raises(ns.NoiseInputError):
        ns.tune_to_output(np.array([0.0]), np.array([1e-16]), 400e6, loop_gain(np.array([1e6])))


# modulator

def test_mash_spectrum_at_a_sixth_of_the_reference():
    # 2 sin(pi/6) = 1, so the shaping drops out
    reference = 125e6
    value = ns.mash_phase_noise(np.array([reference / 6]), reference)[0]
    assert value == pytest.approx((2 * np.pi) ** 2 / (6 * reference), rel=1e-9)


def test_mash_spectrum_rises_40_db_a_decade_for_third_order():
    low, high = ns.mash_phase_noise(np.array([1e5, 1e6]), 125e6)
    assert 10 * np.log10(high / low) == pytest.approx(40, abs=0.01)


def test_mash_bad_reference_fails():
    with pytest.raises(ns.NoiseInputError):
        ns.mash_phase_noise(np.array([1e6]), 0.0)


# pump duty

def test_pump_duty_scales_white_by_duty_and_flicker_by_its_square():
    assert ns.pump_average_noise(np.array([4.0]), np.array([0.0]), 0.25)[0] == pytest.approx(1.0)
    assert ns.pump_average_noise(np.array([0.0]), np.array([16.0]), 0.25)[0] == pytest.approx(1.0)
    with pytest.raises(ns.NoiseInputError):
        ns.pump_average_noise(np.array([1.0]), np.array([0.0]), 0.0)


def test_split_flicker():
    frequency = np.geomspace(1e3, 1e9, 61)
    density = 2e-22 + 3e-18 / frequency
    white, flicker = ns.split_flicker(frequency, density, 1e3, 1e9)
    assert white == pytest.approx(2e-22, rel=1e-3)
    assert flicker == pytest.approx(3e-18, rel=1e-3)


# impulse sensitivity from synthetic kicks

def synthetic_run(sensitivity, kicks, charge, period=1 / 3e9, drift=0.0, cycles=200):
    """Crossings of a clock whose phase steps by sensitivity(phase) * charge at each kick."""
    half = np.arange(2 * cycles) * period / 2
    times = half + drift * half ** 2
    for kick in kicks:
        last = times[0::2][times[0::2] <= kick][-1]
        shift = sensitivity((kick - last) / period) * charge
        times = np.where(times > kick, times - shift / (2 * np.pi) * period, times)
    return times[0::2], times[1::2]


def test_isf_from_synthetic_kicks():
    period = 1 / 3e9
    isf = lambda phase: 2e12 * np.sin(2 * np.pi * phase) + 5e11 * np.cos(6 * np.pi * phase)  # noqa: E731
    kicks = np.array([(5 + 4 * k + (k * 0.618) % 1) * period for k in range(32)])
    rising, falling = synthetic_run(isf, kicks, 1e-15, period)
    phases, shifts, measured = ns.kick_sensitivity(rising, falling, kicks, 1e-15)
    assert measured == pytest.approx(period, rel=1e-6)
    np.testing.assert_allclose(shifts, isf(phases), rtol=1e-6, atol=1e6)
    grid = np.arange(7) / 7 + 0.05
    np.testing.assert_allclose(ns.periodic_interpolation(phases, shifts, grid), isf(grid), rtol=0.05, atol=1e11)


def test_isf_sign_follows_the_charge():
    period = 1 / 3e9
    isf = lambda phase: 2e12 * np.sin(2 * np.pi * phase)  # noqa: E731
    kicks = np.array([(5 + 4 * k + (k * 0.618) % 1) * period for k in range(16)])
    rising, falling = synthetic_run(isf, kicks, 1e-15, period)
    _, positive, _ = ns.kick_sensitivity(rising, falling, kicks, 1e-15)
    _, negative, _ = ns.kick_sensitivity(rising, falling, kicks, -1e-15)
    np.testing.assert_allclose(positive, -negative)


def test_isf_ignores_a_slow_drift():
    period = 1 / 3e9
    isf = lambda phase: 1e12 * np.cos(2 * np.pi * phase)  # noqa: E731
    kicks = np.array([(5 + 4 * k + (k * 0.618) % 1) * period for k in range(24)])
    rising, falling = synthetic_run(isf, kicks, 1e-15, period, drift=2e2)
    phases, shifts, _ = ns.kick_sensitivity(rising, falling, kicks, 1e-15)
    np.testing.assert_allclose(shifts, isf(phases), atol=2e10)


def test_isf_bad_inputs_fail():
    period = 1 / 3e9
    kicks = np.array([(5 + 4 * k) * period for k in range(8)])
    rising, falling = synthetic_run(lambda phase: 1e12, kicks, 1e-15, period)
    with pytest.raises(ns.NoiseInputError):
        ns.kick_sensitivity(rising, falling, kicks, 0.0)
    with pytest.raises(ns.NoiseInputError):
        ns.kick_sensitivity(rising[:3], falling[:3], kicks, 1e-15)
    with pytest.raises(ns.NoiseInputError):
        ns.kick_sensitivity(rising, falling, kicks[::-1], 1e-15)
    with pytest.raises(ns.NoiseInputError):
        ns.kick_sensitivity(rising, np.sort(np.append(falling, falling[5] + period / 100)), kicks, 1e-15)
    crowded = np.array([5 * period, 5.2 * period])
    with pytest.raises(ns.NoiseInputError):
        ns.kick_sensitivity(rising, falling, crowded, 1e-15)


# Hajimiri's formula

def test_ring_white_noise_from_a_sinusoidal_isf():
    # h = a sin(2 pi phase) on p and -a sin on n with independent white noise s
    # on each node: the effective density is 2 a^2 s sin^2, whose cycle mean
    # is a^2 s, so S_phi = stages a^2 s / omega^2
    a, s, stages = 3e12, 1e-22, 4
    points = np.arange(16) / 16
    phases = np.arange(32) / 32
    weights = ns.harmonic_weights(phases, a * np.sin(2 * np.pi * phases))
    assert weights[1] == pytest.approx(1.0, abs=1e-9)
    levels = np.zeros((16, weights.size))
    levels[:, 1] = 2 * a ** 2 * s * np.sin(2 * np.pi * points) ** 2
    density, white, coherent = ns.ring_phase_noise(np.array([1e6]), weights, levels, np.zeros(16), stages)
    assert white == pytest.approx(a ** 2 * s, rel=1e-9)
    assert density[0] == pytest.approx(stages * a ** 2 * s / (2 * np.pi * 1e6) ** 2, rel=1e-9)
    assert coherent == 0.0


def test_ring_flicker_term_keeps_the_sign():
    # signed amplitudes 2, 0, 2, 0 have a mean of 1; both sides correlated give (2 * 1)^2
    levels = np.zeros((4, 2))
    density, _, coherent = ns.ring_phase_noise(np.array([1e3]), np.array([0.0, 1.0]), levels,
                                               np.array([2.0, 0.0, 2.0, 0.0]), 2)
    assert coherent == pytest.approx(4.0)
    assert density[0] == pytest.approx(2 * 4.0 / 1e3 / (2 * np.pi * 1e3) ** 2)
    _, _, cancelled = ns.ring_phase_noise(np.array([1e3]), np.array([0.0, 1.0]), levels,
                                          np.array([2.0, -2.0, 2.0, -2.0]), 2)
    assert cancelled == pytest.approx(0.0)


def test_harmonic_weights_of_a_square_wave():
    phases = (np.arange(64) + 0.5) / 64
    weights = ns.harmonic_weights(phases, np.sign(np.sin(2 * np.pi * phases)))
    assert weights[0] == pytest.approx(0.0, abs=1e-9)
    assert weights[3] / weights[1] == pytest.approx(1 / 9, rel=0.05)


def test_ring_bad_inputs_fail():
    with pytest.raises(ns.NoiseInputError):
        ns.ring_phase_noise(np.array([1e6]), np.array([0.0, 1.0]), np.full((4, 2), np.nan), np.zeros(4), 4)
    with pytest.raises(ns.NoiseInputError):
        ns.ring_phase_noise(np.array([1e6]), np.array([0.0, 1.0]), np.zeros((4, 2)), np.zeros(3), 4)
    with pytest.raises(ns.NoiseInputError):
        ns.ring_phase_noise(np.array([1e6]), np.array([0.0, 1.0]), -np.ones((4, 2)), np.zeros(4), 4)
    with pytest.raises(ns.NoiseInputError):
        ns.harmonic_weights(np.arange(4) / 4, np.ones(4))


# inputs of the budget and its plot

CASES = Path(__file__).resolve().parent / "cases"


def test_noise_file_is_read_as_a_density_squared():
    frequency, density = noise_decks.read_noise(CASES / "budget_noise.txt")
    np.testing.assert_allclose(frequency, [1e3, 1e4, 1e5])
    np.testing.assert_allclose(density, [4e-18, 1e-18, 1e-18])


@pytest.mark.parametrize("name", ["budget_noise_garbled.txt", "no_such_file.txt"])
def test_garbled_or_missing_noise_file_fails(name):
    with pytest.raises(SimulationOutputError):
        noise_decks.read_noise(CASES / name)


def test_spectrum_that_misses_the_band_fails():
    with pytest.raises(ns.NoiseInputError):
        budget.interpolate(np.array([1e5, 1e7]), np.array([1.0, 1.0]), budget.GRID)


def test_estimate_needs_a_fit():
    with pytest.raises(TypeError):
        budget.estimate({}, {"kvco": 400e6})


def test_pump_noise_is_gated_by_the_reset_pulse():
    frequency = np.geomspace(1e3, 1e9, 61)
    on = 1e-22 + 1e-17 / frequency
    averaged = budget.pump_noise(np.array([1e6]), (frequency, on), 0.05)
    white = 1e-22 + 1e-17 / budget.BASEBAND
    expected = 0.05 * white + 0.05 ** 2 * (1e-22 + 1e-17 / 1e6 - white)
    assert averaged[0] == pytest.approx(expected, rel=1e-3)


def test_plot_reads_the_budget_table():
    corner, rj, frequency, spectra = plot_phase_noise.read(CASES / "budget_phase_noise.csv")
    assert (corner, rj) == ("tt", 1.0)
    np.testing.assert_allclose(spectra["total"], [2e-10, 2e-16])


def test_plot_rejects_a_garbled_table():
    with pytest.raises(ValueError):
        plot_phase_noise.read(CASES / "budget_phase_noise_garbled.csv")


def test_netlist_without_the_ring_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cp up upb dn dnb en out ibias vdd vss\n.ends cp\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    with pytest.raises(SimulationOutputError):
        noise_decks.Simulator(tmp_path / "run", header, netlist)


def test_ring_with_an_unknown_port_fails():
    with pytest.raises(SimulationOutputError):
        noise_decks.ring_lines(["vtune", "vref", "trim", "vcc", "vdd", "vss"])
    lines = noise_decks.ring_lines(["vtune", "vref", "p1", "ibias", "vcc", "vdd", "vss"], followers=False)
    assert lines == ["xring vtune vmid p1 i_ring vcc vdd 0 ring"]
