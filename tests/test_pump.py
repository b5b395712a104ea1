import numpy as np
import pytest

from sscg.pump import (crossover, current_for_crossover, cycle_charges, dead_zone, follows, mismatch_pct,
                       net_widths, open_loop, recovery_time, settle_time, settled_charges, spur_dbc, threshold,
                       tone_amplitude, tone_phasor)
from sscg.spiceio import SimulationOutputError


# mismatch
def test_mismatch_worst_point_in_both_orders():
    up = [100e-6, 100e-6, 100e-6]
    down = [97e-6, 100e-6, 102e-6]
    expected = 100 * 3 / 98.5
    assert mismatch_pct(up, down) == pytest.approx(expected, rel=1e-9)
    assert mismatch_pct(up[::-1], down[::-1]) == pytest.approx(expected, rel=1e-9)
    assert mismatch_pct(down, up) == pytest.approx(expected, rel=1e-9)


def test_mismatch_rejects_missing_or_reversed_currents():
    with pytest.raises(SimulationOutputError):
        mismatch_pct([], [])
    with pytest.raises(SimulationOutputError):
        mismatch_pct([100e-6, 100e-6], [100e-6])
    with pytest.raises(SimulationOutputError, match="not positive"):
        mismatch_pct([100e-6], [-100e-6])
    with pytest.raises(SimulationOutputError):
        mismatch_pct([np.nan], [100e-6])


# comparator thresholds
def test_threshold_finds_rising_and_falling_steps():
    sweep = np.linspace(0.3, 0.9, 601)
    high = 1.2 / (1 + np.exp(-(sweep - 0.70) / 0.002))
    low = 1.2 - 1.2 / (1 + np.exp(-(sweep - 0.45) / 0.002))
    assert threshold(sweep, high, 0.6, "rising") == pytest.approx(0.70, abs=1e-4)
    assert threshold(sweep, low, 0.6, "falling") == pytest.approx(0.45, abs=1e-4)


def test_threshold_fails_on_wrong_edge_or_garbled_sweep():
    sweep = np.linspace(0.3, 0.9, 61)
    high = np.where(sweep > 0.7, 1.2, 0.0)
    with pytest.raises(SimulationOutputError, match="never goes falling"):
        threshold(sweep, high, 0.6, "falling")
    with pytest.raises(SimulationOutputError):
        threshold(sweep[:-1], high, 0.6, "rising")
    with pytest.raises(SimulationOutputError, match="not increasing"):
        threshold(sweep[::-1], high, 0.6, "rising")


# charge per cycle
def test_cycle_charges_of_known_pulses():
    time = np.linspace(0, 20e-9, 20001)
    current = np.where((time % 10e-9) < 0.5e-9, 100e-6, 0.0) - np.where(time > 10e-9, 20e-6 * (time % 10e-9 < 1e-9), 0)
    charges = cycle_charges(time, current, [0.0, 10e-9], 10e-9)
    assert charges[0] == pytest.approx(50e-15, rel=1e-2)
    assert charges[1] == pytest.approx(50e-15 - 20e-15, rel=1e-2)


def test_cycle_charges_rejects_window_outside_run():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(SimulationOutputError, match="outside"):
        cycle_charges(time, np.zeros_like(time), [5e-9], 10e-9)


# dead zone
ERRORS = np.array([2, -2, 5, -5, 10, -10, 20, -20, 50, -50]) * 1e-12
PUMP = 100e-6


def test_dead_zone_is_zero_when_every_error_is_followed():
    charges = PUMP * ERRORS + 3e-15
    assert dead_zone(ERRORS, charges, 3e-15, PUMP) == 0.0


def test_dead_zone_below_ten_picoseconds():
    charges = np.where(np.abs(ERRORS) < 10e-12, 0.0, PUMP * ERRORS)
    assert dead_zone(ERRORS, charges, 0.0, PUMP) == pytest.approx(10e-12)


def test_dead_zone_on_one_sign_only():
    charges = np.where((ERRORS < 0) & (ERRORS > -20e-12), 0.0, PUMP * ERRORS)
    assert dead_zone(ERRORS, charges, 0.0, PUMP) == pytest.approx(20e-12)
    assert dead_zone(ERRORS[::-1], charges[::-1], 0.0, PUMP) == pytest.approx(20e-12)


