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


# correlated sources

def test_equal_sources_of_opposite_sign_cancel():
    power = ns.correlated_sum(np.array([1.0, -1.0]), np.ones((2, 2)))
    assert power == pytest.approx(0.0, abs=1e-15)


def test_four_coherent_stages_give_sixteen_times_one_stage():
    one = np.array([2e-9, 5e-9])
    stages = np.tile(one, (4, 1))
    coherent = ns.correlated_sum(stages, np.ones((4, 4)))
    independent = ns.correlated_sum(stages, np.eye(4))
    np.testing.assert_allclose(coherent, 16 * one ** 2)
    np.testing.assert_allclose(independent, 4 * one ** 2)


def test_partly_correlated_sum():
    # 1 + 4 + 2 * 0.5 * 1 * 2 in either order
    correlation = np.array([[1.0, 0.5], [0.5, 1.0]])
    assert ns.correlated_sum(np.array([1.0, 2.0]), correlation) == pytest.approx(7.0)
    assert ns.correlated_sum(np.array([2.0, 1.0]), correlation) == pytest.approx(7.0)
    assert ns.correlated_sum(np.array([1.0, -2.0]), correlation) == pytest.approx(3.0)


@pytest.mark.parametrize("amplitudes, correlation", [
    (np.array([1.0, 1.0]), np.array([[1.0, 0.5], [0.2, 1.0]])),   # not symmetric
    (np.array([1.0, 1.0]), np.array([[1.0, 1.5], [1.5, 1.0]])),   # outside [-1, 1]
    (np.array([1.0, 1.0]), np.array([[2.0, 0.0], [0.0, 2.0]])),   # no unit diagonal
    (np.array([1.0, np.nan]), np.eye(2)),                          # garbled
    (np.array([1.0, 1.0, 1.0]), np.eye(2)),                        # sizes differ
])
def test_bad_correlation_fails(amplitudes, correlation):
    with pytest.raises(ns.NoiseInputError):
        ns.correlated_sum(amplitudes, correlation)


def test_path_correlation_from_the_sum():
    first, second = np.array([4.0, 1.0]), np.array([1.0, 9.0])
    rho = np.array([-0.9, 0.3])
    total = first + second + 2 * rho * np.sqrt(first * second)
    np.testing.assert_allclose(ns.path_correlation(total, first, second), rho)
    np.testing.assert_allclose(ns.path_correlation(total, second, first), rho)


def test_inconsistent_path_densities_fail():
    with pytest.raises(ns.NoiseInputError):
        ns.path_correlation(np.array([20.0]), np.array([1.0]), np.array([1.0]))
    with pytest.raises(ns.NoiseInputError):
        ns.path_correlation(np.array([1.0]), np.array([0.0]), np.array([1.0]))
    with pytest.raises(ns.NoiseInputError):
        ns.path_correlation(np.array([1.0, 2.0]), np.array([1.0]), np.array([1.0]))


def test_frequency_noise_to_phase_noise():
    np.testing.assert_allclose(ns.frequency_to_phase(np.array([1e3, 1e6]), np.array([1e6, 1e6])), [1.0, 1e-6])
    with pytest.raises(ns.NoiseInputError):
        ns.frequency_to_phase(np.array([1e3]), np.array([-1.0]))


# partial sensitivities from the stepped run

NODES = ["nb", "nbc", "vb"]
PARTIALS = np.array([3e9, 1e8, -2e9])
# injection into each node (rows) moves every node (columns)
MOVES = np.array([[4e-3, 1e-3, 2e-3], [0.5e-3, 6e-3, 0.4e-3], [0.0, 0.0, 9e-3]])


def stepped_windows(partials=PARTIALS, moves=MOVES, drift=1e14):
    rest = np.array([0.7, 1.1, 1.8])
    plan = [(None, 0), ("nb", 1), ("nb", -1), ("nbc", 1), ("nbc", -1), ("vb", 1), ("vb", -1), (None, 0)]
    windows = []
    for index, (node, sign) in enumerate(plan):
        time = 8e-9 + 4e-9 * index
        volts = rest + (sign * moves[NODES.index(node)] if node else 0.0) + 1e5 * time
        frequency = 3e9 + drift * time + partials @ (volts - rest)
        windows.append({"node": node, "sign": sign, "time": time, "frequency": frequency,
                        "volts": dict(zip(NODES, volts))})
    return windows


