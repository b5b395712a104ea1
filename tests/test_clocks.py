import numpy as np
import pytest

from sscg.clocks import centred_counts, divider_counts, duty, modulus_errors, output_span, smallest, swing
from sscg.spiceio import SimulationOutputError, read_wrdata

STEP = 1e-12


def square(time, period, delay=0.0, high=0.25, low=-0.25, fraction=0.5):
    phase = np.mod(time - delay, period) / period
    return np.where(phase < fraction, high, low)


def divided(time, period, modulus, delay):
    return square(time, modulus * period, delay)


def test_divide_by_32_counts_32():
    time = np.arange(0, 140e-9, STEP)
    clock = square(time, 1e-9, 0.3e-9)
    output = divided(time, 1e-9, 32, 0.5e-9)
    counts = divider_counts(time, clock, output)
    assert list(counts) == [32, 32, 32, 32]
    assert modulus_errors(counts, 32, 4) == 0


def test_divide_by_16_is_caught():
    time = np.arange(0, 140e-9, STEP)
    clock = square(time, 1e-9, 0.3e-9)
    counts = divider_counts(time, clock, divided(time, 1e-9, 16, 0.5e-9))
    assert set(counts) == {16}
    assert modulus_errors(counts, 32, 4) == counts.size


def test_divide_by_64_falls_short_of_four_periods():
    time = np.arange(0, 140e-9, STEP)
    clock = square(time, 1e-9, 0.3e-9)
    counts = divider_counts(time, clock, divided(time, 1e-9, 64, 0.5e-9))
    assert list(counts) == [64, 64]
    assert modulus_errors(counts, 32, 4) == 4


def test_one_late_output_edge_costs_two_periods():
    time = np.arange(0, 170e-9, STEP)
    clock = square(time, 1e-9, 0.3e-9)
    output = divided(time, 1e-9, 32, 0.5e-9)
    late = (time >= 64.5e-9) & (time < 65.5e-9)
    output[late] = -0.25
    counts = divider_counts(time, clock, output)
    assert list(counts[:4]) == [32, 33, 31, 32]
    assert modulus_errors(counts, 32, 4) == 2


def test_late_first_edge_costs_no_count_when_centred():
    # output edges 0.05 ns before a clock edge, the first one 0.1 ns late
    time = np.arange(0, 140e-9, STEP)
    clock = square(time, 1e-9, 0.3e-9)
    output = divided(time, 1e-9, 32, 0.25e-9)
    output[(time >= 0.25e-9) & (time < 0.35e-9)] = -0.25
    assert list(divider_counts(time, clock, output)) == [31, 32, 32, 32]
    assert list(centred_counts(time, clock, output)) == [32, 32, 32, 32]


def test_centred_counts_still_catch_slips_and_halving():
    time = np.arange(0, 170e-9, STEP)
    clock = square(time, 1e-9, 0.3e-9)
    output = divided(time, 1e-9, 32, 0.5e-9)
    output[(time >= 64.5e-9) & (time < 65.5e-9)] = -0.25
    assert list(centred_counts(time, clock, output)[:4]) == [32, 33, 31, 32]
    assert set(centred_counts(time, clock, divided(time, 1e-9, 16, 0.5e-9))) == {16}


def test_counting_starts_after_start():
    time = np.arange(0, 140e-9, STEP)
    clock = square(time, 1e-9, 0.3e-9)
    output = divided(time, 1e-9, 32, 0.5e-9)
    output[time < 40e-9] = 0.25 * np.sign(np.sin(2 * np.pi * time[time < 40e-9] / 3e-9))
    assert list(divider_counts(time, clock, output, start=40e-9)) == [32, 32]


def test_no_output_edges_fails():
    time = np.arange(0, 40e-9, STEP)
    clock = square(time, 1e-9, 0.3e-9)
    with pytest.raises(SimulationOutputError):
        divider_counts(time, clock, np.full(time.shape, -0.25))
    with pytest.raises(SimulationOutputError):
        centred_counts(time, clock, np.full(time.shape, -0.25))
    with pytest.raises(SimulationOutputError):
        output_span(time, np.full(time.shape, 0.25))


def test_swing_of_a_known_sine():
    time = np.arange(0, 10e-9, STEP)
    signal = 2.3 + 0.2 * np.sin(2 * np.pi * time / 1e-9)
    assert swing(time, signal, 2e-9, 8e-9) == pytest.approx(0.4, rel=1e-4)
    with pytest.raises(SimulationOutputError):
        swing(time, signal, 20e-9, 30e-9)


@pytest.mark.parametrize("values, worst, position", [([0.30, 0.25], 0.25, 1), ([0.25, 0.30], 0.25, 0)])
def test_smallest_swing_in_either_order(values, worst, position):
    assert smallest(values) == (worst, position)


def test_duty_and_its_inverse():
    time = np.arange(0, 20e-9, STEP)
    signal = square(time, 1e-9, 0.2e-9, fraction=0.25)
    assert duty(time, signal) == pytest.approx(0.25, abs=0.002)
    assert duty(time, -signal) == pytest.approx(0.75, abs=0.002)


def test_duty_needs_a_whole_period():
    time = np.arange(0, 5e-9, STEP)
    with pytest.raises(SimulationOutputError):
        duty(time, square(time, 8e-9, 1e-9))


def test_missing_and_garbled_wrdata(tmp_path):
    with pytest.raises(SimulationOutputError, match="missing"):
        read_wrdata(tmp_path / "outbuf_3g200.txt", ["outp"])
    garbled = tmp_path / "prescaler_3g000.txt"
    garbled.write_text("0.0 2.4 0.0 2.1\n1e-12 2.4 1e-12 nope\n")
    with pytest.raises(SimulationOutputError, match="unparsed"):
        read_wrdata(garbled, ["clock", "output"])
