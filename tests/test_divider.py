import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import divider  # noqa: E402
from sscg.restart import flat_devices  # noqa: E402
from sscg.spiceio import SimulationOutputError, StepFailure  # noqa: E402


def ring(band, vtune, at_zero=3.1e9, gain=450e6, step=0.03):
    """A made-up ring: 3 % slower each code, linear in vtune."""
    return at_zero / (1 + step) ** band + gain * (vtune - 0.575)


def search(target, band, runs=6):
    tried = []
    setting = (band, 0.575)
    for _ in range(runs):
        tried.append((*setting, ring(*setting)))
        if abs(tried[-1][2] / target - 1) < 1e-3:
            return tried
        setting = divider.next_setting(target, tried)
    return tried


@pytest.mark.parametrize("target, band", [(3.0e9, 1), (3.2e9, 0), (3.0e9, 0), (2.9e9, 3)])
def test_search_reaches_the_target_within_three_runs(target, band):
    tried = search(target, band)
    assert len(tried) <= 3
    assert tried[-1][2] == pytest.approx(target, rel=1e-3)
    assert 0.35 <= tried[-1][1] <= 0.80


def test_too_fast_lowers_vtune_and_too_slow_raises_it():
    assert divider.next_setting(3.0e9, [(5, 0.575, 3.03e9)])[1] < 0.575
    assert divider.next_setting(3.0e9, [(5, 0.575, 2.97e9)])[1] > 0.575
    band, vtune = divider.next_setting(3.0e9, [(5, 0.575, 2.97e9)], gain=500e6)
    assert (band, vtune) == (5, pytest.approx(0.575 + 0.06, abs=1e-4))


def test_slope_comes_from_two_runs_at_one_code():
    band, vtune = divider.next_setting(3.0e9, [(5, 0.5, 2.9e9), (5, 0.6, 2.95e9)], gain=1e12)
    assert vtune == pytest.approx(0.7, abs=1e-4)


def test_far_miss_moves_the_code_the_right_way():
    # too fast: a higher code adds capacitance
    band, vtune = divider.next_setting(3.0e9, [(5, 0.575, 3.2e9)])
    assert band == 5 + round(math.log(3.2 / 3.0) / math.log(1 + divider.BAND_STEP))
    assert vtune == pytest.approx(0.575)
    band, _ = divider.next_setting(3.2e9, [(5, 0.575, 3.0e9)])
    assert band < 5


def test_no_code_left_fails():
    with pytest.raises(SimulationOutputError):
        divider.next_setting(3.0e9, [(31, 0.575, 3.5e9)])
    with pytest.raises(SimulationOutputError):
        divider.next_setting(3.0e9, [(0, 0.575, 2.5e9)])


RING = """\
.subckt ring_node node qb0 qb1 qf3 qf4 vb vss
xc0 node c0 cap_cmim w=1.45u l=1.45u
xc1 node c1 cap_cmim w=1.45u l=2.9u
xs0 c0 qb0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xs1 c1 qb1 vss vss sg13_lv_nmos w=1.2u l=0.13u
xf3a node m3 cap_cmim w=2.28u l=4.56u
xf3b m3 d3 cap_cmim w=2.28u l=4.56u
xt3 d3 qf3 vss vss sg13_lv_nmos w=1.2u l=0.13u
xk3 m3 vss vss vss sg13_lv_nmos w=0.15u l=0.13u
xf4a node m4 cap_cmim w=4.56u l=4.56u
xf4b m4 d4 cap_cmim w=4.56u l=4.56u
xt4 d4 qf4 vss vss sg13_lv_nmos w=2.4u l=0.13u
xk4 m4 vss vss vss sg13_lv_nmos w=0.15u l=0.13u
xvar vb node vb vb sg13_hv_pmos w=21u l=0.4u
.ends ring_node
.subckt ring vtune vref b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 en p1 n1 vcc vdd vss
xl1p p1 qb0 qb1 qf3 qf4 vb vss ring_node
xl4n n1 qb0 qb1 qf3 qf4 vb vss ring_node
xrb1 vcc joint vss rppd w=4u l=16.3u
xrb2 joint vb vss rppd w=4u l=16.3u
.ends ring
"""
RING_DEVICES = flat_devices(RING, "ring")

POWERED = {"tap1p": 2.4, "tap1n": 2.4, "vtune": 0.575, "xring.vb": 1.3, "xring.joint": 1.9, "xring.xl1p.c1": 0.2,
           "xring.xl1p.c0": 0.0, "xring.xl4n.d4": 0.0, "xring.xl4n.m4": 0.4, "xring.xl4n.m3": 0.4,
           "xring.xl4n.d3": 0.0, "xring.xl1p.xc1.1": 0.2, "xdiv.x1.q2p": 2.2, "xwin.t": 0.3}


def test_start_state_kicks_tap_one_and_guesses_what_follows_the_settings():
    held, guessed = divider.start_state(POWERED, (0b00011, 16), (0b00001, 16), RING_DEVICES)
    assert held["tap1p"] - held["tap1n"] == pytest.approx(divider.RING_KICK)
    assert set(guessed) == {"vtune", "xring.vb", "xring.joint", "xring.xl1p.c1", "xring.xl1p.xc1.1", "xwin.t"}
    assert held["xring.xl1p.c0"] == 0.0 and held["xdiv.x1.q2p"] == 2.2
    held, guessed = divider.start_state(POWERED, (0b00011, 16), (0b00011, 16), RING_DEVICES)
    assert "xring.xl1p.c1" in held and "xring.xl4n.d4" in held and "xring.joint" in guessed


