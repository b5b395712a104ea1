"""The phase-domain model: filter update, ring surface, loop gain, step response, slips and fits."""

import dataclasses

import numpy as np
import pytest
from scipy.linalg import expm

from model import crossover, step_response, typical
from model import core
from model.filter import Filter, matrices
from model.fit import Fit
from model.loop import Loop, count_slips
from model.mash import triangle_fractions, words
from model.runs import triangle_fit
from model.benches import _temperature_fit


def test_filter_update_matches_the_matrix_exponential():
    fit = typical()
    a, b = matrices(*fit.filter)
    x0 = np.array([0.5, 0.62, 0.58])
    seconds, current = 0.7e-9, 100e-6
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = a * seconds
    augmented[:3, 3] = b * current * seconds
    expected = (expm(augmented) @ np.append(x0, 1.0))[:3]
    got = Filter(fit).step(x0, seconds, current)
    assert np.allclose(got, expected, rtol=0, atol=1e-12)


def test_pump_charge_is_kept_and_shared():
    fit = typical()
    c1, _, c2, _, c3 = fit.filter
    x = Filter(fit).step([0.5, 0.5, 0.5], 1e-9, 100e-6)
    charge = c1 * x[0] + c2 * x[1] + c3 * x[2]
    assert charge == pytest.approx(0.5 * (c1 + c2 + c3) + 100e-15, rel=1e-9)
    # long after, every node sits at the same voltage
    settled = Filter(fit).step(x, 1e-3, 0.0)
    assert np.allclose(settled, charge / (c1 + c2 + c3), atol=1e-9)


def test_preset_pulls_vctrl_to_vmid():
    fit = typical()
    loop = Loop(fit)
    x = Filter(fit).step([0.0, 0.0, 0.0], 20e-6, loop.params[core.PRESET_CURRENT], preset=True)
    assert np.allclose(x, fit.vmid, atol=1e-4)


def test_ring_surface_directions():
    loop = Loop(typical())
    base = loop.frequency(17, 16, 0.575)
    assert base == pytest.approx(2.9959e9, rel=1e-6)
    assert loop.frequency(18, 16, 0.575) < base
    assert loop.frequency(17, 17, 0.575) < base
    assert loop.frequency(17, 16, 0.625) == pytest.approx(base + 0.05 * 586e6, rel=1e-6)
    assert loop.frequency(17, 16, 0.575, temp=77.0) == pytest.approx(base * (1 - 50 * 2e-4), rel=1e-9)


def test_crossover_of_the_plan():
    fit = dataclasses.replace(typical(), gain_hz_per_v=[400e6] * 32, icp_up=100e-6, icp_down=100e-6)
    frequency, margin = crossover(fit)
    assert frequency == pytest.approx(1.54e6, rel=0.03)
    assert margin == pytest.approx(60, abs=2.5)
    doubled = dataclasses.replace(fit, icp_up=200e-6, icp_down=200e-6)
    assert crossover(doubled)[0] > 1.5 * frequency


def test_step_response_settles_with_the_right_sign():
    fit = typical()
    late = step_response(fit, 1e-9, 160, 17, 16)
    early = step_response(fit, -1e-9, 160, 17, 16)
    static = Loop(fit).static_error()
    assert late[0] == pytest.approx(static + 1e-9, abs=5e-12)
    assert early[0] == pytest.approx(static - 1e-9, abs=5e-12)
    assert abs(late[-1] - static) < 20e-12
    assert abs(early[-1] - static) < 20e-12
    # the loop bandwidth sets how fast: a quarter of the pump current is slower
    weak = step_response(dataclasses.replace(fit, icp_up=fit.icp_up / 4, icp_down=fit.icp_down / 4),
                         1e-9, 160, 17, 16)
    assert abs(weak[20]) > 2 * abs(late[20])


def test_step_response_with_the_modulator_averages_to_n():
    fit = typical()
    errors = step_response(fit, 0.0, 600, 17, 16, n=23.94)
    assert abs(np.mean(errors[300:])) < 0.2e-9
    assert 0.3e-9 < np.ptp(errors[300:]) < 3e-9


def test_modulator_mean_and_range():
    sequence = words(23.94, 20000) + 16
    assert sequence.min() >= 20 and sequence.max() <= 27
    assert np.mean(sequence) == pytest.approx(23.94, abs=1e-3)
    with pytest.raises(ValueError):
        words(30.5, 10)


