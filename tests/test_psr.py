import numpy as np
import pytest

from sscg import psr, timing

F0 = 3e9
PERIOD = 1 / F0
SENSITIVITY = 100e-12  # s/V
AMPLITUDE = 10e-3


def test_period_sensitivity_sign_and_scale():
    # a positive output deviation on a rising edge makes it cross early: the period shrinks
    assert psr.period_sensitivity(0.01, 1e10) == pytest.approx(-8e-12)
    assert psr.period_sensitivity(0.01, -1e10) == pytest.approx(8e-12)
    assert psr.period_sensitivity(0.01, 1e10, stages=2) == pytest.approx(-4e-12)


def test_step_response_of_a_shifted_ramp():
    time = np.linspace(0, 100e-12, 1001)
    nominal = 1e10 * (time - 50e-12)
    stepped = nominal + 0.002
    gain, slope = psr.step_response((time, nominal), (time, stepped), 50e-12, 0.01)
    assert gain == pytest.approx(0.2)
    assert slope == pytest.approx(1e10)
    falling = psr.step_response((time, -nominal), (time[::3], -nominal[::3] - 0.002), 50e-12, 0.01)
    assert falling == pytest.approx((-0.2, -1e10))


def test_deviation_of_a_known_ripple():
    # slow ripple: excess phase -K A cos(wt) / (w T0), so pk-pk = K A f0 / (pi fm)
    fm = 10e6
    result = psr.predict(SENSITIVITY, AMPLITUDE, fm, PERIOD, count=int(2 * F0 / fm) + 1)
    expected = SENSITIVITY * AMPLITUDE * F0 / (np.pi * fm)
    assert result["deviation_pp"] == pytest.approx(expected, rel=0.02)

    ideal = PERIOD * np.arange(result["edges"].size)
    lagging = -np.cos(2 * np.pi * fm * ideal)
    assert np.corrcoef(result["excess_phase"], lagging)[0, 1] > 0.99
    flipped = psr.predict(-SENSITIVITY, AMPLITUDE, fm, PERIOD, count=result["edges"].size)
    assert np.corrcoef(flipped["excess_phase"], lagging)[0, 1] < -0.99


def test_cycle_to_cycle_follows_the_closed_form():
    # sqrt(2) K A D sin(pi fm / f0), with D the average of the ripple over the 2N transitions
    for fm in (10e6, 500e6, F0 / 2):
        x = np.pi * fm / F0
        averaging = np.sin(x) / (2 * psr.STAGES * np.sin(x / (2 * psr.STAGES)))
        expected = np.sqrt(2) * SENSITIVITY * AMPLITUDE * averaging * np.sin(x)
        result = psr.predict(SENSITIVITY, AMPLITUDE, fm, PERIOD, count=4000)
        assert result["cycle_to_cycle"] == pytest.approx(expected, rel=0.03)


def test_cycle_to_cycle_of_a_slow_ripple_in_a_short_record():
    # two ripple periods only: the jitter is tiny beside the deviations themselves
    fm = 10e6
    x = np.pi * fm / F0
    expected = np.sqrt(2) * SENSITIVITY * AMPLITUDE * np.sin(x)
    result = psr.predict(SENSITIVITY, AMPLITUDE, fm, PERIOD, count=int(2 * F0 / fm) + 1)
    assert result["cycle_to_cycle"] == pytest.approx(expected, rel=0.03)


def test_null_at_f0():
    result = psr.predict(SENSITIVITY, AMPLITUDE, F0, PERIOD, count=200)
    assert result["cycle_to_cycle"] < 1e-6 * SENSITIVITY * AMPLITUDE
    nearby = psr.predict(SENSITIVITY, AMPLITUDE, 0.9 * F0, PERIOD, count=200)
    assert nearby["cycle_to_cycle"] > 0.01 * SENSITIVITY * AMPLITUDE


def test_measure_agrees_with_prediction_on_its_own_edges():
    result = psr.predict(SENSITIVITY, AMPLITUDE, 50e6, PERIOD, count=200)
    measured = psr.measure(result["edges"])
    assert measured["deviation_pp"] == pytest.approx(result["deviation_pp"])
    assert measured["cycle_to_cycle"] == pytest.approx(result["cycle_to_cycle"], rel=1e-3)
    assert psr.shape_agreement(measured["excess_phase"], result["excess_phase"]) > 0.999
    assert psr.shape_agreement(-measured["excess_phase"], result["excess_phase"]) < -0.999


