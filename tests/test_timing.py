import numpy as np
import pytest

from sscg import timing
from sscg.spiceio import SimulationOutputError


def sine(frequency=3e9, cycles=20, steps=200):
    time = np.arange(cycles * steps + 1) / (steps * frequency)
    return time, np.sin(2 * np.pi * frequency * time - 0.3)


def test_rising_and_falling_edges_of_a_known_sine():
    time, signal = sine()
    period = 1 / 3e9
    offset = 0.3 / (2 * np.pi * 3e9)
    rising = timing.crossings(time, signal, edge="rising")
    falling = timing.crossings(time, signal, edge="falling")
    assert np.allclose(rising, offset + period * np.arange(rising.size), atol=1e-15)
    assert np.allclose(falling, offset + period * (np.arange(falling.size) + 0.5), atol=1e-15)


def test_crossing_level_and_bad_edge():
    time = np.array([0.0, 1.0, 2.0])
    assert timing.crossings(time, np.array([0.0, 1.0, 0.0]), level=0.25, edge="rising")[0] == pytest.approx(0.25)
    assert timing.crossings(time, np.array([0.0, 1.0, 0.0]), level=0.25, edge="falling")[0] == pytest.approx(1.75)
    with pytest.raises(ValueError):
        timing.crossings(time, time, edge="up")


def test_excess_phase_of_a_known_modulation():
    # edges of a clock whose phase is swung by a 2 ps amplitude sine, on top of a frequency offset
    index = np.arange(400)
    edges = 333e-12 * 1.001 * index + 2e-12 * np.sin(2 * np.pi * index / 100)
    phase = timing.excess_phase(edges)
    assert timing.peak_to_peak(phase) == pytest.approx(4e-12, rel=0.02)
    assert np.corrcoef(phase, np.sin(2 * np.pi * index / 100))[0, 1] > 0.95


def test_peak_to_peak_in_both_orders():
    assert timing.peak_to_peak([3.0, -1.0, 0.5]) == pytest.approx(4.0)
    assert timing.peak_to_peak([-1.0, 3.0, 0.5]) == pytest.approx(4.0)


def test_cycle_to_cycle_of_alternating_periods():
    # periods alternating by +-d have consecutive differences of 2d
    series = 333e-12 + 1e-12 * (-1.0) ** np.arange(1000)
    assert timing.cycle_to_cycle(series) == pytest.approx(2e-12, rel=0.01)
    assert timing.cycle_to_cycle(np.full(50, 333e-12)) == 0.0


def test_missing_and_garbled_output(tmp_path):
    with pytest.raises(SimulationOutputError, match="missing"):
        timing.load_edges(tmp_path / "absent.txt", ["p", "n"], "p", "n", 0.0)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.0 1.0 0.0 nan?\n")
    with pytest.raises(SimulationOutputError):
        timing.load_edges(garbled, ["p", "n"], "p", "n", 0.0)


def test_too_few_edges(tmp_path):
    flat = tmp_path / "flat.txt"
    flat.write_text("".join(f"{t:e} 0.1 {t:e} -0.1\n" for t in np.linspace(0, 1e-9, 50)))
    with pytest.raises(SimulationOutputError, match="edges"):
        timing.load_edges(flat, ["p", "n"], "p", "n", 0.0)


def test_edges_from_a_wrdata_file(tmp_path):
    time, signal = sine(cycles=6)
    path = tmp_path / "ring.txt"
    path.write_text("".join(f"{t:.9e} {v / 2:.9e} {t:.9e} {-v / 2:.9e}\n" for t, v in zip(time, signal)))
    edges = timing.load_edges(path, ["p", "n"], "p", "n", 0.0)
    assert np.allclose(np.diff(edges), 1 / 3e9, rtol=1e-4)


def test_cubic_edges_of_a_coarse_sine():
    time, signal = sine(steps=25)
    offset = 0.3 / (2 * np.pi * 3e9)
    expected = offset + np.arange(20) / 3e9
    linear = timing.crossings(time, signal)
    cubic = timing.crossings(time, signal, cubic=True)
    falling = timing.crossings(time, signal, edge="falling", cubic=True)
    assert np.max(np.abs(cubic - expected[: cubic.size])) < 1e-15
    assert np.max(np.abs(linear - expected[: linear.size])) > 5e-15
    assert np.allclose(falling, expected[: falling.size] + 0.5 / 3e9, atol=1e-15)