def test_count_slips_both_ways():
    period = 8e-9
    k = np.arange(400)
    steady = k * period + 50e-12
    assert count_slips(steady, period) == 0
    late = steady.copy()
    late[200:] += period
    assert count_slips(late, period) == 1
    early = steady.copy()
    early[100:] -= period
    early[300:] -= period
    assert count_slips(early, period) == 2
    with pytest.raises(ValueError):
        count_slips([], period)


@pytest.mark.parametrize("depth", [0.004, 0.005])
def test_triangle_fit_reads_depth_and_mean(depth):
    n_int, fractions = triangle_fractions(24.0, depth, 4000, 8000)
    n = n_int + fractions / 2 ** 24
    freq = n * 125e6
    mean, found = triangle_fit(freq[::4], every=4)
    assert found == pytest.approx(depth, rel=2e-3)
    assert mean == pytest.approx(24 * 125e6 * (1 - depth / 2), rel=1e-5)
    with pytest.raises(ValueError):
        triangle_fit(freq[:100], every=4)


def test_temperature_fit_known_quadratic():
    temps = [-40.0, 27.0, 125.0]
    freqs = [3e9 * (1 + 1e-4 * (t - 125) - 2e-7 * (t - 125) ** 2) for t in temps]
    a1, a2 = _temperature_fit(temps, freqs, 125.0)
    assert a1 == pytest.approx(1e-4, rel=1e-6)
    assert a2 == pytest.approx(-2e-7, rel=1e-6)


def test_fit_rejects_garbled_figures():
    good = typical()
    with pytest.raises(ValueError):
        dataclasses.replace(good, gain_hz_per_v=[-1.0] * 32)
    with pytest.raises(ValueError):
        dataclasses.replace(good, band_hz=good.band_hz[:31])
    with pytest.raises(ValueError):
        dataclasses.replace(good, icp_down=0.0)
    with pytest.raises(ValueError):
        dataclasses.replace(good, fine_step=0.01)
    assert Fit.from_json(good.to_json()) == good


def _monitor_record(fit, depth, mean_hz, count_error=0, corr_scale=1.0):
    from model.harness import MON_CYCLES
    k = np.arange(0, MON_CYCLES + 4000, 4)
    phase = (k % 4000) / 4000
    g = 1 - 4 * np.abs(phase - 0.5)
    top = mean_hz / (1 - depth / 2)
    freq = top * (1 - depth * (1 - g) / 2)
    count = int(round(mean_hz * MON_CYCLES / (32 * fit.fref))) + count_error
    corr = int(round(corr_scale * depth * 1000 * count / 6))
    return {"time": list(k / fit.fref), "freq": list(freq), "mon_count": count, "mon_corr": corr,
            "mon_done_cycle": int(k[-1]) + 1}


def test_monitor_figures_known_readings():
    from model.runs import monitor_figures
    fit = typical()
    exact = monitor_figures(_monitor_record(fit, 0.005, 2.9925e9), fit)
    assert exact["true_depth"] == pytest.approx(0.005, rel=2e-3)
    assert abs(exact["freq_error_pct"]) < 1e-3
    assert abs(exact["depth_error_pp"]) < 2e-3
    # a monitor reading 0.75 of the depth, as quarter-period windows would, is off by 0.125 points
    short = monitor_figures(_monitor_record(fit, 0.005, 2.9925e9, corr_scale=0.75), fit)
    assert short["depth_error_pp"] == pytest.approx(-0.125, abs=2e-3)
    # one count in 1000 high reads 0.1 % high
    high = monitor_figures(_monitor_record(fit, 0.005, 2.9925e9, count_error=192), fit)
    assert high["freq_error_pct"] == pytest.approx(0.1, abs=2e-3)
    with pytest.raises(ValueError):
        monitor_figures({"mon_timeout": 1}, fit)


def test_ramp_figures_count_slips_and_flags_inside_the_ramp():
    from model.runs import ramp_figures, ramp_profile
    fit = typical()
    _, start, down = ramp_profile(fit)
    period = 1 / fit.fref
    cycles = int(round(down * fit.fref)) + 1000
    edges = np.arange(cycles) * period + 30e-12
    edges[int(start * fit.fref) + 5000:] += period
    times = np.arange(0, cycles, 16) / fit.fref
    record = {"div_edges": list(edges), "time": list(times), "locked": [1] * times.size,
              "fine": [16] * times.size, "vtune": [0.57] * times.size,
              "lost_events": [100, int(start * fit.fref) + 5010]}
    figures = ramp_figures(record, fit)
    assert figures["slips"] == 1
    assert figures["flags"] == 1
    record["locked"] = [0] * times.size
    with pytest.raises(ValueError):
        ramp_figures(record, fit)
