"""The harness around a stand-in of the logic, under Verilator."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from model import typical
from model.harness import CTRL, ENABLE, Case, run
from model.loop import count_slips

STANDIN = Path(__file__).parent / "cases" / "standin_ctrl.sv"

pytestmark = pytest.mark.skipif(shutil.which("verilator") is None, reason="verilator is not installed")


@pytest.fixture(scope="module")
def build_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("harness")


def standin(case, build_dir, name):
    return run(case, build_dir, sources=[STANDIN], toplevel="standin_ctrl", name=name)


def test_locks_and_counts_a_slip(build_dir):
    fit = typical()
    case = Case(fit=fit.to_json(), cycles=1400, writes=[(2, CTRL, ENABLE)], slips=[1000], clear_lost=False)
    record = standin(case, build_dir, "slip")
    period = 1 / fit.fref
    edges = np.array(record["div_edges"])
    locked = np.array(record["locked"])
    assert locked[900] == 1
    # settled near the static error before the slip
    before = edges[(edges > 800 * period) & (edges < 990 * period)]
    errors = (before - np.round(before / period) * period)
    assert np.all(np.abs(errors) < 50e-12)
    # the injected whole divider cycle is one slip, and the logic flags it
    after = edges[edges > 800 * period]
    assert count_slips(after, period) == 1
    assert record["lock_lost"][-1] == 1


def test_held_off_frequency_is_not_locked(build_dir):
    fit = typical()
    case = Case(fit=fit.to_json(), cycles=1200, writes=[(2, CTRL, ENABLE)], hold_off=[(700, 1200, 0.003)],
                clear_lost=False)
    record = standin(case, build_dir, "hold")
    period = 1 / fit.fref
    edges = np.array(record["div_edges"])
    assert record["locked"][690] == 1
    # the ring runs 0.3 % fast with vtune held, so the divider gains 24 ps a cycle
    held = edges[edges > 720 * period]
    assert np.mean(np.diff(held)) == pytest.approx(period / 1.003, rel=1e-4)
    assert count_slips(edges[edges > 600 * period], period) >= 1
    assert record["lock_lost"][-1] == 1