def test_start_state_guesses_the_fine_bank_line_of_a_changed_bit_and_holds_its_middle_plate():
    held, guessed = divider.start_state(POWERED, (0b00011, 16), (0b00011, 0), RING_DEVICES)
    assert "xring.xl4n.d4" in guessed
    assert {"xring.xl4n.m4", "xring.xl4n.m3", "xring.xl4n.d3"} <= set(held)


def test_start_state_without_the_tap_fails():
    with pytest.raises(SimulationOutputError):
        divider.start_state({"vtune": 0.5}, (0, 16), (0, 16), RING_DEVICES)


def test_netlist_sets_code_and_vtune(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    lines = divider.netlist((0b10010, 0b00101, 0.6123), 1.2, False, ["0 0"] * 4, ({"a": 1.0}, {"b": 2.0}))
    codes = {line.split()[0]: line.split()[1] for line in lines if line.startswith(("xrb", "xrf"))}
    assert codes == {"xrb0": "0", "xrb1": "logic", "xrb2": "0", "xrb3": "0", "xrb4": "logic",
                     "xrf0": "logic", "xrf1": "0", "xrf2": "logic", "xrf3": "0", "xrf4": "0"}
    assert "vtsrc vtsrc 0 0.6123" in lines
    assert ".ic v(a)=2" not in lines and ".ic v(a)=1" in lines and ".nodeset v(b)=2" in lines
    ring = next(line for line in lines if line.startswith("xring "))
    assert " ckp ckn " in ring
    assert any(line.startswith("xdiv ckp ckn ") for line in lines)


class FakeNgspice:
    """Stands in for run_ngspice: fails the first `failures` runs with `error`, records the tran lines."""

    def __init__(self, failures, error):
        self.failures = failures
        self.error = error
        self.runs = []

    def __call__(self, folder, name, deck):
        tran = next(line for line in deck.splitlines() if line.startswith("tran "))
        self.runs.append((name, tran))
        if len(self.runs) <= self.failures:
            raise self.error
        return ""


@pytest.fixture
def fake(monkeypatch, tmp_path):
    def install(failures, error):
        monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
        (tmp_path / ".spiceinit").write_text("")
        ngspice = FakeNgspice(failures, error)
        monkeypatch.setattr(divider, "run_ngspice", ngspice)
        monkeypatch.setattr(divider, "read_wrdata", lambda path, names: {"time": np.zeros(1)})
        monkeypatch.setattr(divider, "read_raw", lambda path: (["time", "v(a)"], np.array([[0.0, 1.0]])))
        monkeypatch.setattr(divider, "held_state", lambda names, table: {"a": 1.0, "vcc": 2.5})
        return ngspice
    return install


def step_of(tran):
    return float(tran.split()[1])


def test_stopped_run_is_retried_at_a_shorter_step_and_says_so(fake, tmp_path, capsys):
    ngspice = fake(1, StepFailure("stopped", 40e-9))
    _, step = divider.transient(tmp_path, "seq_3g0", (17, 16, 0.6), 1.2, ["0 0"] * 4, None, 1e-8, ["vin"], 6.6e-12)
    assert [name for name, _ in ngspice.runs] == ["seq_3g0", "seq_3g0_retry1"]
    assert step_of(ngspice.runs[1][1]) < step_of(ngspice.runs[0][1]) == pytest.approx(6.6e-12)
    assert step == pytest.approx(step_of(ngspice.runs[1][1]))
    assert "seq_3g0: timestep too small at 40.00 ns; retry 1" in capsys.readouterr().out


def test_run_stopping_every_time_fails(fake, tmp_path):
    fake(10, StepFailure("stopped", 40e-9))
    with pytest.raises(StepFailure):
        divider.transient(tmp_path, "seq_3g0", (17, 16, 0.6), 1.2, ["0 0"] * 4, None, 1e-8, ["vin"], 6.6e-12)


def test_power_on_tries_a_slower_ramp_then_finer_steps(fake, tmp_path, capsys):
    ngspice = fake(2, SimulationOutputError("ngspice failed"))
    state = divider.power_on(tmp_path, 1.2, (17, 16, 0.575))
    assert [name for name, _ in ngspice.runs] == ["power_on", "power_on_slow", "power_on_fine"]
    assert [step_of(tran) for _, tran in ngspice.runs] == pytest.approx([0.25e-9, 0.25e-9, 0.1e-9])
    assert state == {"a": 1.0}
    printed = capsys.readouterr().out
    assert "# power_on failed" in printed and "# power_on_slow failed" in printed


def test_power_on_failing_every_time_fails(fake, tmp_path):
    fake(3, SimulationOutputError("ngspice failed"))
    with pytest.raises(SimulationOutputError):
        divider.power_on(tmp_path, 1.2, (17, 16, 0.575))


def test_miscounts_split_out_odd_moduli():
    expected = [24, 24, 23, 24, 20, 27, 28]
    assert divider.miscounts(expected, expected) == (0, 0)
    assert divider.miscounts([24, 24, 22, 24, 20, 26, 28], expected) == (2, 2)
    assert divider.miscounts([24, 25, 23, 24, 20, 27, 28], expected) == (1, 0)
    # a missing last cycle counts, and an odd one counts among the odd
    assert divider.miscounts([24, 24, 23, 24, 20], expected) == (2, 1)
    assert divider.miscounts([24, 24, 23, 24, 20, 27], expected[:6] + [29]) == (1, 1)
