import numpy as np
import pytest

from sscg.spiceio import (SimulationOutputError, StepFailure, analysis_seconds, attempt_name, initial_solution,
                          read_raw, read_values, run_ngspice, with_retries)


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


# a comparator with no hysteresis feeding back on its own input: no step is small enough
CHATTER = """* chatter
b1 c 0 v = v(b) < 0.5 ? 1 : 0
r1 c b 1
c1 b 0 1f ic=0.2
.control
tran 1p 5n 0 1p uic
rusage all
.endc
.end
"""


def test_run_ngspice_step_failure_says_where(tmp_path):
    with pytest.raises(StepFailure) as failure:
        run_ngspice(tmp_path, "chatter", CHATTER)
    assert failure.value.time_s is not None and 0 <= failure.value.time_s < 5e-9
    assert analysis_seconds(failure.value.log) >= 0


def test_failed_operating_point_is_no_step_failure(tmp_path):
    deck = CHATTER.replace(" ic=0.2", "").replace(" uic", "")
    with pytest.raises(SimulationOutputError) as failure:
        run_ngspice(tmp_path, "chatter", deck)
    assert not isinstance(failure.value, StepFailure)


class FlakyRun:
    """Stands in for one chained run: stops on a step failure `failures` times, then finishes."""

    def __init__(self, failures):
        self.failures = failures
        self.calls = []

    def __call__(self, step, attempt):
        self.calls.append((step, attempt))
        if len(self.calls) <= self.failures:
            raise StepFailure(f"attempt {attempt} stopped", 316.95e-9, "Total analysis time (seconds) = 450\n")
        return f"result of attempt {attempt} at {step:.4g}"


def test_one_failure_gives_one_retry_and_the_second_result(capsys):
    run = FlakyRun(1)
    result, retries = with_retries(run, 6.683e-12, "closed")
    assert retries == 1
    assert result == f"result of attempt 1 at {run.calls[1][0]:.4g}"
    assert [attempt for _, attempt in run.calls] == [0, 1]
    assert run.calls[1][0] < run.calls[0][0]
    printed = capsys.readouterr().out
    assert "closed" in printed and "retry 1 of 2" in printed and "316.95 ns" in printed


def test_no_failure_runs_once_and_prints_nothing(capsys):
    run = FlakyRun(0)
    result, retries = with_retries(run, 6.683e-12, "closed")
    assert (retries, len(run.calls)) == (0, 1)
    assert run.calls[0][0] == 6.683e-12
    assert capsys.readouterr().out == ""


def test_step_shrinks_by_a_few_percent_each_time():
    run = FlakyRun(2)
    _, retries = with_retries(run, 6.683e-12, "closed")
    steps = [step for step, _ in run.calls]
    assert retries == 2
    assert steps[0] > steps[1] > steps[2]
    for longer, shorter in zip(steps, steps[1:]):
        assert 0.9 < shorter / longer < 0.99


def test_always_failing_raises_after_two_retries():
    run = FlakyRun(10)
    lost = []
    with pytest.raises(StepFailure, match="attempt 2 stopped"):
        with_retries(run, 6.683e-12, "closed", lost=lost.append)
    assert len(run.calls) == 3
    assert len(lost) == 3


def test_other_failures_are_not_retried():
    def broken(step, attempt):
        raise SimulationOutputError("meas failed")
    with pytest.raises(SimulationOutputError, match="meas failed"):
        with_retries(broken, 1e-12)


def test_attempt_names():
    assert [attempt_name("closed", number) for number in range(3)] == ["closed", "closed_retry1", "closed_retry2"]


SOLUTION = """Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
xtop.xring.vb                          1.39931
XTOP.VMID                              0.5751
vvcc#branch                            -0.0211


No. of Data Rows : 501
"""


def test_initial_solution_reads_the_node_table():
    assert initial_solution(SOLUTION) == {"xtop.xring.vb": 1.39931, "xtop.vmid": 0.5751, "vvcc#branch": -0.0211}


def test_initial_solution_missing_or_garbled_fails():
    with pytest.raises(SimulationOutputError, match="no initial"):
        initial_solution(SOLUTION.replace("Initial Transient Solution", "Operating point"))
    with pytest.raises(SimulationOutputError, match="unparsed"):
        initial_solution(SOLUTION.replace("0.5751", "0.57x1"))
    with pytest.raises(SimulationOutputError, match="lists no node"):
        initial_solution("Initial Transient Solution\n\n\n")
