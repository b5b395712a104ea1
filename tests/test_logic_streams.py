import numpy as np
import pytest

from tests.logic.streams import (
    correlation_depth,
    cycle_counts,
    g_values,
    mon_edges,
    ramp,
    vco_cycles,
    window_depth,
)

FREF = 125e6
CYCLES = 8 * 4000


def counts_for(n_top, depth, phase=0.0, cycles=CYCLES):
    theta = vco_cycles(n_top, depth, cycles)
    times, levels = mon_edges(theta, FREF, phase)
    return cycle_counts(times, levels, FREF, cycles)


def test_profile_triangle_has_zero_mean():
    assert ramp(4001)[[0, 1000, 2000, 3000, 3999, 4000]].tolist() == [0, 1000, 2000, 1000, 1, 0]
    assert g_values(4000).sum() == 0
    assert g_values(4000)[0] == 1000 and g_values(4000)[2000] == -1000


def test_constant_frequency_counts_its_cycles():
    counts = counts_for(24.0, 0.0, 0.1)
    assert abs(counts.sum() - CYCLES * 24 // 32) <= 1
    assert abs(correlation_depth(counts)) < 5e-5


@pytest.mark.parametrize("depth", [0.004, 0.005])
def test_correlation_reads_known_depth(depth):
    for phase in (0.0, 0.3, 0.77):
        measured = correlation_depth(counts_for(24.0, depth, phase))
        assert abs(measured - depth / (1 - depth / 2)) < 2e-4


@pytest.mark.parametrize("depth", [0.004, 0.005])
def test_window_formula_misses(depth):
    # quarter windows average 0.75 of the swing, so the old formula reads 1.5 times the depth
    counts = counts_for(24.0, depth)
    assert window_depth(counts) - depth > 1.0e-3


def test_up_spread_reads_negative():
    theta = np.concatenate(([0.0], np.cumsum(24.0 * (1 + 0.005 * ramp(CYCLES) / 2000))))
    times, levels = mon_edges(theta, FREF, 0.0)
    assert correlation_depth(cycle_counts(times, levels, FREF, CYCLES)) < -0.004


def test_garbled_input_raises():
    with pytest.raises(ValueError):
        correlation_depth(np.ones(4000 * 2 + 7))
    with pytest.raises(ValueError):
        correlation_depth(np.zeros(4000))
    with pytest.raises(ValueError):
        window_depth(np.ones(100))
    with pytest.raises(ValueError):
        mon_edges(np.array([0.0, 1.0, 1.0]), FREF)
    with pytest.raises(ValueError):
        vco_cycles(24.0, -0.1, 100)
