"""Divider counts, swing and duty of simulated CML clocks."""

import numpy as np

from sscg.counting import count_errors, crossings, cycle_counts
from sscg.spiceio import SimulationOutputError


def divider_counts(time, clock, output, start=0.0):
    """Rising clock edges in each period of the output (rising to rising) after `start`."""
    time = np.asarray(time, dtype=float)
    keep = time >= start
    clock_edges = crossings(time[keep], np.asarray(clock)[keep], 0.0, "rise")
    output_edges = crossings(time[keep], np.asarray(output)[keep], 0.0, "rise")
    return cycle_counts(clock_edges, output_edges)


def centred_counts(time, clock, output, start=0.0):
    """Clock periods in each output period, counted between points half a clock period from the output edges.

    An output edge that lands just after a clock edge turns a few picoseconds
    of extra delay on one edge (the first toggle out of a preset state) into a
    lost count. Every output edge is therefore moved by the same amount, so
    that on average it falls midway between two clock edges; a divider that
    counts right still gives exactly its modulus, and a slipped cycle still
    shows.
    """
    time = np.asarray(time, dtype=float)
    keep = time >= start
    clock_edges = crossings(time[keep], np.asarray(clock)[keep], 0.0, "rise")
    output_edges = crossings(time[keep], np.asarray(output)[keep], 0.0, "rise")
    if output_edges.size < 2 or clock_edges.size < 2:
        raise SimulationOutputError("fewer than two output or clock edges: the divider did not run")
    inside = (output_edges > clock_edges[0]) & (output_edges < clock_edges[-1])
    if np.count_nonzero(inside) < 2:
        raise SimulationOutputError("the output edges lie outside the clock's run")
    position = np.interp(output_edges[inside], clock_edges, np.arange(clock_edges.size))
    phase = np.angle(np.mean(np.exp(2j * np.pi * position))) / (2 * np.pi)
    return np.diff(np.floor(position - phase + 0.5)).astype(int)


def modulus_errors(counts, modulus, least):
    """Periods whose count is not `modulus`, and one more for each period short of `least`."""
    counts = np.asarray(counts, dtype=int)
    wrong, _ = count_errors(counts, np.full(counts.shape, modulus))
    return wrong + max(0, least - counts.size)


def output_span(time, signal, start=0.0):
    """First and last rising edge of a differential signal after `start`."""
    time = np.asarray(time, dtype=float)
    keep = time >= start
    edges = crossings(time[keep], np.asarray(signal)[keep], 0.0, "rise")
    if edges.size < 2:
        raise SimulationOutputError(f"{edges.size} rising edges after {start:.4g} s; a period needs 2")
    return edges[0], edges[-1]


def swing(time, signal, start, end):
    """Peak-to-peak of `signal` between `start` and `end`."""
    time = np.asarray(time, dtype=float)
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise SimulationOutputError(f"no samples between {start:.4g} s and {end:.4g} s")
    values = np.asarray(signal, dtype=float)[window]
    return float(values.max() - values.min())


def smallest(values):
    """The worst (smallest) of several swings, and its position."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no swings to compare")
    position = int(np.argmin(values))
    return values[position], position


def duty(time, signal):
    """Fraction of whole periods (rising to rising) in which a differential signal is above zero."""
    rising = crossings(time, signal, 0.0, "rise")
    falling = crossings(time, signal, 0.0, "fall")
    if rising.size < 2:
        raise SimulationOutputError(f"{rising.size} rising edges; duty needs 2")
    high = 0.0
    for start, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < end)]
        if inside.size != 1:
            raise SimulationOutputError(f"{inside.size} falling edges in the period at {start:.4g} s")
        high += inside[0] - start
    return high / (rising[-1] - rising[0])
