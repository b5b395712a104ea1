import numpy as np
import pytest

from sscg.counting import (
    count_errors,
    crossings,
    cycle_counts,
    expected_counts,
    high_intervals,
    window_margin,
)
from sscg.spiceio import SimulationOutputError, read_wrdata


def square_edges(period, count, start=0.0):
    return start + period * np.arange(count)


def test_known_edge_stream():
    # 1 ns clock, output edges after 24, 23 and 31 clock edges
    clock = square_edges(1.0, 200, start=0.3)
    output = np.array([0.0, 24.0, 47.0, 78.0])
    assert list(cycle_counts(clock, output)) == [24, 23, 31]


def test_off_by_one_is_counted():
    counts = np.array([24, 24, 23, 25, 20])
    expected = expected_counts(24, [23, 24, 20], latency=2, intervals=5)
    assert list(expected) == [24, 24, 23, 24, 20]
    errors, where = count_errors(counts, expected)
    assert errors == 1 and list(where) == [3]


def test_wrong_latency_is_caught():
    counts = np.array([24, 24, 23, 24, 20])
    assert count_errors(counts, expected_counts(24, [23, 24, 20], 2, 5))[0] == 0
    assert count_errors(counts[:4], expected_counts(24, [23, 24, 20], 1, 4))[0] > 0


def test_rising_and_falling_edges_differ():
    time = np.linspace(0.1, 4.0, 3901)
    signal = np.sin(2 * np.pi * time)
    rise = crossings(time, signal, direction="rise")
    fall = crossings(time, signal, direction="fall")
    assert np.allclose(rise, [1.0, 2.0, 3.0], atol=1e-3)
    assert np.allclose(fall, [0.5, 1.5, 2.5, 3.5], atol=1e-3)
    assert len(crossings(time, signal, direction="both")) == 7


def test_swapped_output_edges_fail():
    with pytest.raises(SimulationOutputError):
        cycle_counts(square_edges(1.0, 50), [10.0, 5.0])


def test_window_margin_sign():
    windows = [(10.0, 12.0), (40.0, 43.0)]
    assert window_margin([20.0, 30.0], windows) == pytest.approx(8.0)
    assert window_margin([30.0, 20.0], windows) == pytest.approx(8.0)
    assert window_margin([11.5, 20.0], windows) == pytest.approx(-0.5)
    assert window_margin([20.0, 11.5], windows) == pytest.approx(-0.5)


def test_high_intervals():
    time = np.arange(10.0)
    clock = np.array([1, 1, -1, -1, 1, 1, -1, -1, 1, 1])
    enable = np.array([-1, 1, 1, 1, 1, 1, 1, -1, 1, 1])
    assert high_intervals(time, clock, enable).tolist() == [[1.0, 2.0], [4.0, 6.0], [8.0, 9.0]]


def test_missing_output(tmp_path):
    with pytest.raises(SimulationOutputError, match="missing"):
        read_wrdata(tmp_path / "absent.dat", ["div_clk"])


def test_no_output_edges():
    with pytest.raises(SimulationOutputError, match="did not run"):
        cycle_counts(square_edges(1.0, 50), [3.0])
