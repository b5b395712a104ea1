import numpy as np
import pytest

from sscg import lockcheck
from sscg.spiceio import SimulationOutputError

VDD = 1.2
T_REF = 8e-9

FILTER = """* filter
.subckt other a b
xc0 a b cap_cmim w=5u l=5u
.ends other
.subckt lpf vctrl vtune preset vmid vdd vss
xr1 vctrl z vss rppd w=2u l=48.5u b=0
xc1a z vss cap_cmim w=73u l=73u
xc2 vctrl vss cap_cmim w=51.6u l=51.6u
xcw1 vctrl vss cparasitic c=30f
xnt vctrl preset vmid vss sg13_lv_nmos w=4u l=0.13u
.ends lpf
"""


def test_filter_capacitors_reads_only_the_filter():
    assert lockcheck.filter_capacitors(FILTER) == ["xc1a", "xc2", "xcw1"]
    assert lockcheck.capacitor_probes(["xc2"]) == ["@c.xtop.xlpf.xc2.c1[i]"]


def test_filter_capacitors_missing_subcircuit_fails():
    with pytest.raises(SimulationOutputError):
        lockcheck.filter_capacitors(FILTER.replace("lpf", "lpx"))
    with pytest.raises(SimulationOutputError):
        lockcheck.filter_capacitors(".subckt lpf a b\nxr1 a b 0 rppd w=1u l=1u\n.ends lpf\n")


def pulses(time, edges, width, amplitude):
    current = np.zeros_like(time)
    for edge in edges:
        current[(time >= edge) & (time < edge + width)] = amplitude
    return current


def test_net_charge_of_known_pulses():
    time = np.linspace(0, 80e-9, 80001)
    up = pulses(time, [8e-9, 16e-9, 24e-9], 1e-9, 100e-6)
    down = pulses(time, [40e-9], 0.5e-9, -100e-6)
    # three 100 fC pulses and one -50 fC, split over two capacitors
    charge = lockcheck.net_charge(time, [0.9 * (up + down), 0.1 * (up + down)], 4e-9, 60e-9)
    assert charge == pytest.approx(250e-15, rel=2e-3)
    # the window leaves out the first pulse
    assert lockcheck.net_charge(time, [up], 12e-9, 60e-9) == pytest.approx(200e-15, rel=2e-3)


def test_net_charge_window_outside_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(SimulationOutputError):
        lockcheck.net_charge(time, [np.zeros(101)], 5e-9, 12e-9)
    with pytest.raises(SimulationOutputError):
        lockcheck.net_charge(time, [np.zeros(100)], 1e-9, 5e-9)


def test_correction_sign():
    # divider late needs charge in, divider early needs charge out
    assert lockcheck.correction_ok(200e-12, 150e-15) == 1
    assert lockcheck.correction_ok(-200e-12, -150e-15) == 1
    assert lockcheck.correction_ok(200e-12, -150e-15) == 0
    assert lockcheck.correction_ok(-200e-12, 150e-15) == 0
    # a dead pump is no correction
    assert lockcheck.correction_ok(-200e-12, -1e-15) == 0
    with pytest.raises(SimulationOutputError):
        lockcheck.correction_ok(10e-12, -150e-15)


def test_flipped_bits():
    # words 7 8 6: 0111, 1000, 0110 flip every bit
    assert lockcheck.flipped_bits([23, 24, 22]) == 4
    # words 7 and 5 differ in bit 1 only
    assert lockcheck.flipped_bits([23, 21, 23]) == 1
    with pytest.raises(SimulationOutputError):
        lockcheck.flipped_bits([23])


def clock(rising, period, high=VDD):
    edge = 10e-12
    points = []
    for start in rising:
        fall = start + period / 2
        points += [(start - edge, 0.0), (start + edge, high), (fall - edge, high), (fall + edge, 0.0)]
    time, value = zip(*points)
    return np.array(time), np.array(value)


