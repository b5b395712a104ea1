import numpy as np
import pytest

from sscg.clocks import (
    centred_counts,
    clock_frequency,
    divider_counts,
    duty,
    held_state,
    modulus_errors,
    output_span,
    ring_top,
    smallest,
    swing,
    tap_levels,
)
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


def test_clock_frequency_of_a_known_edge_run():
    edges = 0.1e-9 + np.arange(41) / 7.25e9
    assert clock_frequency(edges) == pytest.approx(7.25e9, rel=1e-9)
    assert clock_frequency(edges[::2]) == pytest.approx(3.625e9, rel=1e-9)


def test_clock_frequency_needs_enough_increasing_edges():
    with pytest.raises(SimulationOutputError):
        clock_frequency([1e-9], least=2)
    with pytest.raises(SimulationOutputError):
        clock_frequency(np.arange(10) * 1e-10, least=20)
    with pytest.raises(SimulationOutputError):
        clock_frequency([3e-10, 2e-10, 1e-10])


def test_held_state_takes_the_last_point_of_node_voltages():
    names = ["time", "v(a)", "v(q.x1.qnpn#collci)", "i(vcc)", "v(x1.t)"]
    table = np.array([[0.0, 0.1, 0.2, 1e-3, 0.0], [1e-9, 2.4, 2.3, 2e-3, 4.0]])
    assert held_state(names, table) == {"a": 2.4, "x1.t": 4.0}


def test_held_state_fails_without_node_voltages():
    with pytest.raises(SimulationOutputError):
        held_state(["time", "i(vcc)"], np.array([[0.0, 1e-3]]))
    with pytest.raises(SimulationOutputError):
        held_state(["time", "v(a)"], np.array([[0.0, 1.0, 2.0]]))


def test_ring_top_drives_the_chosen_tap():
    lines = ring_top(2, lambda volts: f"{volts}")
    ring = next(line for line in lines if line.startswith("xring "))
    assert " tap1p tap1n ckp ckn tap3p tap3n i_ring " in ring
    assert ring.split()[2] == "vmid"
    assert not any("ckp" in line for line in lines if line.startswith("xqf"))
    assert sum(line.startswith("xqf") for line in lines) == 4
    fine = [line.split()[1] for line in lines if line.startswith("xrf")]
    assert fine == ["0", "0", "0", "0", "logic"]
    assert all(line.split()[1] == "0" for line in lines if line.startswith("xrb"))
    assert "vtsrc vtsrc 0 0.8" in lines
    ring = next(line for line in ring_top(3, str) if line.startswith("xring "))
    assert " tap1p tap1n tap2p tap2n ckp ckn i_ring " in ring


def test_ring_top_has_three_taps():
    with pytest.raises(ValueError):
        ring_top(4, str)


def test_tap_levels_of_a_known_sine():
    time = np.linspace(0.0, 4e-9, 40001)
    positive = 2.3 + 0.15 * np.sin(2 * np.pi * 5e9 * time)
    negative = 2.3 - 0.15 * np.sin(2 * np.pi * 5e9 * time)
    frequency, high, low = tap_levels(time, positive, negative, start=1e-9)
    assert frequency == pytest.approx(5e9, rel=1e-4)
    assert high == pytest.approx(2.45, abs=1e-4)
    assert low == pytest.approx(2.15, abs=1e-4)
    # sides swapped: the same frequency and levels of the other side
    frequency, high, low = tap_levels(time, negative, positive, start=1e-9)
    assert frequency == pytest.approx(5e9, rel=1e-4) and high == pytest.approx(2.45, abs=1e-4)


def test_tap_levels_need_a_running_tap():
    time = np.linspace(0.0, 4e-9, 4001)
    with pytest.raises(SimulationOutputError):
        tap_levels(time, np.full(time.shape, 2.3), np.full(time.shape, 2.2), start=1e-9)


def test_ring_top_takes_other_codes_and_vtune():
    lines = ring_top(2, str, band=0b00110, vtune=0.6, fine=0)
    coarse = [line.split()[1] for line in lines if line.startswith("xrb")]
    fine = [line.split()[1] for line in lines if line.startswith("xrf")]
    assert coarse == ["0", "logic", "logic", "0", "0"]
    assert fine == ["0"] * 5
    assert "vtsrc vtsrc 0 0.6" in lines
    with pytest.raises(ValueError):
        ring_top(2, str, band=32)
