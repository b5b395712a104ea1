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
from sscg.spiceio import SimulationOutputError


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
              "fine": [16] * times.size, "vtune": [0.57] * times.size, "band": [17] * times.size,
              "temp": [27.0] * times.size, "lost_events": [100, int(start * fit.fref) + 5010]}
    figures = ramp_figures(record, fit)
    assert figures["loop_gain"]["kvco"] == pytest.approx((586e6, 586e6))
    assert figures["slips"] == 1
    assert figures["flags"] == 1
    assert figures["window_exits"] == 0
    assert figures["unlocks"] == 1
    # a loop that never locked fails the ramp even without a slip
    record["locked"] = [0] * times.size
    record["div_edges"] = list(np.arange(cycles) * period + 30e-12)
    record["lost_events"] = []
    figures = ramp_figures(record, fit)
    assert figures["slips"] == 0 and figures["locked_at_start"] == 0
    assert figures["unlocks"] == 1
    assert figures["loop_gain"] is None
    # vtune held above the window through the ramp counts as one exit
    record["locked"] = [1] * times.size
    record["vtune"] = [0.57] * times.size
    inside = times >= start + 1000 * period
    record["vtune"] = list(np.where(inside, 0.72, 0.57))
    figures = ramp_figures(record, fit)
    assert figures["window_exits"] == 1 and figures["unlocks"] == 1


def test_crossover_range_follows_the_gain_over_a_ramp():
    from model.analysis import crossover
    from model.runs import crossover_range, ring_gains
    fit = typical()
    # band 17 runs 586 MHz/V at mid code and 27 C; four codes up and 50 K hotter scale it
    record = {"band": [17, 17, 17, 18], "fine": [16, 20, 16, 16], "vtune": [0.57, 0.60, 0.50, 0.57],
              "temp": [27.0, 27.0, 77.0, 27.0]}
    gains = ring_gains(record, fit, [True, True, True, False])
    assert gains == pytest.approx([586e6, 586e6 * (1 - 0.0065) ** 4, 586e6 * (1 - 50 * 2e-4)], rel=1e-6)
    found = crossover_range([700e6, 350e6, 500e6], fit)
    assert found["kvco"] == (350e6, 700e6)
    assert found["low"] == pytest.approx(crossover(fit, kvco=350e6))
    assert found["high"] == pytest.approx(crossover(fit, kvco=700e6))
    assert found["low"][0] < found["high"][0]
    assert crossover_range([350e6, 700e6], fit)["low"] == found["low"]
    with pytest.raises(ValueError):
        crossover_range([500e6, 0.0], fit)
    with pytest.raises(ValueError):
        crossover_range([], fit)
    with pytest.raises(ValueError):
        ring_gains({key: value for key, value in record.items() if key != "temp"}, fit, [True] * 4)
    with pytest.raises(ValueError):
        ring_gains(record, fit, [False] * 4)


def test_window_exits_count_only_long_excursions():
    from model.runs import WINDOW_EXIT_CYCLES, window_exits
    period = 8e-9
    cycles = np.arange(0, 20000, 16)
    times = cycles * period
    vtune = np.full(times.size, 0.575)
    # a drift-tracking step: 100 cycles above, then back
    vtune[(cycles >= 1000) & (cycles < 1100)] = 0.705
    assert window_exits(times, vtune, 0.45, 0.70, period) == 0
    # one long stay below and one long stay above
    low = vtune.copy()
    low[(cycles >= 5000) & (cycles < 5000 + 2 * WINDOW_EXIT_CYCLES)] = 0.44
    assert window_exits(times, low, 0.45, 0.70, period) == 1
    both = low.copy()
    both[cycles >= 15000] = 0.71
    assert window_exits(times, both, 0.45, 0.70, period) == 2
    with pytest.raises(ValueError):
        window_exits(times, vtune[:-1], 0.45, 0.70, period)
    with pytest.raises(ValueError):
        window_exits(times, np.full(times.size, np.nan), 0.45, 0.70, period)


# a measured-looking ring: f = f_vmid + 600 MHz/V (v - vmid) - 400 MHz/V^2 (v - vmid)^2
LEVELS = [0.35, 0.40, 0.45, 0.50, 0.575, 0.625, 0.675, 0.725, 0.80]


def bent(f_vmid, v):
    dv = np.asarray(v) - 0.575
    return f_vmid + 600e6 * dv - 400e6 * dv ** 2


def curved_fit(bands=(16, 17, 18)):
    fit = typical()
    curves = {str(band): [float(bent(fit.band_hz[band], v)) for v in LEVELS] for band in bands}
    gains = [600e6 * (f / fit.band_hz[17]) ** 2 for f in fit.band_hz]
    return dataclasses.replace(fit, tune_v=LEVELS, tune_hz=curves, gain_hz_per_v=gains)