def test_partials_from_stepped_windows():
    result = ns.bias_gains(stepped_windows(), NODES)
    np.testing.assert_allclose([result["gain"][node] for node in NODES], PARTIALS, rtol=1e-6)
    assert result["drift"] == pytest.approx(1e14 + PARTIALS.sum() * 1e5, rel=1e-6)
    assert result["response"]["vb"] == pytest.approx(PARTIALS @ MOVES[2], rel=1e-6)


def test_partials_do_not_depend_on_the_window_order():
    windows = stepped_windows()
    forward = ns.bias_gains(windows, NODES)["gain"]
    backward = ns.bias_gains(windows[::-1], NODES)["gain"]
    for node in NODES:
        assert backward[node] == pytest.approx(forward[node], rel=1e-9)


def test_partials_keep_their_signs():
    flipped = ns.bias_gains(stepped_windows(partials=-PARTIALS), NODES)["gain"]
    np.testing.assert_allclose([flipped[node] for node in NODES], -PARTIALS, rtol=1e-6)


def test_bad_stepped_windows_fail():
    windows = stepped_windows()
    with pytest.raises(ns.NoiseInputError):
        ns.bias_gains([window for window in windows if window["node"] is not None or window["time"] < 1e-8],
                      NODES)
    with pytest.raises(ns.NoiseInputError):
        ns.bias_gains([window for window in windows if not (window["node"] == "vb" and window["sign"] < 0)],
                      NODES)
    garbled = stepped_windows()
    garbled[3]["frequency"] = float("nan")
    with pytest.raises(ns.NoiseInputError):
        ns.bias_gains(garbled, NODES)
    same = MOVES.copy()
    same[1] = 2 * same[0]
    with pytest.raises(ns.NoiseInputError):
        ns.bias_gains(stepped_windows(moves=same), NODES)


def test_stepped_source_is_on_in_its_own_windows():
    line = noise_decks.step_source("nbc", "xring.nbc", 2e-6)
    assert line.startswith("iinjnbc 0 xring.nbc pwl(")
    values = [float(value) for value in line[line.index("(") + 1:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) >= 0)
    middles = noise_decks.STEP_START + (np.arange(len(noise_decks.STEP_PLAN)) + 0.5) * noise_decks.STEP_WINDOW
    expected = [2e-6 * sign if node == "nbc" else 0.0 for node, sign in noise_decks.STEP_PLAN]
    np.testing.assert_allclose(np.interp(middles, times, levels), expected)


def test_window_frequency_and_means():
    time = np.linspace(0, 4e-9, 40001)
    data = {"time": time, "p2": np.sin(2 * np.pi * 3.1e9 * time), "n2": np.zeros_like(time),
            "vb": 1.8 + 0.01 * np.sin(2 * np.pi * 6.2e9 * time)}
    frequency, volts, middle = noise_decks.window_figures(data, 0.5e-9, 3.9e-9, ["vb"])
    assert frequency == pytest.approx(3.1e9, rel=1e-6)
    assert volts["vb"] == pytest.approx(1.8, abs=1e-5)
    assert 0.5e-9 < middle < 3.9e-9
    with pytest.raises(SimulationOutputError):
        noise_decks.window_figures(data, 3.5e-9, 3.9e-9, ["vb"])


# kick phases

def test_kicks_spread_by_the_golden_ratio():
    period = 1 / 3e9
    phases = ((noise_decks.kick_times(period, start=0.0) / period) % 1.0)
    golden = (np.arange(noise_decks.KICKS) * (np.sqrt(5) - 1) / 2) % 1.0
    np.testing.assert_allclose(phases, golden, atol=1e-9)
    assert 20 <= noise_decks.KICKS <= 50
    narrowest, widest = ns.phase_gaps(phases)
    low, high = budget.KICK_GAPS
    assert low < narrowest * noise_decks.KICKS and widest * noise_decks.KICKS < high


def test_phase_gaps():
    assert ns.phase_gaps(np.array([0.0, 0.25, 0.5, 0.75])) == pytest.approx((0.25, 0.25))
    assert ns.phase_gaps(np.array([0.2, 0.1])) == pytest.approx((0.1, 0.9))
    assert ns.phase_gaps(np.array([0.1, 0.2])) == pytest.approx((0.1, 0.9))
    # a step of 0.118 a kick, as 3.5 cycles plus a golden fraction gave, clusters in threes
    narrowest, _ = ns.phase_gaps((np.arange(24) * 0.118) % 1.0)
    assert narrowest * 24 < budget.KICK_GAPS[0]
    with pytest.raises(ns.NoiseInputError):
        ns.phase_gaps(np.array([0.5]))
    with pytest.raises(ns.NoiseInputError):
        ns.phase_gaps(np.array([0.1, np.nan]))