def test_swapped_pump_sign_is_not_following():
    assert not follows(10e-12, -PUMP * 10e-12, 0.0, PUMP)
    assert not follows(10e-12, 2 * PUMP * 10e-12 + 1e-16, 0.0, PUMP)
    charges = -PUMP * ERRORS
    assert dead_zone(ERRORS, charges, 0.0, PUMP) == pytest.approx(50e-12)


def test_dead_zone_rejects_unpaired_input():
    with pytest.raises(SimulationOutputError):
        dead_zone(ERRORS, ERRORS[:-1], 0.0, PUMP)


# detector pulses
def test_net_widths_and_a_missed_reset():
    time = np.arange(0, 16e-9, 1e-12)
    period = 4e-9
    edges = [1e-9, 5e-9, 9e-9, 13e-9]
    up = np.zeros_like(time)
    down = np.zeros_like(time)
    for number, edge in enumerate(edges):
        up[(time >= edge) & (time < edge + 0.7e-9)] = 1.2
        if number != 2:
            down[(time >= edge + 0.4e-9) & (time < edge + 0.7e-9)] = 1.2
    widths = net_widths(time, up, down, 0.6, edges, period)
    assert widths[0] == pytest.approx(0.4e-9, abs=2e-12)
    assert widths[1] == pytest.approx(0.4e-9, abs=2e-12)
    assert widths[2] is None
    swapped = net_widths(time, down, up, 0.6, edges, period)
    assert swapped[0] == pytest.approx(-0.4e-9, abs=2e-12)


# reference spur
def test_spur_of_known_ripple():
    assert spur_dbc(1e-3, 400e6, 125e6) == pytest.approx(20 * np.log10(1.6e-3), abs=1e-9)
    assert spur_dbc(2e-3, 400e6, 125e6) - spur_dbc(1e-3, 400e6, 125e6) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(ValueError):
        spur_dbc(0.0, 400e6, 125e6)


def test_tone_amplitude_of_a_sine_with_harmonic():
    time = np.linspace(0, 100e-9, 40001)
    signal = 0.575 + 2e-3 * np.sin(2 * np.pi * 125e6 * time + 0.3) + 1e-3 * np.sin(2 * np.pi * 250e6 * time)
    assert tone_amplitude(time, signal, 125e6, 10) == pytest.approx(2e-3, rel=1e-3)
    ramp = signal + 1e-3 * time / 100e-9
    assert tone_amplitude(time, ramp, 125e6, 10) == pytest.approx(2e-3, rel=2e-2)
    with pytest.raises(SimulationOutputError, match="shorter"):
        tone_amplitude(time, signal, 125e6, 20)


# preset settling
def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 10001)
    start = 1e-6
    signal = np.where(time < start, 0.0, 0.575 * (1 - np.exp(-(time - start) / 1e-6)))
    assert settle_time(time, signal, 0.575, 0.00575, start) == pytest.approx(np.log(100) * 1e-6, abs=2e-9)
    with pytest.raises(SimulationOutputError, match="not settled"):
        settle_time(time, signal, 0.575, 1e-6, start)
    assert settle_time(time, np.full_like(time, 0.575), 0.575, 1e-3, start) == 0.0


# dump recovery
def test_recovery_time_of_an_exponential_about_an_offset():
    time = np.linspace(0, 40e-9, 40001)
    start = 10e-9
    control = 0.575 + 0.05 * (time > start)
    for sign in (1, -1):
        dump = control + 0.012 + np.where(time < start, 0.0, sign * 0.1 * np.exp(-(time - start) / 2e-9))
        # 0.1 V decays to 5 mV after 2 ns * ln 20
        recovery = recovery_time(time, dump, control, (5e-9, 9.9e-9), start, 39e-9, 5e-3)
        assert recovery == pytest.approx(2e-9 * np.log(20), abs=5e-12)
    slow = control + 0.012 + np.where(time < start, 0.0, 0.1 * np.exp(-(time - start) / 4e-9))
    assert recovery_time(time, slow, control, (5e-9, 9.9e-9), start, 39e-9, 5e-3) == pytest.approx(
        2 * 2e-9 * np.log(20), abs=5e-12)


