import dataclasses

import numpy as np
import pytest

from model import typical
from sscg import settle
from sscg.spiceio import SimulationOutputError

TOP = """* top
.subckt sscg_top ref div_clk b0
+ bias_en cp_en preset hi lo vcc vdd vss
xbias bias_en i_ring i_cp i_win vcc vdd vss bias
xpfd ref div_clk up upb dn dnb vdd vss pfd
xcp up upb dn dnb cp_en vctrl i_cp vdd vss cp
xlpf vctrl vtune preset vmid vdd vss lpf
xwin vtune hi lo vmid i_win vdd vss vwin
xring vtune vmid b0 ring_en tap1p tap1n i_ring vcc vdd vss ring
.ends sscg_top
"""


def test_core_keeps_the_top_wiring():
    lines = settle.core_subckt(TOP)
    assert lines[0].startswith(".subckt settle_core ref div_clk")
    assert "xcp up upb dn dnb cp_en vctrl i_cp vdd vss cp" in lines
    assert not any(line.startswith("xring") for line in lines)
    # the ring's bias output is loaded, the pump's and window's go to their blocks
    loads = [line.split()[0] for line in lines if line.startswith("xload_")]
    assert loads == ["xload_i_ring"]


def test_core_follows_a_swapped_pair():
    swapped = TOP.replace("xcp up upb dn dnb", "xcp dn dnb up upb")
    assert "xcp dn dnb up upb cp_en vctrl i_cp vdd vss cp" in settle.core_subckt(swapped)


def test_core_without_a_block_fails():
    with pytest.raises(SimulationOutputError):
        settle.core_subckt(TOP.replace("vwin\n", "vwin2\n"))
    with pytest.raises(SimulationOutputError):
        settle.core_subckt(TOP.replace("sscg_top", "other_top"))


def test_from_fit_picks_the_nearest_band_with_its_lock_point():
    fit = typical()
    ring = settle.from_fit(fit)
    # band 17 at 2.9959 GHz is nearest 2.9925 GHz; the lock point sits below vmid
    assert ring.band == 17
    assert ring.ring_hz == pytest.approx(2.9959e9)
    expected = fit.vmid + (settle.MODULUS * settle.FREF - 2.9959e9) / fit.gain_hz_per_v[17]
    assert ring.lock_point(settle.MODULUS * settle.FREF) == pytest.approx(expected)
    assert expected < fit.vmid


def test_from_fit_without_a_band_in_reach_fails():
    fit = typical()
    fit.band_hz = [value * 1.5 for value in fit.band_hz]
    with pytest.raises(SimulationOutputError):
        settle.from_fit(fit)


def test_ring_divider_rejects_garbled_figures():
    with pytest.raises(ValueError):
        settle.RingDivider(17, 3e9, -500e6, 0.575, 400e-12)
    with pytest.raises(ValueError):
        settle.RingDivider(17, float("nan"), 500e6, 0.575, 400e-12)
    with pytest.raises(ValueError):
        settle.RingDivider(17, 3e9, 500e6, 0.575, 400e-12, curve=((0.4, 3.0e9), (0.5, 2.9e9)))
    with pytest.raises(ValueError):
        settle.RingDivider(17, 3e9, 500e6, 0.575, 400e-12, curve=((0.4, 3.0e9),))


def curved_fit():
    import dataclasses
    fit = typical()
    levels = [0.35, 0.40, 0.45, 0.50, 0.575, 0.625, 0.675, 0.725, 0.80]
    curves = {str(band): [fit.band_hz[band] + 600e6 * (v - 0.575) - 400e6 * (v - 0.575) ** 2 for v in levels]
              for band in (16, 17, 18)}
    return dataclasses.replace(fit, tune_v=levels, tune_hz=curves,
                               gain_hz_per_v=[600e6 * (f / fit.band_hz[17]) ** 2 for f in fit.band_hz])