# one .noise of a weighted sum

SUM_DECK = """* weighted sum of correlated nodes
vin in 0 dc 0 ac 1
r1 in a 1k
r2 a 0 1k
* a noiseless copy of a
ecopy b 0 a 0 1
{sum}
.control
noise v(out) vin dec 1 1e3 1e6
setplot previous
wrdata out.txt onoise_spectrum
.endc
.end
"""


def weighted_noise(tmp_path, terms):
    from sscg.spiceio import run_ngspice
    run_ngspice(tmp_path, "sum", SUM_DECK.format(sum="\n".join(noise_decks.weighted_sum("out", terms, "w"))))
    return noise_decks.read_noise(tmp_path / "out.txt")[1]


def test_one_noise_run_cancels_equal_paths_of_opposite_sign(tmp_path):
    one = weighted_noise(tmp_path, [("a", 2.0)])
    cancelled = weighted_noise(tmp_path, [("a", 2.0), ("b", -2.0)])
    together = weighted_noise(tmp_path, [("a", 2.0), ("b", 2.0)])
    # two 1 kOhm in parallel at 300 K, through a gain of 2
    np.testing.assert_allclose(one, 4 * 1.380649e-23 * 300.15 * 500 * 4, rtol=0.01)
    assert np.all(cancelled < 1e-9 * one)
    np.testing.assert_allclose(together, 4 * one, rtol=1e-6)


def test_four_coherent_terms_in_one_noise_run(tmp_path):
    one = weighted_noise(tmp_path, [("a", 1.0)])
    four = weighted_noise(tmp_path, [("a", 1.0), ("b", 1.0), ("a", 1.0), ("b", 1.0)])
    np.testing.assert_allclose(four, 16 * one, rtol=1e-6)


def test_shared_bias_paths_of_opposite_sign_combine_in_amplitude():
    frequency = np.geomspace(1e3, 1e9, 61)
    tail, varactor = 3e4 / np.sqrt(frequency) + 10.0, 2e4 / np.sqrt(frequency) + 5.0
    shared = {"shared": (frequency, (tail - varactor) ** 2), "shared_tail": (frequency, tail ** 2),
              "shared_varactor": (frequency, varactor ** 2)}
    gain = loop_gain(budget.GRID)
    together, paths, correlation = budget.shared_noise(budget.GRID, shared, gain)
    at = np.interp(np.log(budget.GRID), np.log(frequency), tail - varactor)
    np.testing.assert_allclose(together, at ** 2 / budget.GRID ** 2 * ns.high_pass(gain), rtol=1e-2)
    np.testing.assert_allclose(correlation, -1.0, atol=1e-3)
    assert np.all(paths["tail"] > together) and np.all(paths["varactor"] > together)


def test_shared_bias_that_misses_the_band_fails():
    frequency = np.geomspace(1e5, 1e9, 41)
    shared = {name: (frequency, np.ones_like(frequency)) for name in ("shared", "shared_tail", "shared_varactor")}
    with pytest.raises(ns.NoiseInputError):
        budget.shared_noise(budget.GRID, shared, loop_gain(budget.GRID))


def synthetic_runs(shared_level=1e4):
    """Decks' results with flat spectra, a sinusoidal ISF and the shared paths cancelling to `shared_level`."""
    period = 1 / 3e9
    kicks = noise_decks.kick_times(period, start=5 * period)
    rising, falling = synthetic_run(lambda phase: 1e13 * np.sin(2 * np.pi * phase), kicks, 1e-15, period)
    frequency = np.geomspace(1e3, 2e10, 104)
    flat = np.ones_like(frequency)
    shared = {"shared": (frequency, shared_level * flat), "shared_tail": (frequency, 4 * shared_level * flat),
              "shared_varactor": (frequency, 2 * shared_level * flat)}
    return {"kicks": (kicks, rising, falling), "vtune": 0.575,
            "pump": ((frequency, 1e-24 * flat), {"pump_up": 64e-6, "pump_down": 63e-6}),
            "filter": (frequency, 1e-17 * flat), "shared": shared, "steps": stepped_windows(),
            "nodes": [(frequency, 1e-22 * flat)] * 10, "node_weights": [(1e12, -1e12)] * 10}


