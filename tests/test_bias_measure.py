import math

import numpy as np
import pytest

from sscg.bias_measure import (compliance_pct, dc_slope_pct_per_v, psr_pct_per_v, settle_time,
                               startup_passed)


def test_psr_of_a_known_ripple():
    # 0.25 uA per volt on 50 uA is 0.5 %/V; a 10 mV ripple of 2.5 nA gives the same
    assert psr_pct_per_v(0.25e-6, 50e-6) == pytest.approx(0.5)
    assert psr_pct_per_v(2.5e-9, 50e-6, ripple_volts=0.01) == pytest.approx(0.5)


def test_psr_ignores_the_ripple_phase():
    assert psr_pct_per_v(-0.25e-6, 50e-6) == pytest.approx(0.5)


def test_psr_needs_a_positive_dc_current():
    with pytest.raises(ValueError, match="positive"):
        psr_pct_per_v(0.25e-6, 0.0)
    with pytest.raises(ValueError):
        psr_pct_per_v(float("nan"), 50e-6)


def test_compliance_picks_the_worst_side_in_either_order():
    assert compliance_pct([49e-6, 50.5e-6], 50e-6) == pytest.approx(2.0)
    assert compliance_pct([50.5e-6, 49e-6], 50e-6) == pytest.approx(2.0)
    assert compliance_pct([51.5e-6, 49.8e-6], 50e-6) == pytest.approx(3.0)


def test_compliance_rejects_garbled_input():
    with pytest.raises(ValueError):
        compliance_pct([], 50e-6)
    with pytest.raises(ValueError):
        compliance_pct([50e-6, float("inf")], 50e-6)


def test_settle_time_of_an_exponential():
    # 1 - exp(-t/tau) enters the 2 % band at tau ln 50 = 3.91 tau
    time = np.linspace(0, 10e-6, 10001)
    current = 50e-6 * (1 - np.exp(-time / 1e-6))
    assert settle_time(time, current, 50e-6) == pytest.approx(3.912e-6, abs=2e-9)


def test_settle_time_counts_the_last_excursion():
    time = np.linspace(0, 10e-6, 101)
    current = np.full_like(time, 50e-6)
    current[:10] = 0.0
    current[60] = 45e-6
    assert settle_time(time, current, 50e-6) == pytest.approx(6.1e-6)


def test_never_settled_is_infinite():
    time = np.linspace(0, 10e-6, 101)
    assert math.isinf(settle_time(time, np.full_like(time, 30e-6), 50e-6))


def test_settle_time_rejects_bad_input():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(ValueError, match="length"):
        settle_time(time, np.zeros(5), 50e-6)
    with pytest.raises(ValueError, match="monotonic"):
        settle_time(time[::-1], np.zeros(11), 50e-6)
    with pytest.raises(ValueError, match="positive"):
        settle_time(time, np.zeros(11), -1.0)


def test_dc_slope_of_a_known_change():
    # 50 to 50.5 uA over 2.375 to 2.625 V: 0.5 uA / 0.25 V on 50.25 uA is 3.98 %/V
    assert dc_slope_pct_per_v([2.375, 2.625], [50e-6, 50.5e-6]) == pytest.approx(3.980, abs=1e-3)


def test_dc_slope_keeps_its_sign_in_either_order():
    rising = dc_slope_pct_per_v([2.375, 2.625], [50e-6, 50.5e-6])
    assert dc_slope_pct_per_v([2.625, 2.375], [50.5e-6, 50e-6]) == pytest.approx(rising)
    assert dc_slope_pct_per_v([2.375, 2.625], [50.5e-6, 50e-6]) == pytest.approx(-rising)


def test_dc_slope_rejects_bad_input():
    with pytest.raises(ValueError):
        dc_slope_pct_per_v([2.5, 2.5], [50e-6, 51e-6])
    with pytest.raises(ValueError, match="positive"):
        dc_slope_pct_per_v([2.375, 2.625], [50e-6, -50e-6])
    with pytest.raises(ValueError):
        dc_slope_pct_per_v([2.375], [50e-6])
    with pytest.raises(ValueError):
        dc_slope_pct_per_v([2.375, float("nan")], [50e-6, 51e-6])


def test_startup_passes_only_when_every_case_does():
    good = (120e-9, 0.01, 150e-9)
    slow = (160e-9, 0.01, 150e-9)
    stuck = (120e-9, 1.5, 150e-9)
    never = (math.inf, 0.01, 150e-9)
    assert startup_passed([good, good], 0.2)
    for bad in (slow, stuck, never):
        assert not startup_passed([good, bad], 0.2)
        assert not startup_passed([bad, good], 0.2)


def test_startup_rejects_missing_or_garbled_cases():
    with pytest.raises(ValueError):
        startup_passed([], 0.2)
    with pytest.raises(ValueError):
        startup_passed([(float("nan"), 0.01, 150e-9)], 0.2)
    with pytest.raises(ValueError):
        startup_passed([(120e-9, float("nan"), 150e-9)], 0.2)
