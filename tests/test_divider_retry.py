import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import divider  # noqa: E402
from sscg.spiceio import SimulationOutputError  # noqa: E402


class FakeNgspice:
    """Stands in for divider.simulate: fails the first `failures` runs, records each tran line."""

    def __init__(self, failures):
        self.failures = failures
        self.runs = []

    def __call__(self, workdir, name, lines, control):
        tran = next(line for line in control if line.startswith("tran "))
        self.runs.append((name, tran))
        if len(self.runs) <= self.failures:
            raise SimulationOutputError(f"{name}: ngspice failed")
        folder = workdir / name
        folder.mkdir(exist_ok=True)
        return folder


def tran_step(line):
    return float(line.split()[1])


@pytest.fixture
def fake(monkeypatch, tmp_path):
    def install(failures, waves=None):
        monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
        ngspice = FakeNgspice(failures)
        monkeypatch.setattr(divider, "simulate", ngspice)
        monkeypatch.setattr(divider, "read_wrdata", lambda path, names: waves)
        monkeypatch.setattr(divider, "read_raw", lambda path: (["time", "v(a)"], np.array([[0.0, 1.0]])))
        monkeypatch.setattr(divider, "held_state", lambda names, table: {"a": 1.0, "vcc": 2.5})
        return ngspice
    return install


def test_sequence_runs_once_at_the_usual_step(fake, tmp_path):
    ngspice = fake(0, waves={"time": np.zeros(1)})
    divider.transient(tmp_path, "seq_3g0", (3.0e9, "1", "0", 40e-12), 1.2, ["0 0"] * 4, {}, 1e-8, ["vin"])
    assert [name for name, _ in ngspice.runs] == ["seq_3g0"]
    assert tran_step(ngspice.runs[0][1]) == pytest.approx(1 / (50 * 3.0e9), rel=1e-3)


def test_failed_sequence_runs_again_at_twice_the_steps(fake, tmp_path, capsys):
    ngspice = fake(1, waves={"time": np.zeros(1)})
    divider.transient(tmp_path, "seq_3g0", (3.0e9, "1", "0", 40e-12), 1.2, ["0 0"] * 4, {}, 1e-8, ["vin"])
    assert [name for name, _ in ngspice.runs] == ["seq_3g0", "seq_3g0_fine"]
    assert tran_step(ngspice.runs[1][1]) == pytest.approx(1 / (100 * 3.0e9), rel=1e-3)
    assert "seq_3g0: once more at 100 steps a period" in capsys.readouterr().out


def test_sequence_failing_twice_fails(fake, tmp_path):
    fake(2)
    with pytest.raises(SimulationOutputError):
        divider.transient(tmp_path, "seq_3g0", (3.0e9, "1", "0", 40e-12), 1.2, ["0 0"] * 4, {}, 1e-8, ["vin"])


def test_power_on_tries_slower_ramp_then_finer_step(fake, tmp_path):
    ngspice = fake(2)
    state = divider.power_on(tmp_path, 1.2)
    assert [name for name, _ in ngspice.runs] == ["power_on", "power_on_slow", "power_on_fine"]
    assert [tran_step(tran) for _, tran in ngspice.runs] == pytest.approx([0.25e-9, 0.25e-9, 0.05e-9])
    assert state == {"a": 1.0}


def test_power_on_at_first_attempt_is_unchanged(fake, tmp_path):
    ngspice = fake(0)
    divider.power_on(tmp_path, 1.2)
    assert ngspice.runs == [("power_on", "tran 2.5e-10 3e-07 2.99e-07 2.5e-10")]


def test_power_on_failing_every_attempt_fails(fake, tmp_path):
    fake(3)
    with pytest.raises(SimulationOutputError):
        divider.power_on(tmp_path, 1.2)