def test_reference_removes_a_common_drift():
    # a start-up drift common to both runs, and a known 1 ps amplitude ripple response on one
    index = np.arange(600)
    reference = PERIOD * index + 3e-12 * np.exp(-index / 60.0)
    response = 1e-12 * np.sin(2 * np.pi * index / 300)
    measured = psr.measure(reference + response, reference)
    assert measured["deviation_pp"] == pytest.approx(2e-12, rel=0.05)
    assert psr.measure(reference + response)["deviation_pp"] > 2.5e-12
    assert np.corrcoef(measured["excess_phase"], response)[0, 1] > 0.9
    assert np.corrcoef(psr.measure(reference - response, reference)["excess_phase"], response)[0, 1] < -0.9


def test_pushing_from_a_known_deviation():
    # 1 MHz of swing at 10 MHz on a 3 GHz clock: 2 * 1e6 / (3e9 * 2 pi 1e7) pk-pk
    swing = 1e6
    count = int(2 * F0 / 10e6)
    ideal = PERIOD * np.arange(count)
    edges = ideal + swing / (F0 * 2 * np.pi * 10e6) * np.cos(2 * np.pi * 10e6 * ideal)
    deviation = psr.measure(edges)["deviation_pp"]
    assert psr.pushing_from_deviation(deviation, 10e6, F0) == pytest.approx(swing, rel=0.02)
    assert psr.pushing_from_deviation(2 * deviation, 10e6, F0) == pytest.approx(2 * swing, rel=0.02)
    assert psr.pushing_from_deviation(deviation, 20e6, F0) == pytest.approx(2 * swing, rel=0.02)
    for bad in ((-1e-12, 10e6, F0), (float("nan"), 10e6, F0), (1e-12, 0.0, F0), (1e-12, 10e6, -F0)):
        with pytest.raises(ValueError):
            psr.pushing_from_deviation(*bad)


def test_shares_and_dominant_in_both_orders():
    gains = {"tail": 0.01, "load": -0.03, "varactor": 0.06}
    assert psr.shares(gains) == pytest.approx({"tail": 10.0, "load": 30.0, "varactor": 60.0})
    assert psr.dominant(gains) == "varactor"
    assert psr.dominant({"varactor": 0.01, "load": -0.03, "tail": 0.002}) == "load"
    assert psr.dominant({"tail": -0.05, "varactor": 0.04}) == "tail"
    with pytest.raises(ValueError):
        psr.dominant({})


def test_bad_inputs():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="step"):
        psr.step_response((time, time), (time, time), 0.5e-9, 0.0)
    with pytest.raises(ValueError, match="outside"):
        psr.step_response((time, time), (time, time), 2e-9, 0.01)
    with pytest.raises(ValueError):
        psr.predict(SENSITIVITY, AMPLITUDE, 10e6, PERIOD, count=2)
    with pytest.raises(timing.SimulationOutputError):
        psr.measure(np.array([0.0, 1.0]))


def test_settled_response_of_a_known_drift_and_delay():
    # a 10 mV step at 1 ns that lengthens every period by 0.05 ps and, once settled,
    # leaves the edges 0.3 ps early: +5 ps/V and -30 ps/V
    nominal = PERIOD / 2 * np.arange(80)
    settled = (nominal - 1e-9) / PERIOD * 0.05e-12 - 0.3e-12
    transient = -0.2e-12 * np.exp(-(nominal - 1e-9) / 0.5e-9)
    stepped = nominal + np.where(nominal > 1e-9, settled + transient, 0.0)
    sensitivity, delay = psr.settled_response(nominal, stepped, 0.01, 6e-9, 1e-9, PERIOD)
    assert sensitivity == pytest.approx(5e-12, rel=0.01)
    assert delay == pytest.approx(-30e-12, rel=0.01)
    flipped = psr.settled_response(nominal, 2 * nominal - stepped, 0.01, 6e-9, 1e-9, PERIOD)
    assert flipped == pytest.approx((-5e-12, 30e-12), rel=0.01)
    gain = psr.gain_from_sensitivity(5e-12, 1e10)
    assert psr.period_sensitivity(gain, 1e10) == pytest.approx(5e-12)
    with pytest.raises(ValueError, match="edges"):
        psr.settled_response(nominal, stepped, 0.01, 1.0, 1e-9, PERIOD)


