import numpy as np
import pytest

from sscg.ringfreq import band_figures, frequency, lock_point, read_frequency
from sscg.spiceio import SimulationOutputError


def sampled(f, duration, points_per_cycle=50):
    return np.arange(0, duration, 1 / (f * points_per_cycle))


def test_sine_period():
    time = sampled(3.1e9, 5e-9)
    p = 2.3 + 0.2 * np.sin(2 * np.pi * 3.1e9 * time)
    n = 2.3 - 0.2 * np.sin(2 * np.pi * 3.1e9 * time)
    assert frequency(time, p, n) == pytest.approx(3.1e9, rel=1e-5)


def test_square_period_not_doubled():
    # a slewed square: both edges cross, only rising ones count
    time = sampled(2.0e9, 6e-9, 200)
    square = np.clip(8 * np.sin(2 * np.pi * 2.0e9 * time), -1, 1)
    assert frequency(time, square, -square) == pytest.approx(2.0e9, rel=1e-4)
    assert frequency(time, square, np.zeros_like(time)) == pytest.approx(2.0e9, rel=1e-4)


def test_last_cycles_only():
    # start-up at a different frequency is ignored
    time = sampled(4e9, 6e-9)
    phase = np.where(time < 3e-9, 2 * np.pi * 2e9 * time, 2 * np.pi * (2e9 * 3e-9 + 4e9 * (time - 3e-9)))
    assert frequency(time, np.sin(phase), -np.sin(phase)) == pytest.approx(4e9, rel=1e-4)


def test_swapped_sides_same_frequency():
    time = sampled(3e9, 4e-9)
    p = np.sin(2 * np.pi * 3e9 * time)
    assert frequency(time, -p, p) == pytest.approx(3e9, rel=1e-5)


def test_stopped_ring_fails():
    time = sampled(3e9, 4e-9)
    with pytest.raises(SimulationOutputError, match="crossings"):
        frequency(time, np.full_like(time, 2.4), np.full_like(time, 2.2))


def test_file_round_trip(tmp_path):
    time = sampled(3e9, 3e-9)
    p = np.sin(2 * np.pi * 3e9 * time)
    table = np.column_stack([time, p, time, -p])
    path = tmp_path / "tap.dat"
    np.savetxt(path, table)
    assert read_frequency(path) == pytest.approx(3e9, rel=1e-5)
    wide = tmp_path / "wide.dat"
    np.savetxt(wide, np.column_stack([time, p, time, -p, time, 0 * p]))
    assert read_frequency(wide, ("p1", "n1", "icc")) == pytest.approx(3e9, rel=1e-5)


def test_missing_file(tmp_path):
    with pytest.raises(SimulationOutputError, match="missing"):
        read_frequency(tmp_path / "absent.dat")


def test_garbled_file(tmp_path):
    path = tmp_path / "tap.dat"
    path.write_text("0 1 0\n1e-12 garbage 1e-12\n")
    with pytest.raises(SimulationOutputError):
        read_frequency(path)


def plan(step=0.03, tuning=0.06, count=32, top=4.0e9):
    # bands 3 % apart, each spanning 6 % from its vtune-low end
    low = top / (1 + step) ** np.arange(count)
    return low, low * (1 + tuning)


def test_band_figures_of_a_regular_plan():
    low, high = plan()
    figures = band_figures(low, high, 0.45)
    assert figures["low"] == pytest.approx(low.min())
    assert figures["high"] == pytest.approx(high.max())
    # slower band's top over the faster band's bottom: 1.06 / 1.03 - 1
    assert figures["overlap_pct"] == pytest.approx(100 * (1.06 / 1.03 - 1))
    assert figures["step_max_pct"] == pytest.approx(3.0)
    assert figures["kvco_sign"] == 1
    code = figures["nearest_code"]
    assert abs((low[code] + high[code]) / 2 - 3.0e9) < 0.05e9
    assert figures["kvco"] == pytest.approx(0.06 * low[code] / 0.45)


def test_band_figures_negative_kvco_and_gap():
    low, high = plan()
    flipped = band_figures(high, low, 0.45)
    assert flipped["kvco_sign"] == -1
    assert flipped["kvco"] < 0
    gapped = band_figures(*plan(step=0.08), 0.45)
    assert gapped["overlap_pct"] < 0


def test_band_figures_smallest_overlap_in_either_order():
    low, high = plan()
    # shrink one band inside 2.8..3.2 GHz; the worst pair must be found whichever code it is
    code = int(np.argmin(np.abs(low - 3.0e9)))
    for shrunk in (code, code + 1):
        narrow = high.copy()
        narrow[shrunk] = low[shrunk] * 1.035
        figures = band_figures(low, narrow, 0.45)
        assert figures["overlap_pct"] < 100 * (1.06 / 1.03 - 1) - 2
        assert figures["kvco_sign"] == 1


def test_band_figures_ignores_bands_outside_the_span():
    low, high = plan()
    far = int(np.argmin(np.abs(low - 4.0e9)))
    narrow = high.copy()
    narrow[far] = low[far] * 1.001
    assert band_figures(low, narrow, 0.45)["overlap_pct"] == pytest.approx(100 * (1.06 / 1.03 - 1))


def test_band_figures_rejects_bad_tables():
    low, high = plan()
    with pytest.raises(ValueError):
        band_figures(low, high[:-1], 0.45)
    broken = low.copy()
    broken[3] = np.nan
    with pytest.raises(SimulationOutputError):
        band_figures(broken, high, 0.45)
    with pytest.raises(SimulationOutputError, match="band"):
        band_figures(low * 3, high * 3, 0.45)


def test_lock_point_on_a_known_line():
    # 3.0 GHz at 0.5 V and 500 MHz/V: 2.9925 GHz lies 15 mV lower
    vtune, gain = lock_point(2.9925e9, (0.5, 3.0e9), (0.57, 3.035e9))
    assert gain == pytest.approx(500e6)
    assert vtune == pytest.approx(0.485)


def test_lock_point_in_either_order():
    first, second = (0.575, 2.9934e9), (0.505, 2.9583e9)
    assert lock_point(2.9925e9, first, second) == pytest.approx(lock_point(2.9925e9, second, first))


def test_lock_point_refuses_a_falling_curve():
    with pytest.raises(SimulationOutputError, match="not positive"):
        lock_point(3.0e9, (0.5, 3.0e9), (0.6, 2.95e9))
    with pytest.raises(ValueError):
        lock_point(3.0e9, (0.5, 3.0e9), (0.5, 3.1e9))