def test_from_fit_takes_the_measured_curve():
    fit = curved_fit()
    ring = settle.from_fit(fit)
    target = settle.MODULUS * settle.FREF
    assert ring.band == 17
    assert ring.curve[0][0] == pytest.approx(0.35) and ring.curve[-1][0] == pytest.approx(0.80)
    # the 5 mV table reads the curve's lock point within a tenth of a millivolt
    assert ring.lock_point(target) == pytest.approx(fit.lock_point(17, target), abs=1e-4)
    assert ring.kvco == pytest.approx(fit.gain_at(17, fit.lock_point(17, target)), rel=1e-9)
    with pytest.raises(SimulationOutputError):
        ring.lock_point(3.5e9)


def test_deck_presets_the_filter_at_the_lock_point():
    ring = settle.RingDivider(17, 3.0e9, 500e6, 0.575, 400e-12)
    text = settle.deck("header.sp", "cells.sp", 1.2, 2.5, ring)
    vtune = 0.575 + (settle.MODULUS * settle.FREF - 3.0e9) / 500e6
    assert f"v(xcore.vctrl)={vtune:.5f}" in text
    assert "bcurve dfreq 0 v = pwl(v(vtune), -1.4250, -0.5, -0.4250, -0.5, 1.5750, 0.5, 2.5750, 0.5)" in text
    assert "xring dfreq ckp ckn vcc 0 beh_ring_curve f0=3e+09" in text
    assert "delay=4e-10" in text
    assert "xcore ref div_clk vdd cp_en preset hi lo vtune vcc vdd 0 settle_core" in text


def test_deck_carries_the_curve_table():
    ring = settle.from_fit(curved_fit())
    text = settle.deck("header.sp", "cells.sp", 1.2, 2.5, ring)
    line = next(line for line in text.splitlines() if line.startswith("bcurve"))
    pairs = [float(value) for value in line.split("pwl(v(vtune),")[1].rstrip(")").split(",")]
    volts, offsets = np.array(pairs[0::2]), np.array(pairs[1::2])
    # held a volt beyond each end, rising in between
    assert volts.size == 93 and np.all(np.diff(volts) > 0)
    assert offsets[0] == offsets[1] and offsets[-1] == offsets[-2]
    assert np.all(np.diff(offsets[1:-1]) > 0)
    at_vmid = offsets[np.argmin(np.abs(volts - 0.575))]
    assert at_vmid == pytest.approx(0.0, abs=1e-6)
    assert offsets[-1] == pytest.approx((600e6 * 0.225 - 400e6 * 0.225 ** 2) / 1e9, rel=1e-5)


def edges_to_waves(ref, div, step=5e-12):
    """Square waves of 4 ns high time rising at the given edges, on one time grid."""
    time = np.arange(0, max(ref[-1], div[-1]) + 10e-9, step)

    def square(rising):
        value = np.zeros_like(time)
        for edge in rising:
            value[(time >= edge) & (time < edge + 4e-9)] = 1.2
        return value

    return {"time": time, "ref": square(ref), "div": square(div)}


def test_runaway_tells_a_lock_from_a_drift():
    ref = 10e-9 + 8e-9 * np.arange(60)
    locked = edges_to_waves(ref, ref + 50e-12)
    assert settle.runaway(locked, 1.2) is None
    # the divider slow by 0.5 %: 40 ps more each cycle
    drifting = edges_to_waves(ref, ref + 40e-12 * np.arange(60))
    assert settle.runaway(drifting, 1.2) == pytest.approx(40e-12 * 59, abs=10e-12)
    with pytest.raises(SimulationOutputError):
        settle.runaway(edges_to_waves(ref[:20], ref[:20]), 1.2)



def test_run_cycles_grows_with_a_slower_loop():
    fit = typical()
    band = settle.from_fit(fit).band
    cycles = settle.run_cycles(fit, band)
    assert cycles >= settle.CYCLES and cycles % 16 == 0
    # a quarter of the pump current narrows the loop and lengthens its tail
    weak = dataclasses.replace(fit, icp_up=fit.icp_up / 4, icp_down=fit.icp_down / 4)
    assert settle.run_cycles(weak, band) > cycles + 2 * settle.WINDOW


def test_run_cycles_fails_when_the_model_never_settles():
    fit = typical()
    band = settle.from_fit(fit).band
    with pytest.raises(SimulationOutputError):
        settle.run_cycles(fit, band, horizon=settle.WINDOW + 8)
