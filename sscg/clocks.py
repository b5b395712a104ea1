"""Divider counts, swing and duty of simulated CML clocks, and the ring as a bench clock."""

import numpy as np

from sscg.benchparts import bias_lines
from sscg.counting import count_errors, crossings, cycle_counts
from sscg.spiceio import SimulationOutputError, read_raw, read_wrdata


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


def clock_frequency(edges, least=2):
    """Mean frequency of a run of rising edges, from the first to the last."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < max(least, 2):
        raise SimulationOutputError(f"{edges.size} clock edges; the frequency needs {max(least, 2)}")
    if np.any(np.diff(edges) <= 0):
        raise SimulationOutputError("clock edge times must increase")
    return (edges.size - 1) / (edges[-1] - edges[0])


def held_state(names, table):
    """Node voltages at the last point of a raw file, by node name, to start a later run from.

    Device-internal nodes (named with '#') are left to the operating point.
    """
    if len(names) != np.shape(table)[1] or np.shape(table)[0] < 1:
        raise SimulationOutputError("raw data does not match its names")
    state = {}
    for name, value in zip(names, np.asarray(table)[-1]):
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            state[name[2:-1]] = float(value)
    if not state:
        raise SimulationOutputError("raw data holds no node voltages")
    return state


# The ring's top: every coarse bit off, fine bank at mid code, vtune at the
# top of the pump's range
TOP_FINE = 16
TOP_VTUNE = 0.80
TAPS = (1, 2, 3)


def ring_top(tap, supply, band=0, vtune=TOP_VTUNE, fine=TOP_FINE):
    """Deck lines for the ring, its clock on nets ckp and ckn from `tap`; by default at its top.

    The bias's i_ring and i_win outputs, vcc, vdd and a follower supply vccf
    come from the bench. vtune, the coarse code `band`, the `fine` code and the
    enable come from sources named vtsrc and logic through kit resistors, as
    the filter and the logic would drive them, and `supply(volts)` gives their
    source text. The other two taps carry one follower per side, the input of
    the block each drives.
    """
    if tap not in TAPS:
        raise ValueError(f"the ring has no tap {tap}")
    if not (0 <= band < 32 and 0 <= fine < 32):
        raise ValueError(f"codes {band} and {fine} must lie in 0 to 31")
    nets = {other: (f"tap{other}p", f"tap{other}n") for other in TAPS}
    nets[tap] = ("ckp", "ckn")
    lines = [
        f"vlogic logic 0 {supply('{vdd}')}",
        f"vtsrc vtsrc 0 {supply(vtune)}",
        "xrvt vtsrc vtune 0 rppd w=0.5u l=2u",
        *(f"xrb{bit} {'logic' if (band >> bit) & 1 else '0'} b{bit} 0 rppd w=0.5u l=2u" for bit in range(5)),
        *(f"xrf{bit} {'logic' if (fine >> bit) & 1 else '0'} f{bit} 0 rppd w=0.5u l=2u" for bit in range(5)),
        "xren logic en 0 rppd w=0.5u l=2u",
        "xwin vtune hi lo vmid i_win vdd 0 vwin",
        "xchi hi 0 cparasitic c=5f",
        "xclo lo 0 cparasitic c=5f",
        "xring vtune vmid b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 en "
        + " ".join(" ".join(nets[other]) for other in TAPS) + " i_ring vcc vdd 0 ring",
    ]
    for other in TAPS:
        if other == tap:
            continue
        for side, net in zip("pn", nets[other]):
            lines.append(f"xqf{side}{other} vccf {net} ef{side}{other} 0 npn13G2 Nx=1")
            lines.append(f"xref{side}{other} ef{side}{other} 0 0 rppd w=0.5u l=13.5u")
    return lines


def tap_levels(time, positive, negative, start):
    """Frequency of a differential tap after `start`, and its single-ended high and low levels.

    The levels are the means of the positive side's peaks and troughs over whole periods.
    """
    time = np.asarray(time, dtype=float)
    positive = np.asarray(positive, dtype=float)
    keep = time >= start
    edges = crossings(time[keep], positive[keep] - np.asarray(negative, dtype=float)[keep], 0.0, "rise")
    frequency = clock_frequency(edges, least=5)
    highs, lows = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time <= last)
        highs.append(positive[inside].max())
        lows.append(positive[inside].min())
    return frequency, float(np.mean(highs)), float(np.mean(lows))


# The ring's top run: a power-on from zero supply at coarse steps with gear,
# then a restart at fine steps from an unbalanced first tap, measured over
# RING_MEASURED after RING_SETTLE
RING_POWER_ON = 300e-9
RING_POWER_ON_STEP = 0.25e-9
RING_STEP = 1 / (50 * 8e9)
RING_KICK = 0.1
RING_SETTLE = 4e-9
RING_MEASURED = 4e-9
RING_SOURCES = {"vcc", "vdd", "vccf", "logic", "vtsrc"}


def ring_top_deck(header, netlist, state):
    """Deck lines for the ring at its top with its bias and window, tap 2 loaded as by the chain.

    Without `state` the supplies ramp from zero; with it every node starts there.
    """
    def supply(volts):
        return f"{volts}" if state else f"pwl(0 0 10n {volts})"

    lines = [
        "* ring at its top",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vcc vcc 0 {supply('{vcc}')}",
        f"vdd vdd 0 {supply('{vdd}')}",
        f"vccf vccf 0 {supply('{vcc}')}",
        "",
        *bias_lines({"i_ring": "i_ring", "i_win": "i_win"}),
        "",
        *ring_top(2, supply),
        "",
        "* chain input on tap 2: one follower per side, 0.4 mA",
        "xqcp vccf ckp ecp 0 npn13G2 Nx=1",
        "xqcn vccf ckn ecn 0 npn13G2 Nx=1",
        "xrcp ecp 0 0 rppd w=1u l=13.5u",
        "xrcn ecn 0 0 rppd w=1u l=13.5u",
    ]
    if state:
        lines += ["", "* start state"]
        lines += [f".ic v({node})={value:.9g}" for node, value in sorted(state.items())]
    return lines


def ring_top_clock(run, header, netlist, fine_options):
    """The ring's top frequency and tap 2's high and low levels.

    `run(name, lines, control)` simulates a deck in a folder of its own and
    returns that folder.
    """
    control = [
        ".options method=gear",
        ".control",
        "set filetype=binary",
        f"tran {RING_POWER_ON_STEP:.4g} {RING_POWER_ON:.4g} {RING_POWER_ON - 1e-9:.4g} {RING_POWER_ON_STEP:.4g}",
        "write state.raw all",
        ".endc",
    ]
    folder = run("ring_power_on", ring_top_deck(header, netlist, None), control)
    state = {node: value for node, value in held_state(*read_raw(folder / "state.raw")).items()
             if node not in RING_SOURCES}
    # the ring sits at its balanced point after the power-on; start it unbalanced
    state["tap1p"] += RING_KICK / 2
    state["tap1n"] -= RING_KICK / 2
    stop = RING_SETTLE + RING_MEASURED
    control = [
        fine_options,
        ".control",
        f"tran {RING_STEP:.4g} {stop:.4g} 0 {RING_STEP:.4g}",
        "wrdata ring.dat v(ckp) v(ckn)",
        ".endc",
    ]
    folder = run("ring_top", ring_top_deck(header, netlist, state), control)
    data = read_wrdata(folder / "ring.dat", ["ckp", "ckn"])
    return tap_levels(data["time"], data["ckp"], data["ckn"], RING_SETTLE)