def test_curve_gain_lock_point_and_clamp():
    fit = curved_fit()
    base = fit.band_hz[17]
    assert fit.gain_at(17, 0.45) == pytest.approx(700e6, rel=1e-3)
    assert fit.gain_at(17, 0.575) == pytest.approx(600e6, rel=1e-3)
    assert fit.gain_at(17, 0.70) == pytest.approx(500e6, rel=1e-3)
    assert fit.ring_hz(17, 0.70) == pytest.approx(bent(base, 0.70), rel=1e-7)
    # held outside the measured range, with no gain there
    assert fit.ring_hz(17, 0.95) == pytest.approx(bent(base, 0.80), rel=1e-9)
    assert fit.ring_hz(17, 0.20) == pytest.approx(bent(base, 0.35), rel=1e-9)
    assert fit.gain_at(17, 0.95) == 0.0 and fit.gain_at(17, 0.30) == 0.0
    # the lock point of 3.0 GHz and the gain there
    lock = fit.lock_point(17)
    assert bent(base, lock) == pytest.approx(3.0e9, rel=1e-9)
    assert fit.kvco(17) == pytest.approx(600e6 - 800e6 * (lock - 0.575), rel=1e-3)
    assert fit.lock_point(17, 4e9) == 0.80 and fit.lock_point(17, 2e9) == 0.35
    assert Fit.from_json(fit.to_json()) == fit


def test_curve_shapes_the_other_bands_and_scales_with_the_gain():
    fit = curved_fit(bands=(17,))
    # band 20 takes band 17's shape, through its own frequency at vmid and its gain there
    assert fit.shape_band(20) == 17
    assert fit.gain_at(20, 0.575) == pytest.approx(fit.gain_hz_per_v[20], rel=1e-3)
    assert fit.gain_at(20, 0.70) / fit.gain_at(20, 0.575) == pytest.approx(500 / 600, rel=2e-3)
    steeper = dataclasses.replace(fit, gain_hz_per_v=[1.3 * gain for gain in fit.gain_hz_per_v])
    assert steeper.gain_at(17, 0.70) == pytest.approx(1.3 * fit.gain_at(17, 0.70), rel=1e-9)


def test_model_ring_follows_the_curve():
    fit = curved_fit()
    loop = Loop(fit)
    for v in (0.36, 0.45, 0.5385, 0.70, 0.79):
        assert loop.frequency(17, 16, v) == pytest.approx(fit.ring_hz(17, v), rel=2e-7)
        assert loop.gain(17, 16, v) == pytest.approx(fit.gain_at(17, v), rel=5e-3)
    assert loop.frequency(17, 16, 0.9) == pytest.approx(fit.ring_hz(17, 0.80), rel=1e-9)
    assert loop.gain(17, 16, 0.9) == 0.0
    assert loop.vtune_for(17, 16, 3.0e9) == pytest.approx(fit.lock_point(17), abs=1e-6)
    with pytest.raises(ValueError):
        loop.vtune_for(17, 16, 3.3e9)


def test_curve_rejects_garbled_levels():
    fit = curved_fit()
    with pytest.raises(ValueError):
        dataclasses.replace(fit, tune_v=LEVELS[:4], tune_hz={"17": fit.tune_hz["17"][:4]})
    with pytest.raises(ValueError):
        dataclasses.replace(fit, tune_v=LEVELS[::-1])
    with pytest.raises(ValueError):
        dataclasses.replace(fit, tune_hz={"17": fit.tune_hz["17"][::-1]})
    with pytest.raises(ValueError):
        dataclasses.replace(fit, tune_hz={"17": [float("nan")] * len(LEVELS)})
    with pytest.raises(ValueError):
        dataclasses.replace(fit, tune_hz={"40": fit.tune_hz["17"]})
    with pytest.raises(ValueError):
        dataclasses.replace(fit, tune_v=[value + 0.3 for value in LEVELS])


def test_swapped_pump_runs_and_drives_the_wrong_way():
    fit = typical()
    swapped = dataclasses.replace(fit, icp_up=-fit.icp_up, icp_down=-fit.icp_down)
    assert swapped.icp < 0
    with pytest.raises(ValueError):
        dataclasses.replace(fit, icp_up=-fit.icp_up)
    with pytest.raises(ValueError):
        dataclasses.replace(fit, icp_down=0.0)
    # a late divider edge raises vtune with the right pump and lowers it with the swapped one
    late = []
    for pump in (fit, swapped):
        loop = Loop(pump)
        loop.start(0.575, 17, 16, 24, 1e-9)
        loop.run(np.full(3, 8.0))
        late.append(loop.vtune - 0.575)
    assert late[0] > 1e-3 and late[1] < -1e-3


