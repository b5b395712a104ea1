import numpy as np
import pytest

from sscg.power import mean_power_mw


def test_constant_currents_on_two_rails():
    time = np.linspace(0, 1e-6, 101)
    vcc = -np.full_like(time, 10e-3)
    vdd = -np.full_like(time, 2e-3)
    assert mean_power_mw(time, [vcc, vdd], [2.5, 1.2], 0.2e-6, 0.8e-6) == pytest.approx(27.4)


def test_mean_is_over_time_not_samples():
    # dense samples during a short 50 mA burst must not weigh more than their time
    time = np.concatenate([np.linspace(0, 0.1e-6, 1001), np.linspace(0.11e-6, 1e-6, 10)])
    current = -np.where(time < 0.1e-6, 50e-3, 0.0)
    power = mean_power_mw(time, [current], [1.0], 0.0, 1e-6)
    assert power == pytest.approx(5.0, rel=0.05)


def test_sign_of_a_sinking_rail():
    time = np.linspace(0, 1e-6, 11)
    assert mean_power_mw(time, [np.full_like(time, 1e-3)], [2.0], 0, 1e-6) == pytest.approx(-2.0)


def test_window_outside_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError, match="outside"):
        mean_power_mw(time, [np.zeros_like(time)], [1.2], 0.5e-6, 2e-6)


def test_mismatched_lengths_fail():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        mean_power_mw(time, [np.zeros(5)], [1.2], 0, 1e-6)
