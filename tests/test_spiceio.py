import numpy as np
import pytest

from sscg.spiceio import SimulationOutputError, analysis_seconds, read_raw, read_values, run_ngspice


def write_raw(path, names, table, points=None):
    """A binary raw file as ngspice writes it for a transient."""
    header = [
        "Title: * test",
        "Date: Sun Dec 20 12:00:00  2026",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table) if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def test_values_round_trip(tmp_path):
    table = np.array([[0.0, 1.0, 2.5], [1e-9, 1.1, 2.4], [2e-9, 1.3, 2.2]])
    write_raw(tmp_path / "a.raw", ["time", "v(A)", "v(xtop.tap2p)"], table)
    names, read = read_raw(tmp_path / "a.raw")
    assert names == ["time", "v(a)", "v(xtop.tap2p)"]
    np.testing.assert_array_equal(read, table)
    assert read[-1, names.index("v(a)")] == 1.3


def test_short_file_fails(tmp_path):
    table = np.zeros((3, 2))
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], table, points=4)
    with pytest.raises(SimulationOutputError, match="values for 4 points"):
        read_raw(tmp_path / "a.raw")


def test_missing_and_text_files_fail(tmp_path):
    with pytest.raises(SimulationOutputError, match="missing"):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "b.raw").write_text("Title: x\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n0 0\n")
    with pytest.raises(SimulationOutputError, match="not a binary raw"):
        read_raw(tmp_path / "b.raw")


def test_non_finite_values_fail(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], [[0.0, 1.0], [1e-9, np.nan]])
    with pytest.raises(SimulationOutputError, match="non-finite"):
        read_raw(tmp_path / "a.raw")


def test_analysis_seconds_takes_the_last_analysis():
    log = "Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 42.25\n"
    assert analysis_seconds(log) == 42.25


def test_analysis_seconds_missing_fails():
    with pytest.raises(SimulationOutputError):
        analysis_seconds("no timing here\n", "deck")


DIVIDER = """* divider
v1 in 0 2
r1 in mid 1k
r2 mid 0 3k
.control
op
let half = v(mid)
echo "mid = $&half"
tran 1n 10n
meas tran top max v(mid)
{extra}
.endc
.end
"""


def test_run_ngspice_returns_the_log(tmp_path):
    log = run_ngspice(tmp_path, "divider", DIVIDER.format(extra=""))
    assert read_values(log, ["mid"])["mid"] == pytest.approx(1.5)
    assert (tmp_path / "divider.sp").is_file()


def test_run_ngspice_failed_measure_fails(tmp_path):
    deck = DIVIDER.format(extra="meas tran never when v(mid)=5")
    with pytest.raises(SimulationOutputError):
        run_ngspice(tmp_path, "divider", deck)