def test_pump_gains_from_charge_with_both_signs():
    from model.benches import PROBE_ERROR, pump_gains
    errors = [0.0] * 4 + [PROBE_ERROR, 0.0, 0.0, -PROBE_ERROR, 0.0, 0.0]
    offset = -0.2e-15
    charges = [offset] * len(errors)
    charges[4] += 66e-6 * PROBE_ERROR
    charges[7] -= 64e-6 * PROBE_ERROR
    up, down = pump_gains(charges, errors)
    assert up == pytest.approx(66e-6, rel=1e-9)
    assert down == pytest.approx(64e-6, rel=1e-9)
    # up and down swapped between detector and pump: both gains change sign
    swapped = [offset - (charge - offset) for charge in charges]
    up, down = pump_gains(swapped, errors)
    assert up == pytest.approx(-66e-6, rel=1e-9) and down == pytest.approx(-64e-6, rel=1e-9)
    with pytest.raises(SimulationOutputError):
        pump_gains(charges[:-1], errors)
    with pytest.raises(SimulationOutputError):
        pump_gains(charges, errors[:4] + [PROBE_ERROR])


def test_tuning_curves_common_levels():
    from model.benches import tuning_curves
    levels = {16: {-0.1: (2.9e9, 0.4751), 0.0: (3.0e9, 0.5751), 0.1: (3.05e9, 0.6751)},
              17: {-0.1: (2.8e9, 0.4749), 0.0: (2.9e9, 0.5749), 0.1: (2.95e9, 0.6749)}}
    tune_v, tune_hz = tuning_curves(levels, 0.575)
    assert tune_v == pytest.approx([0.475, 0.575, 0.675], abs=1e-9)
    assert tune_hz == {"16": [2.9e9, 3.0e9, 3.05e9], "17": [2.8e9, 2.9e9, 2.95e9]}
    spread = {16: levels[16], 17: {**levels[17], 0.1: (2.95e9, 0.6790)}}
    with pytest.raises(SimulationOutputError):
        tuning_curves(spread, 0.575)
    missing = {16: levels[16], 17: {0.0: (2.9e9, 0.5749), 0.1: (2.95e9, 0.6749)}}
    with pytest.raises(SimulationOutputError):
        tuning_curves(missing, 0.575)
    with pytest.raises(SimulationOutputError):
        tuning_curves({}, 0.575)


def test_bands_used_follow_the_temperature():
    from model.benches import bands_used
    band_hz = [3.0e9 * 1.024 ** (16 - code) for code in range(32)]
    # -600 ppm/K: 67 K colder is 4 % faster, so band search keeps a slower code (18), and
    # 98 K hotter is 5.9 % slower, so it keeps a faster one (13)
    assert bands_used(band_hz, (-6e-4, 0.0), 27.0, [-40.0, 27.0, 125.0]) == [13, 16, 18]
    # the opposite sign moves them the other way
    assert bands_used(band_hz, (6e-4, 0.0), 27.0, [-40.0, 27.0, 125.0]) == [14, 16, 18]
    assert bands_used(band_hz, (6e-4, 0.0), 27.0, [-40.0]) == [14]


def closure(fit, **changes):
    from model.analysis import Closure
    band = 17
    values = dict(band=band, fine=16, modulus=24.0, moduli=[24] * 120, first_error_s=-0.36e-9, pump_delay_s=0.0,
                  pre_closure_hz=3.0e9, vmid_hz=fit.band_hz[band], probe_v=fit.vmid - 0.07,
                  probe_hz=fit.band_hz[band] - 0.07 * fit.gain_hz_per_v[band])
    values.update(changes)
    return Closure(**values)


def test_closure_response_matches_the_step_response_from_the_same_start():
    from model.analysis import closure_response
    fit = typical()
    # the pump on before the first divider edge, as step_response has it
    got = closure_response(fit, closure(fit, pump_delay_s=-2e-9))[0]
    step = step_response(fit, -0.36e-9 - Loop(fit).static_error(), 120, 17, 16)
    assert got[0] == pytest.approx(-0.36e-9, abs=1e-15)
    assert np.max(np.abs(got - step)) < 2e-12
    assert got[10] < -0.1e-9 and abs(got[-1] - Loop(fit).static_error()) < 0.05 * 0.36e-9


