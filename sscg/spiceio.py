"""Reading ngspice output: wrdata tables and printed name = value lines."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationOutputError(RuntimeError):
    pass


class StepFailure(SimulationOutputError):
    """ngspice stopped on "timestep too small"; `time_s` is where, when its log says so."""

    def __init__(self, message, time_s=None, log=""):
        super().__init__(message)
        self.time_s = time_s
        self.log = log


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file, as {name: array}, with "time" first.

    wrdata writes a (scale, value) pair of columns for every vector, so a
    file of k vectors has 2k numeric columns. `names` are the vectors in the
    order they were written.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationOutputError(f"{path}: simulation output is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationOutputError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
    if not rows:
        raise SimulationOutputError(f"{path}: no data")
    width = 2 * len(names)
    if any(len(row) != width for row in rows):
        raise SimulationOutputError(f"{path}: expected {width} columns for {len(names)} vectors")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SimulationOutputError(f"{path}: non-finite values")
    data = {"time": table[:, 0]}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    return data


_ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)")


def read_values(log_text, names):
    """The numbers that a log prints as `name = value`; each name must appear."""
    found = {}
    for line in log_text.splitlines():
        match = _ASSIGNMENT.match(line)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SimulationOutputError(f"unparsed value in {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationOutputError(f"log lacks {', '.join(missing)}")
    return found


def read_raw(path):
    """Names and values of an ngspice binary raw file of real data.

    Returns (names, table) with table[point, variable]; names are as ngspice
    writes them (time, v(node), i(source)), in lower case.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationOutputError(f"{path}: simulation output is missing")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SimulationOutputError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [entry.split()[1].lower() for entry in header[number + 1:] if entry.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise SimulationOutputError(f"{path}: complex data is not read here")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SimulationOutputError(f"{path}: header lacks the variable or point count") from None
    if len(names) != count:
        raise SimulationOutputError(f"{path}: {len(names)} names for {count} variables")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len("Binary:\n"))
    if data.size != count * points:
        raise SimulationOutputError(f"{path}: {data.size} values for {points} points of {count} variables")
    table = data.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise SimulationOutputError(f"{path}: non-finite values")
    return names, table


def initial_solution(log):
    """Node voltages of the operating point that a transient starts from, as its log prints them."""
    lines = log.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
    except StopIteration:
        raise SimulationOutputError("the log prints no initial transient solution") from None
    voltages = {}
    for line in lines[start + 1:]:
        fields = line.split()
        if not fields or set(fields[0]) == {"-"} or fields[0] == "Node":
            if voltages and not fields:
                break
            continue
        if len(fields) != 2:
            break
        try:
            voltages[fields[0].lower()] = float(fields[1])
        except ValueError:
            raise SimulationOutputError(f"unparsed line in the initial solution: {line.strip()!r}") from None
    if not voltages:
        raise SimulationOutputError("the initial transient solution lists no node")
    return voltages


_FAILED_MEASURE = re.compile(r"^\s*meas \w+ \w+ .* failed!", re.M)
_ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = ([0-9.]+)")
_STEP_STOP = re.compile(r"timestep too small;\s*time\s*=\s*([-+0-9.eE]+)", re.I)

# A chained run that stops on a step failure is run again from the same saved
# state at a step this much shorter, at most RETRIES times. Such stops deep in
# a long run are accidents of the step sequence: the typical closed loop
# stopped at 316.95 ns at 6.683 ps and ran through at 6.5 ps.
RETRIES = 2
RETRY_SHRINK = 0.97


def run_ngspice(folder, name, deck):
    """Writes NAME.sp in folder, runs it in batch mode and returns the log text.

    A run fails on a non-zero exit, on "timestep too small" (StepFailure), on
    an aborted simulation and on any failed measure, because a failed .meas
    keeps its old value.
    """
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / f"{name}.log", "w") as output:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                stdout=output, stderr=subprocess.STDOUT)
    log = (folder / f"{name}.log").read_text(errors="replace")
    where = folder / f"{name}.log"
    # Only a stop at a time inside the run is a step failure. A failed operating
    # point ends in "timestep too small" too, at the initial time point.
    stop = _STEP_STOP.search(log)
    if stop:
        time_s = float(stop.group(1))
        raise StepFailure(f"ngspice run {name} stopped on timestep too small at {time_s * 1e9:.2f} ns; see {where}",
                          time_s, log)
    failed = ("timestep too small" in log.lower() or "simulation(s) aborted" in log
              or _FAILED_MEASURE.search(log))
    if result.returncode != 0 or failed:
        raise SimulationOutputError(f"ngspice run {name} failed; see {where}")
    return log


def with_retries(run, step, name="run", retries=RETRIES, shrink=RETRY_SHRINK, lost=None):
    """run(step, attempt) and, on a StepFailure, again at a step `shrink` times shorter.

    `run` must start every attempt from the same saved state and write each
    attempt apart, so that figures come from the attempt that finished. After
    `retries` retries the last StepFailure is raised. Every retry prints a
    line. `lost`, when given, is called with each failure before the retry.
    Returns (result, number of retries).
    """
    if not 0 < shrink < 1:
        raise ValueError(f"shrink = {shrink!r} must lie between 0 and 1")
    for attempt in range(retries + 1):
        try:
            return run(step, attempt), attempt
        except StepFailure as failure:
            if lost is not None:
                lost(failure)
            if attempt == retries:
                raise
            step *= shrink
            where = f" at {failure.time_s * 1e9:.2f} ns" if failure.time_s is not None else ""
            print(f"# {name}: timestep too small{where}; retry {attempt + 1} of {retries} from the same "
                  f"saved state at a maximum step of {step * 1e12:.4g} ps", flush=True)


def attempt_name(name, attempt):
    """The folder or deck name of a run's attempt: the name itself, then NAME_retry1, NAME_retry2."""
    return name if attempt == 0 else f"{name}_retry{attempt}"


def analysis_seconds(log, name="run"):
    """CPU seconds of the last analysis that an ngspice log reports."""
    found = _ANALYSIS_TIME.findall(log)
    if not found:
        raise SimulationOutputError(f"{name}.log lacks the analysis time")
    return float(found[-1])
