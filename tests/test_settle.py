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


def test_deck_presets_the_filter_at_the_lock_point():
    ring = settle.RingDivider(17, 3.0e9, 500e6, 0.575, 400e-12)
    text = settle.deck("header.sp", "cells.sp", 1.2, 2.5, ring)
    vtune = 0.575 + (settle.MODULUS * settle.FREF - 3.0e9) / 500e6
    assert f"v(xcore.vctrl)={vtune:.5f}" in text
    assert "beh_ring f0=3e+09 v0=0.57500 kvco=5e+08" in text
    assert "delay=4e-10" in text
    assert "xcore ref div_clk vdd cp_en preset hi lo vtune vcc vdd 0 settle_core" in text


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