def test_delay_term_adds_in_quadrature_and_keeps_the_null():
    # slow ripple: excess phase -K A cos(wt) / (w T0) + d A sin(wt), over 20 ripple periods
    # so that the least-squares clock takes little of the sine
    fm = 10e6
    count = int(20 * F0 / fm) + 1
    integral = SENSITIVITY * AMPLITUDE * F0 / (2 * np.pi * fm)
    delay = integral / AMPLITUDE
    result = psr.predict(SENSITIVITY, AMPLITUDE, fm, PERIOD, count, delay=delay)
    assert result["deviation_pp"] == pytest.approx(2 * np.hypot(integral, delay * AMPLITUDE), rel=0.05)
    ideal = PERIOD * np.arange(count)
    assert np.corrcoef(psr.predict(0.0, AMPLITUDE, fm, PERIOD, count, delay=delay)["excess_phase"],
                       np.sin(2 * np.pi * fm * ideal))[0, 1] > 0.99
    null = psr.predict(SENSITIVITY, AMPLITUDE, F0, PERIOD, 200, delay=delay)
    assert null["cycle_to_cycle"] < 1e-6 * SENSITIVITY * AMPLITUDE


RING = """
.subckt demo_stage inp inn outp outn vb vcc vss
xq1 outn inp e vss npn13G2 Nx=1
xq2 outp inn e vss npn13G2 Nx=1
xr1 vcc outp vss rppd w=1u l=1.8u
xr2 vcc outn vss rppd w=1u l=1.8u
xvar vb outp vb vb sg13_hv_pmos w=8u l=1u ng=4 as=2p ad=2p ps=9u pd=9u
.ends demo_stage
.subckt ring p n vb vcc vss
x1 n p p n vb vcc vss demo_stage
xrb vcc vb vss rppd w=4u l=30u
xcb vb vcc cap_cmim w=36u l=36u
xmt t t vcc vcc sg13_hv_pmos w=8u l=1u as=2p ad=2p ps=9u pd=9u
xqf vcc p f vss npn13G2 Nx=1
.ends ring
"""


def test_supply_split_by_source():
    import sys
    from pathlib import Path

    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    from ring_psr import split_supply

    text, counts = split_supply(RING)
    assert counts == {"tail": 1, "load": 2, "varactor": 2, "follower": 1}
    lines = text.splitlines()
    assert "xr1 psr_load outp vss rppd w=1u l=1.8u" in lines
    assert "xrb psr_varactor vb vss rppd w=4u l=30u" in lines
    assert "xcb vb psr_varactor cap_cmim w=36u l=36u" in lines
    assert "xqf psr_follower p f vss npn13G2 Nx=1" in lines
    assert "xmt t t vcc vcc sg13_hv_pmos w=8u l=1u as=2p ad=2p ps=9u pd=9u" in lines
    assert "x1 n p p n vb vcc vss psr_load psr_varactor psr_follower demo_stage" in lines
    with pytest.raises(Exception, match="loads and varactor"):
        split_supply(RING.replace("xvar", "*xvar"))


def test_supply_split_follows_a_segmented_resistor():
    import sys
    from pathlib import Path

    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    from ring_psr import split_supply

    # an extraction's R_b in two segments, with wiring capacitance on the joint and one
    # segment of a load beside it whose joint also holds a transistor
    segmented = RING.replace("xrb vcc vb vss rppd w=4u l=30u",
                             "xrb1 j vcc vss rppd w=4u l=15u\nxrb2 j vb vss rppd w=4u l=15u\ncj j vcc 5e-17")
    segmented = segmented.replace("xmt t t vcc vcc", "xrt vcc u vss rppd w=1u l=2u\nxru u t vss rppd w=1u l=2u\n"
                                  "xmu u t vss vss sg13_hv_nmos w=1u l=1u\nxmt t t vcc vcc")
    text, counts = split_supply(segmented)
    assert counts == {"tail": 2, "load": 2, "varactor": 3, "follower": 1}
    lines = text.splitlines()
    assert "xrb1 j psr_varactor vss rppd w=4u l=15u" in lines
    assert "cj j psr_varactor 5e-17" in lines
    assert "xrt vcc u vss rppd w=1u l=2u" in lines


def _bench_module():
    import sys
    from pathlib import Path

    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import ring_psr
    return ring_psr