def test_recovery_time_fails_without_quiet_window_or_settling():
    time = np.linspace(0, 20e-9, 2001)
    dump = np.where(time > 10e-9, 0.7, 0.575)
    control = np.full_like(time, 0.575)
    with pytest.raises(SimulationOutputError, match="quiet"):
        recovery_time(time, dump, control, (30e-9, 31e-9), 10e-9, 19e-9, 5e-3)
    with pytest.raises(SimulationOutputError, match="not settled"):
        recovery_time(time, dump, control, (5e-9, 9e-9), 10e-9, 19e-9, 5e-3)
    with pytest.raises(SimulationOutputError):
        recovery_time(time, dump[:-1], control, (5e-9, 9e-9), 10e-9, 19e-9, 5e-3)
    with pytest.raises(SimulationOutputError, match="ends before"):
        recovery_time(time, dump, control, (5e-9, 9e-9), 10e-9, 25e-9, 5e-3)


def test_recovery_time_ignores_a_later_disturbance():
    time = np.linspace(0, 40e-9, 40001)
    dump = 0.575 + np.where((time > 10e-9) & (time < 12e-9), 0.1, 0.0) + np.where(time > 30e-9, 0.1, 0.0)
    control = np.full_like(time, 0.575)
    assert recovery_time(time, dump, control, (5e-9, 9e-9), 10e-9, 29e-9, 5e-3) == pytest.approx(2e-9, abs=2e-12)


# zero-error charge before the probe
def test_settled_charges_mean_and_drift():
    assert settled_charges([1.0e-15, 1.2e-15, 1.1e-15, 1.3e-15], 0.5e-15) == pytest.approx(1.15e-15)
    with pytest.raises(SimulationOutputError, match="still moves"):
        settled_charges([12e-15, 8e-15, 5e-15, 4e-15], 0.5e-15)
    with pytest.raises(SimulationOutputError, match="still moves"):
        settled_charges([4e-15, 5e-15, 8e-15, 12e-15], 0.5e-15)
    with pytest.raises(SimulationOutputError):
        settled_charges([1e-15], 0.5e-15)
    with pytest.raises(SimulationOutputError):
        settled_charges([1e-15, np.nan], 0.5e-15)


# loop gain
FILTER = (80e-12, 6.3e3, 4e-12, 2.5e3, 1e-12)


def test_open_loop_of_a_plain_capacitor():
    # with R1 and C2, C3 negligible the loop is Icp Kvco / (N C1 (2 pi f)^2)
    plain = (80e-12, 1e-3, 1e-21, 1e-3, 1e-21)
    gain = open_loop(1e6, 100e-6, 400e6, 24, plain)
    expected = 100e-6 * 400e6 / (24 * 80e-12 * (2 * np.pi * 1e6) ** 2)
    assert abs(gain) == pytest.approx(expected, rel=1e-6)
    assert np.degrees(np.angle(gain)) == pytest.approx(180, abs=1e-3) or \
        np.degrees(np.angle(gain)) == pytest.approx(-180, abs=1e-3)


def test_crossover_of_the_filter_and_its_scaling():
    unity, margin = crossover(100e-6, 400e6, 24, FILTER)
    assert unity == pytest.approx(1.541e6, rel=2e-3)
    assert margin == pytest.approx(61.05, abs=0.1)
    assert abs(open_loop(unity, 100e-6, 400e6, 24, FILTER)) == pytest.approx(1, rel=1e-6)
    # a higher gain crosses later, in either argument
    assert crossover(100e-6, 548e6, 24, FILTER)[0] > unity
    assert crossover(137e-6, 400e6, 24, FILTER)[0] > unity
    current = current_for_crossover(1.5e6, 548e6, 24, FILTER)
    assert current == pytest.approx(70.83e-6, rel=2e-3)
    assert crossover(current, 548e6, 24, FILTER)[0] == pytest.approx(1.5e6, rel=1e-6)
    with pytest.raises(ValueError):
        crossover(-70e-6, 548e6, 24, FILTER)


# phasors
def test_tone_phasor_difference_isolates_one_source():
    time = np.linspace(0, 100e-9, 40001)
    base = 0.575 + 2e-3 * np.sin(2 * np.pi * 125e6 * time)
    extra = 0.5e-3 * np.cos(2 * np.pi * 125e6 * time)
    both = tone_phasor(time, base + extra, 125e6, 10)
    alone = tone_phasor(time, base, 125e6, 10)
    assert abs(both - alone) == pytest.approx(0.5e-3, rel=1e-3)
    assert abs(both) == pytest.approx(np.hypot(2e-3, 0.5e-3), rel=1e-3)
    assert tone_amplitude(time, base, 125e6, 10) == pytest.approx(abs(alone))
