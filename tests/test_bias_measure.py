import math

import numpy as np
import pytest

from sscg.bias_measure import compliance_pct, psr_pct_per_v, settle_time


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