def loop_waves(moduli, error, wrong_at=None):
    """Reference, divider, oscillator and word of an ideal run; the word commands the next cycle."""
    vco_period = T_REF / 24
    div_rising = [2e-9 + error]
    for modulus in moduli:
        div_rising.append(div_rising[-1] + modulus * vco_period)
    vco_rising = []
    for index, modulus in enumerate(moduli):
        count = modulus + (1 if index == wrong_at else 0)
        step = (div_rising[index + 1] - div_rising[index]) / count
        vco_rising += [div_rising[index] + k * step for k in range(count)]
    time = np.arange(0, div_rising[-1] + 2e-9, 2e-12)
    ref_t, ref_v = clock([2e-9 + k * T_REF for k in range(len(moduli) + 1)], T_REF)
    div_t, div_v = clock(div_rising, 4e-9)
    vco_t, vco_v = clock(vco_rising, vco_period)
    # word for cycle k + 1 is present at divider edge k
    word = np.full(time.shape, float(moduli[0] - 16))
    for index in range(len(moduli) - 1):
        word[time >= div_rising[index] - 1e-9] = moduli[index + 1] - 16
    return {
        "time": time,
        "ref": np.interp(time, ref_t, ref_v),
        "div": np.interp(time, div_t, div_v),
        "vco": np.interp(time, vco_t, vco_v) - VDD / 2,
        "word": word,
    }


def test_divider_cycles_counts_and_error():
    moduli = [23, 26, 21, 26, 22, 25, 23, 24, 23]
    data = loop_waves(moduli, -250e-12)
    cycles = lockcheck.divider_cycles(data, VDD, latency=1)
    assert list(cycles["counts"]) == list(cycles["commanded"])
    assert list(cycles["counts"]) == moduli[1:len(cycles["counts"]) + 1]
    assert cycles["errors"][0] == pytest.approx(-250e-12, abs=2e-12)


def test_divider_cycles_catches_a_wrong_count():
    moduli = [23, 26, 21, 26, 22, 25, 23, 24, 23]
    cycles = lockcheck.divider_cycles(loop_waves(moduli, 0.0, wrong_at=3), VDD, latency=1)
    wrong = np.flatnonzero(cycles["counts"] != cycles["commanded"])
    assert list(wrong) == [2]


def test_step_error_pct():
    cycles = np.arange(80)
    model = 400e-12 * np.exp(-cycles / 12.0)
    run = 30e-12 + 400e-12 * np.exp(-cycles / 12.0)
    assert lockcheck.step_error_pct(run, model, 16) == pytest.approx(0.0, abs=0.01)
    # a run that settles at half the model's rate: the largest gap over the step
    slow = 400e-12 * np.exp(-cycles / 24.0)
    gap = np.max(np.abs(slow - np.mean(slow[-16:]) - (model - np.mean(model[-16:]))))
    expected = 100 * gap / (slow[0] - np.mean(slow[-16:]))
    assert lockcheck.step_error_pct(slow, model, 16) == pytest.approx(expected, rel=1e-9)
    assert lockcheck.step_error_pct(model, slow, 16) > 20


def test_step_error_pct_wrong_sign_or_short_fails():
    cycles = np.arange(80)
    model = 400e-12 * np.exp(-cycles / 12.0)
    with pytest.raises(SimulationOutputError):
        lockcheck.step_error_pct(model, -model, 16)
    with pytest.raises(SimulationOutputError):
        lockcheck.step_error_pct(model[:10], model[:10], 16)
    with pytest.raises(SimulationOutputError):
        lockcheck.step_error_pct(model, np.full(80, np.nan), 16)


def test_cpu_seconds():
    log = "Total analysis time (seconds) = 12.5\nTotal analysis time (seconds) = 0.5\n"
    assert lockcheck.cpu_seconds(log) == pytest.approx(13.0)
    with pytest.raises(SimulationOutputError):
        lockcheck.cpu_seconds("no time here")