def test_budget_prints_the_shared_bias_as_one_source(capsys):
    fit = typical()
    band = fit.nearest_band()
    result = budget.combine(fit, band, synthetic_runs())
    gain = open_loop(fit, budget.GRID, band, 24.0)
    expected = 1e12 * ns.integrated_jitter(budget.GRID, 1e4 / budget.GRID ** 2 * ns.high_pass(gain), 3e9)
    assert result.source_ps["bias"] == pytest.approx(expected, rel=1e-3)
    assert result.figures["bias_tail_alone_ps"] == pytest.approx(2 * expected, rel=1e-3)
    assert result.figures["bias_correlation_10khz"] == pytest.approx((1 - 4 - 2) / (2 * np.sqrt(8)), rel=1e-6)
    assert result.figures["gain_vb_mhz_per_v"] == pytest.approx(PARTIALS[2] / 1e6, rel=1e-6)
    quieter = budget.combine(fit, band, synthetic_runs(shared_level=2.5e3))
    assert quieter.source_ps["bias"] == pytest.approx(expected / 2, rel=1e-3)
    assert quieter.source_ps["ring"] == pytest.approx(result.source_ps["ring"], rel=1e-9)
    result.figures["cpu_s"] = 0.0
    budget.report(result)
    printed = capsys.readouterr().out
    assert f"rj_bias_ps = {result.source_ps['bias']:.4f}" in printed
    assert "rj_bias_share_pct = " in printed and "rj_varactor" not in printed
    assert "estimate from simulated sensitivities and device noise" in printed


def test_budget_with_bunched_kicks_fails():
    runs = synthetic_runs()
    period = 1 / 3e9
    # 3.5 cycles plus a golden fraction: the phase advances 0.118 a kick
    kicks = 5 * period + np.array([3.5 * k + (k * 0.618034) % 1 for k in range(24)]) * period
    rising, falling = synthetic_run(lambda phase: 1e13 * np.sin(2 * np.pi * phase), kicks, 1e-15, period)
    runs["kicks"] = (kicks, rising, falling)
    fit = typical()
    with pytest.raises(ns.NoiseInputError):
        budget.combine(fit, fit.nearest_band(), runs)


def test_decks_run_at_the_lock_point_with_its_local_gain():
    # band 17 at 2.95 GHz at vmid with f = f0 + 600 MHz/V dv - 400 MHz/V^2 dv^2: 3.0 GHz at
    # dv = 0.0877 V, where the slope is 600 - 800 * 0.0877 = 529.8 MHz/V
    levels = [0.35, 0.40, 0.45, 0.50, 0.575, 0.625, 0.675, 0.725, 0.80]
    fit = typical()
    bands = list(fit.band_hz)
    bands[17] = 2.95e9
    curve = [2.95e9 + 600e6 * (v - 0.575) - 400e6 * (v - 0.575) ** 2 for v in levels]
    gains = list(fit.gain_hz_per_v)
    gains[17] = 600e6
    fit = dataclasses.replace(fit, band_hz=bands, gain_hz_per_v=gains, tune_v=levels, tune_hz={"17": curve})
    vtune, kvco = budget.lock(fit, 17)
    dv = (600e6 - np.sqrt(600e6 ** 2 - 4 * 400e6 * 50e6)) / (2 * 400e6)
    assert vtune == pytest.approx(0.575 + dv, abs=1e-4)
    assert kvco == pytest.approx(600e6 - 800e6 * dv, rel=2e-3)


def test_kicks_placed_on_the_crossings_of_a_drifting_ring():
    # a period that grows by 0.1 % over the run: each kick keeps its phase in its own cycle
    period = 333e-12
    spans = period * (1 + 1e-3 * np.arange(200) / 200)
    rising = 1e-9 + np.concatenate(([0.0], np.cumsum(spans)))
    times = noise_decks.kick_times(period, start=2e-9, rising=rising)
    cycle = np.searchsorted(rising, times, side="right") - 1
    phases = (times - rising[cycle]) / (rising[cycle + 1] - rising[cycle])
    assert np.allclose(phases, (np.arange(noise_decks.KICKS) * noise_decks.GOLDEN) % 1.0)
    assert np.all(np.diff(cycle) == noise_decks.KICK_CYCLES)
    # by the first period alone, the last kick lands 0.04 of a cycle away
    by_period = noise_decks.kick_times(period, start=rising[cycle[0]])
    assert abs(by_period[-1] - times[-1]) > 0.03 * period


def test_kick_placement_needs_enough_crossings():
    rising = 1e-9 + 333e-12 * np.arange(60)
    with pytest.raises(SimulationOutputError):
        noise_decks.kick_times(333e-12, start=2e-9, rising=rising)