def test_ripple_rail_and_code_levels():
    from pathlib import Path

    ring_psr = _bench_module()
    bench = ring_psr.Bench(Path("."), "header.sp", "cells.sp", None)
    with pytest.raises(ValueError, match="rail"):
        ring_psr.ripple_edges(bench, ring_psr.Setting(5), "bad", 0.01, 10e6, 2e-7, 1 / F0, 50, "vss")

    # code 5 sets b0 and b2; fine at mid code sets f4; the ripple source drives the same vdd node
    deck = bench.circuit(ring_psr.Setting(5), ring_psr.steady(["vcc"]), False,
                         "vvdd vdd 0 dc {vdd} sin({vdd} 0.01 1e+07)")
    ring = next(line for line in deck if line.startswith("xring")).split()
    assert ring[3:14] == ["vdd", "0", "vdd", "0", "0", "0", "0", "0", "0", "vdd", "vdd"]
    assert "vvdd vdd 0 dc {vdd} sin({vdd} 0.01 1e+07)" in deck
    assert not any(line.startswith("vvdd vdd 0 {vdd}") for line in deck)
    assert "xlpf vctrl vtune vdd vmid vdd 0 lpf" in deck
    assert not any(line.startswith("vhold") for line in deck)

    # fine code 11 sets f0, f1 and f3, and the preset holds the level given
    deck = bench.circuit(ring_psr.Setting(5, 11, 0.4512), ring_psr.steady(["vcc"]), False)
    ring = next(line for line in deck if line.startswith("xring")).split()
    assert ring[8:13] == ["vdd", "vdd", "0", "vdd", "0"]
    assert "vhold hold 0 0.45120" in deck
    assert "xlpf vctrl vtune vdd hold vdd 0 lpf" in deck
    assert next(line for line in deck if line.startswith("xwin")).split()[4] == "vmid"


def test_lock_level_of_a_known_curve():
    ring_psr = _bench_module()
    levels = [0.45, 0.575, 0.70]

    # a straight line of 600 MHz/V through 2.97 GHz at vmid locks 50 mV above it
    line = [2.97e9 + 600e6 * (level - 0.575) for level in levels]
    assert ring_psr.lock_level(levels, line) == (pytest.approx(0.625, abs=1e-6), 0)
    # a bending curve: the parabola through the points, solved exactly
    bent = [2.90e9, 2.98e9, 3.02e9]
    lock, side = ring_psr.lock_level(levels, bent)
    curve = np.polynomial.Polynomial.fit(levels, bent, 2)
    assert side == 0 and curve(lock) == pytest.approx(3e9, rel=1e-9)
    assert 0.575 < lock < 0.70
    # outside the window on either side: the edge and the side
    assert ring_psr.lock_level(levels, [3.01e9, 3.05e9, 3.08e9]) == (0.45, -1)
    assert ring_psr.lock_level(levels, [2.90e9, 2.93e9, 2.96e9]) == (0.70, 1)
    for bad in (([0.45, 0.575], [2.9e9, 3.0e9]), ([0.45, 0.70, 0.575], line),
                (levels, [3.0e9, 2.98e9, 3.02e9]), (levels, [2.9e9, float("nan"), 3.1e9])):
        with pytest.raises(ValueError):
            ring_psr.lock_level(*bad)


def test_fine_code_for_a_level():
    ring_psr = _bench_module()
    # 2 % slow at mid code: about 3.6 LSBs of -0.55 % fewer, so code 12
    assert ring_psr.fine_code_for(3e9 / 1.02) == 12
    assert ring_psr.fine_code_for(3e9 * 1.02) == 20
    assert ring_psr.fine_code_for(3e9) == 16
    assert ring_psr.fine_code_for(3e9 / 1.02, step=-0.011) == 14
    # held at the ends of the bank
    assert ring_psr.fine_code_for(2.0e9) == 0
    assert ring_psr.fine_code_for(4.0e9) == 31
    for bad in ((float("nan"),), (-3e9,), (3e9, 3e9, 0.01)):
        with pytest.raises(ValueError):
            ring_psr.fine_code_for(*bad)


def test_worst_level_in_both_orders():
    ring_psr = _bench_module()
    assert ring_psr.worst_level({"lock": 4.1e-12, "low": 6.7e-12, "high": 3.4e-12}) == ("low", 6.7e-12)
    assert ring_psr.worst_level({"high": 6.7e-12, "low": 4.1e-12, "lock": 3.4e-12}) == ("high", 6.7e-12)
    assert ring_psr.worst_level({"lock": 3.4e-12, "high": 4.1e-12, "low": 2.0e-12}) == ("high", 4.1e-12)
    for bad in ({}, {"lock": float("nan"), "low": 1e-12}, {"lock": -1e-12}):
        with pytest.raises(ValueError):
            ring_psr.worst_level(bad)