def test_closure_response_follows_the_pump_delay_and_the_frequency_offset():
    from model.analysis import closure_response
    fit = typical()
    at_once = closure_response(fit, closure(fit, pump_delay_s=-2e-9))[0]
    # a pump enabled after the first detector pulse misses that cycle's correction
    late = closure_response(fit, closure(fit, pump_delay_s=1e-9))[0]
    assert late[1] == pytest.approx(-0.36e-9, abs=0.2e-12)
    assert at_once[1] - late[1] == pytest.approx(6.8e-12, abs=1e-12)
    # a ring 0.027 % fast moves each divider edge 2.16 ps earlier a cycle before the loop answers
    fast = closure_response(fit, closure(fit, pump_delay_s=-2e-9, pre_closure_hz=3.0e9 * 1.00027))[0]
    assert fast[1] - at_once[1] == pytest.approx(-2.16e-12, abs=0.3e-12)
    # the modulator's own pattern is taken out as the run's is, so the corrected error settles
    # smoothly; with the words off by one cycle it would swing by whole VCO periods (0.33 ns)
    moduli = [23] + [int(m) + 16 for m in words(23.94, 119)]
    patterned = closure_response(fit, closure(fit, modulus=23.94, moduli=moduli, pre_closure_hz=23.94 * 125e6))[0]
    assert abs(patterned[0] - (-0.36e-9)) < 1e-15
    assert np.ptp(patterned[60:]) < 50e-12
    assert np.max(np.abs(np.diff(patterned))) < 60e-12


def test_closure_rejects_garbled_starts():
    from model.analysis import closure_response
    fit = typical()
    with pytest.raises(ValueError):
        closure(fit, moduli=[24, 40])
    with pytest.raises(ValueError):
        closure(fit, first_error_s=float("nan"))
    with pytest.raises(ValueError):
        closure_response(fit, closure(fit, first_error_s=-5e-9))
    with pytest.raises(ValueError):
        closure_response(fit, closure(fit, probe_hz=fit.band_hz[17] + 30e6))


def test_curve_offsets_put_vmid_among_the_levels():
    from model.benches import curve_offsets
    offsets = curve_offsets(0.578)
    assert len(offsets) == 9 and 0.0 in offsets
    assert offsets[0] == pytest.approx(0.35 - 0.578) and offsets[-1] == pytest.approx(0.80 - 0.578)
    # a vmid 10 mV from a level takes its place
    near = curve_offsets(0.64)
    assert len(near) == 8 and 0.0 in near and not any(abs(offset - 0.01) < 1e-9 for offset in near)
    with pytest.raises(SimulationOutputError):
        curve_offsets(0.9)


def test_hot_start_ramp_runs_one_way_down():
    from model.runs import HOLD_CYCLES, RAMP_CYCLES, hot_ramp_case, ramp_profile
    fit = typical()
    points, start, end = ramp_profile(fit, 125.0, -40.0, back=False)
    assert [temp for _, temp in points] == [125.0, 125.0, -40.0]
    assert end - start == pytest.approx(RAMP_CYCLES / fit.fref)
    case = hot_ramp_case(fit)
    assert case.temperature == points
    assert case.cycles == int(round(end * fit.fref)) + HOLD_CYCLES


def test_closure_leak_moves_the_settled_error_onto_the_run():
    from model.analysis import _closure_errors, closure_response
    fit = typical()
    start = closure(fit, pump_delay_s=1e-9)
    # a run whose filter loses 0.3 uA settles 0.3 uA / Icp of a period later
    run = _closure_errors(fit, start, -0.3e-6)
    assert np.mean(run[-32:]) - np.mean(_closure_errors(fit, start, 0.0)[-32:]) == pytest.approx(
        0.3e-6 / fit.icp / fit.fref, rel=0.05)
    measured = dataclasses.replace(start, settled_error_s=float(np.mean(run[-32:])))
    response, leak = closure_response(fit, measured)
    assert leak == pytest.approx(-0.3e-6, rel=0.02)
    assert np.max(np.abs(response - run)) < 1e-12
    # and a leak the other way
    run = _closure_errors(fit, start, 0.2e-6)
    _, leak = closure_response(fit, dataclasses.replace(start, settled_error_s=float(np.mean(run[-32:]))))
    assert leak == pytest.approx(0.2e-6, rel=0.02)
    with pytest.raises(ValueError):
        closure_response(fit, dataclasses.replace(start, settled_error_s=float("nan")))


def test_fit_source_names_the_extracted_cells(tmp_path):
    from model.benches import extracted_cells, fit_source
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\n* ring, extracted by Magic\n\n.subckt ring a b\n"
                       "* pfd, extracted by nothing here\n.ends ring\n")
    assert extracted_cells(netlist) == ["ring"]
    assert fit_source(netlist) == "the block schematics with the extracted layout of ring"
    netlist.write_text("* The cells of bench model\n* pfd\n.subckt pfd a b\n.ends pfd\n")
    assert extracted_cells(netlist) == []
    assert fit_source(netlist) == "the block schematics"


def test_fit_source_fails_on_a_missing_netlist(tmp_path):
    from model.benches import fit_source
    from sscg.spiceio import SimulationOutputError
    with pytest.raises(SimulationOutputError):
        fit_source(tmp_path / "absent.spice")
