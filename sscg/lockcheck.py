"""Short runs started in lock: divider counts, the pump's net charge and the step response against the model."""

import re

import numpy as np

from sscg.counting import cycle_counts
from sscg.phase import WORD_OFFSET, phase_errors, words_at
from sscg.spiceio import SimulationOutputError
from sscg.timing import crossings

CAPACITORS = ("cap_cmim", "cparasitic")


def filter_capacitors(netlist_text, subckt="lpf"):
    """Instance names of the kit capacitors inside `subckt`, from a SPICE netlist."""
    inside, found, seen = False, [], False
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == subckt:
            inside, seen = True, True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(fields) >= 4:
            model = next((field.lower() for field in fields[3:] if "=" not in field), "")
            if model in CAPACITORS:
                found.append(keyword)
    if not seen:
        raise SimulationOutputError(f"the netlist has no subcircuit {subckt}")
    if not found:
        raise SimulationOutputError(f"subcircuit {subckt} holds no kit capacitor")
    return found


def capacitor_probes(instances, path="xtop.xlpf"):
    """ngspice vectors of the currents into each kit capacitor's core."""
    return [f"@c.{path}.{instance}.c1[i]" for instance in instances]


def net_charge(time, currents, start, stop):
    """Charge in coulombs that the summed currents carry between start and stop (trapezoids)."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise SimulationOutputError(f"charge window {start:.4g} to {stop:.4g} s lies outside the run")
    total = np.sum([np.asarray(current, dtype=float) for current in currents], axis=0)
    if total.shape != time.shape:
        raise SimulationOutputError("currents and time differ in length")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, total)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def divider_cycles(data, vdd, latency):
    """Counted and commanded moduli of the divider cycles, and the per-edge phase error.

    Returns a dict with `counts` and `commanded` (equal lengths, from the first
    cycle that a word of the run commands), `reference` edge times and `errors`
    (divider minus reference, positive when the divider lags).
    """
    time = data["time"]
    ref_edges = crossings(time, data["ref"], vdd / 2)
    div_edges = crossings(time, data["div"], vdd / 2)
    vco_edges = crossings(time, data["vco"], 0.0)
    ref_times, errors, first = phase_errors(ref_edges, div_edges)
    div_used = div_edges[first:first + errors.size]
    counts = cycle_counts(vco_edges, div_used)
    words = words_at(time, data["word"], div_used[:-1]) + WORD_OFFSET
    if counts.size <= latency:
        raise SimulationOutputError(f"{counts.size} divider cycles; the words take {latency} to act")
    return {
        "counts": counts[latency:],
        "commanded": words[:words.size - latency],
        "reference": ref_times,
        "errors": errors,
    }


def flipped_bits(moduli, bits=4):
    """Number of the word's bits (modulus - 16) that change at least once over the moduli."""
    words = np.asarray(moduli, dtype=int) - WORD_OFFSET
    if words.size < 2:
        raise SimulationOutputError("bit changes need two words or more")
    return sum(int(np.ptp((words >> bit) & 1) > 0) for bit in range(bits))


def correction_ok(mean_error, charge, least_error=50e-12, least_charge=10e-15):
    """1 when the net charge has the sign that reduces the phase error, else 0.

    A positive error (divider late) needs a positive charge, which raises vtune and
    the frequency. An error or a charge too small to read is an error, because a
    dead pump must not read as a correction.
    """
    if abs(mean_error) < least_error:
        raise SimulationOutputError(f"phase error {mean_error * 1e12:.1f} ps is too small to judge a correction")
    if abs(charge) < least_charge:
        return 0
    return int(charge * mean_error > 0)


def step_error_pct(run_errors, model_errors, window):
    """Largest difference of two phase-step responses, in percent of the run's step.

    Each response is taken about its own mean over its last `window` cycles, and
    the run's step is its first value about that mean. The model's first value
    must have the step's sign.
    """
    run_errors = np.asarray(run_errors, dtype=float)
    model_errors = np.asarray(model_errors, dtype=float)
    cycles = min(run_errors.size, model_errors.size)
    if cycles <= window or not np.all(np.isfinite(model_errors[:cycles])):
        raise SimulationOutputError(f"{cycles} comparable cycles for a {window}-cycle final window")
    run_about = run_errors[:cycles] - np.mean(run_errors[cycles - window:cycles])
    model_about = model_errors[:cycles] - np.mean(model_errors[cycles - window:cycles])
    step = run_about[0]
    if step == 0 or model_about[0] * step <= 0:
        raise SimulationOutputError("the model's response does not start with the run's step")
    return float(100 * np.max(np.abs(run_about - model_about)) / abs(step))


def model_step(fit, band, fine, step_s, cycles, modulus):
    """The model's response to a phase step, its modulator pattern taken out by a run with no step."""
    from model import step_response

    stepped = step_response(fit, step_s, cycles, band, fine, n=modulus)
    still = step_response(fit, 0.0, cycles, band, fine, n=modulus)
    return np.asarray(stepped) - np.asarray(still)


def cpu_seconds(log_text):
    """Analysis time that an ngspice log reports, summed over its analyses."""
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", log_text)
    if not found:
        raise SimulationOutputError("the log lacks the analysis time")
    return sum(float(value) for value in found)