def test_window_settings_place_the_lock_point(monkeypatch):
    ring_psr = _bench_module()
    period = 1 / 2.97e9
    vmid_run = {"time": np.arange(0, 5e-9, period / 50), "vtune": 0.575, "window_low": 0.45,
                "window_high": 0.70}
    vmid_run["p1"] = np.sin(2 * np.pi * vmid_run["time"] / period)
    vmid_run["n1"] = -vmid_run["p1"]

    def curve(gain):
        def frequency_at(bench, setting, name):
            return 2.97e9 + gain * (setting.hold - 0.575), {"vtune": setting.hold}
        return frequency_at

    # 600 MHz/V: lock 50 mV above vmid; the low level runs 3.5 % slow, the high 1.5 % fast
    monkeypatch.setattr(ring_psr, "frequency_at", curve(600e6))
    settings, edges, lock, side = ring_psr.window_settings(None, 22, vmid_run)
    assert side == 0 and lock == pytest.approx(0.625, abs=1e-4)
    assert settings["lock"] == ring_psr.Setting(22, 16, pytest.approx(0.625, abs=1e-4))
    assert settings["low"] == ring_psr.Setting(22, 10, 0.45)
    assert settings["high"] == ring_psr.Setting(22, 19, 0.70)
    assert edges["low"] == (pytest.approx(2.895e9), 0.45)

    # 200 MHz/V: the band cannot reach 3.0 GHz inside the window, so the lock takes the high level
    monkeypatch.setattr(ring_psr, "frequency_at", curve(200e6))
    settings, _, lock, side = ring_psr.window_settings(None, 22, vmid_run)
    assert (lock, side) == (0.70, 1)
    assert settings["lock"] is settings["high"]

    with pytest.raises(ring_psr.SimulationOutputError, match="outside the window"):
        ring_psr.window_settings(None, 22, dict(vmid_run, vtune=0.72))


def test_levels_to_measure_in_both_orders():
    ring_psr = _bench_module()
    assert ring_psr.levels_to_measure({"lock": 3.60e-12, "low": 5.11e-12, "high": 3.25e-12}) == ["low"]
    assert ring_psr.levels_to_measure({"lock": 5.11e-12, "low": 3.25e-12, "high": 3.60e-12}) == ["lock"]
    # slow corner of run d2p_slow: lock at 90.2 % of the worst is measured too
    assert ring_psr.levels_to_measure({"lock": 4.68e-12, "low": 4.47e-12, "high": 5.19e-12}) == ["lock", "high"]
    assert ring_psr.levels_to_measure({"lock": 4.68e-12, "low": 4.47e-12, "high": 5.19e-12}, share=0.95) == ["high"]
    for bad in ({}, {"lock": float("nan")}, {"lock": -1e-12}):
        with pytest.raises(ValueError):
            ring_psr.levels_to_measure(bad)
    with pytest.raises(ValueError):
        ring_psr.levels_to_measure({"lock": 1e-12}, share=0)


def test_judged_deviations_scale_only_upwards():
    ring_psr = _bench_module()
    predicted = {"lock": 3.0e-12, "low": 5.0e-12, "high": 4.0e-12}
    # measured 10 % above its prediction: the others are raised by 10 %
    judged, scale = ring_psr.judged_deviations(predicted, {"low": 5.5e-12})
    assert scale == pytest.approx(1.1)
    assert judged == {"lock": pytest.approx(3.3e-12), "low": 5.5e-12, "high": pytest.approx(4.4e-12)}
    # measured below its prediction: the others stay at their predictions
    judged, scale = ring_psr.judged_deviations(predicted, {"low": 4.0e-12})
    assert scale == 1.0
    assert judged == {"lock": 3.0e-12, "low": 4.0e-12, "high": 4.0e-12}
    # two measured levels: the larger ratio sets the scale, in either order
    for measured in ({"low": 5.0e-12, "high": 4.8e-12}, {"high": 4.8e-12, "low": 5.0e-12}):
        judged, scale = ring_psr.judged_deviations(predicted, measured)
        assert scale == pytest.approx(1.2)
        assert judged["lock"] == pytest.approx(3.6e-12)
    for bad in ({}, {"mid": 1e-12}, {"low": 0.0}, {"low": float("nan")}):
        with pytest.raises(ValueError):
            ring_psr.judged_deviations(predicted, bad)
