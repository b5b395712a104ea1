"""The model's runs with the logic: cold start, temperature ramp and the monitor."""

import numpy as np

from model.analysis import crossover
from model.harness import CTRL, DEPTH, DRIFT, ENABLE, IRQ_EN, MON_CYCLES, SPREAD, Case
from model.loop import Loop, count_slips

TRIANGLE_CYCLES = 4000
ENABLE_CYCLE = 2
RUN_WORD = ENABLE | SPREAD | DRIFT | IRQ_EN

# the ramp: lock at one end, settle with spread on, 165 C in 200 us each way, hold
RAMP_LOW, RAMP_HIGH = -40.0, 125.0
RAMP_CYCLES = 25000
LOCK_CYCLES = 4000
SETTLE_CYCLES = 2000
HOLD_CYCLES = 1000
MONITOR_AT = 6000

# Drift tracking steps the fine bank once vtune has been outside the window for 32
# samples and then waits 512 cycles (rtl/drift_track.sv). An excursion that outlasts
# both has not been brought back by a step, and fails the ramp.
WINDOW_EXIT_CYCLES = 32 + 512


def cold_lock_case(fit, cycles=6000):
    return Case(fit=fit.to_json(), cycles=cycles, writes=[(ENABLE_CYCLE, CTRL, RUN_WORD)], stop_on_lock=True)


def cold_lock_us(record, fit):
    """Time from the ENABLE write to the first cycle with locked set."""
    if "locked_cycle" not in record:
        raise ValueError("the loop did not lock from cold start within the run")
    return (record["locked_cycle"] - ENABLE_CYCLE) / fit.fref * 1e6


def ramp_profile(fit, first=RAMP_LOW, second=RAMP_HIGH, back=True):
    """(time, temperature) points: locked at `first`, to `second` in 200 us, and back when `back`.

    Returns the points, the ramp's start and the end of its last leg.
    """
    period = 1 / fit.fref
    start = (LOCK_CYCLES + SETTLE_CYCLES) * period
    there = start + RAMP_CYCLES * period
    points = [(0.0, first), (start, first), (there, second)]
    end = there
    if back:
        end = there + RAMP_CYCLES * period
        points.append((end, first))
    return points, start, end


def ramp_case(fit, first=RAMP_LOW, second=RAMP_HIGH, back=True):
    profile, _, end = ramp_profile(fit, first, second, back)
    cycles = int(round(end * fit.fref)) + HOLD_CYCLES
    return Case(fit=fit.to_json(), cycles=cycles, writes=[(ENABLE_CYCLE, CTRL, RUN_WORD)], temperature=profile,
                record_every=16)


def hot_ramp_case(fit):
    """Locked at 125 C, then down to -40 C in 200 us: drift tracking's longest way through the fine bank."""
    return ramp_case(fit, RAMP_HIGH, RAMP_LOW, back=False)


def window_exits(times, vtune, low, high, period, longest=WINDOW_EXIT_CYCLES):
    """Excursions of vtune outside [low, high] that last longer than `longest` reference cycles.

    A record that ends outside counts its last excursion by its length so far.
    """
    times = np.asarray(times, dtype=float)
    vtune = np.asarray(vtune, dtype=float)
    if times.size != vtune.size or times.size < 2 or not np.all(np.isfinite(vtune)):
        raise ValueError("vtune record is missing or garbled")
    outside = (vtune < low) | (vtune > high)
    exits = 0
    began = None
    for time, out in zip(times, outside):
        if out and began is None:
            began = time
        elif not out and began is not None:
            exits += int(time - began > longest * period)
            began = None
    if began is not None:
        exits += int(times[-1] - began > longest * period)
    return exits


def ring_gains(record, fit, keep):
    """The ring's local gain df/dvtune (Hz/V) at the recorded points where `keep` is true.

    Band, fine code, vtune and temperature come from the record, so the gain
    follows drift tracking's steps and the spread's swing of vtune.
    """
    names = ("band", "fine", "vtune", "temp")
    if any(name not in record for name in names):
        raise ValueError("ramp record is missing a column or garbled")
    columns = [np.asarray(record[name], dtype=float) for name in names]
    keep = np.asarray(keep, dtype=bool)
    if any(column.shape != keep.shape for column in columns):
        raise ValueError("ramp record is missing a column or garbled")
    if not np.any(keep):
        raise ValueError("no recorded point to take the ring's gain from")
    loop = Loop(fit)
    return np.array([loop.gain(int(band), int(fine), vtune, temp)
                     for band, fine, vtune, temp in zip(*(column[keep] for column in columns))])


def crossover_range(gains, fit):
    """Lowest and highest Kvco (Hz/V) over a run, and the crossover (Hz) and margin (degrees) at each."""
    gains = np.asarray(gains, dtype=float)
    if gains.size == 0 or not np.all(np.isfinite(gains)):
        raise ValueError("no gain to take the crossover from")
    low, high = float(gains.min()), float(gains.max())
    if low <= 0:
        raise ValueError(f"the ring's gain fell to {low / 1e6:.1f} MHz/V, so the loop has no crossover there")
    return {"kvco": (low, high), "low": crossover(fit, kvco=low), "high": crossover(fit, kvco=high)}


def ramp_figures(record, fit, first=RAMP_LOW, second=RAMP_HIGH, back=True):
    """Loss-of-lock events over the ramp: 2 pi slips of the phase error, the logic's flag, and window exits.

    A loop that was not locked when the ramp began fails it with at least one event.
    """
    _, start, end = ramp_profile(fit, first, second, back)
    period = 1 / fit.fref
    locked = np.array(record["locked"])
    times = np.array(record["time"])
    locked_at_start = bool(np.any(locked[times < start] == 1))
    edges = np.array(record["div_edges"])
    window = edges[(edges >= start) & (edges <= end + HOLD_CYCLES * period)]
    if window.size == 0:
        raise ValueError("no divider edge inside the ramp: the ring or divider stopped")
    first_cycle = int(round(window[0] / period))
    slips = count_slips(window, period, first=first_cycle)
    # LOCK_LOST is counted and cleared as it rises; the ramp's are those from its start
    flags = sum(1 for cycle in record["lost_events"] if cycle >= start * fit.fref - 0.5)
    fine = np.array(record["fine"])
    vtune = np.array(record["vtune"])
    ramp = times >= start
    exits = window_exits(times[ramp], vtune[ramp], fit.vwin_lo, fit.vwin_hi, period)
    unlocks = max(slips, flags, exits, 0 if locked_at_start else 1)
    steps = int(np.count_nonzero(np.diff(fine[ramp])))
    # the loop's gain where it was locked over the ramp
    held = ramp & (locked == 1)
    loop_gain = crossover_range(ring_gains(record, fit, held), fit) if np.any(held) else None
    return {"unlocks": unlocks, "slips": slips, "flags": flags, "window_exits": exits, "loop_gain": loop_gain,
            "locked_at_start": int(locked_at_start), "fine_steps": steps,
            "fine_range": (int(fine[ramp].min()), int(fine[ramp].max())),
            "vtune_range": (float(vtune[ramp].min()), float(vtune[ramp].max()))}


def monitor_case(fit, mon_phase=0.0):
    cycles = MONITOR_AT + MON_CYCLES + 3 * TRIANGLE_CYCLES + 2000
    return Case(fit=fit.to_json(), cycles=cycles, writes=[(ENABLE_CYCLE, CTRL, RUN_WORD)], monitor_at=MONITOR_AT,
                mon_phase=mon_phase, record_every=4)


def triangle_fit(freq, every, period_cycles=TRIANGLE_CYCLES):
    """Mean and depth of a triangular down-spread in samples taken every `every` cycles.

    Least squares of f = a + b g, g the unit triangle (+1 at its top, -1 at
    its bottom), over every phase of g; the best phase gives the top a + b and
    the bottom a - b, and depth = 2b / (a + b). The mean is that of the samples.
    """
    freq = np.asarray(freq, dtype=float)
    per = period_cycles // every
    if freq.size < per or not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise ValueError("frequency record is shorter than one triangle period, or garbled")
    whole = freq[: (freq.size // per) * per]
    # g is periodic, so the fit over whole periods is the fit to the record folded onto one period
    folded = whole.reshape(-1, per).mean(axis=0)
    phase = np.arange(per) / per
    shapes = np.array([1 - 4 * np.abs(((phase + shift / per) % 1.0) - 0.5) for shift in range(per)])
    shapes -= shapes.mean(axis=1, keepdims=True)
    slopes = (shapes @ (folded - folded.mean())) / np.einsum("ij,ij->i", shapes, shapes)
    b = float(slopes.max())
    a = float(whole.mean())
    return float(a), float(2 * b / (a + b))


def monitor_figures(record, fit):
    """Monitor readings against the model's true mean and depth over the same 64 periods."""
    if record.get("mon_timeout") or "mon_count" not in record:
        raise ValueError("the monitor did not finish within the run")
    count, corr = record["mon_count"], record["mon_corr"]
    if count <= 0:
        raise ValueError("the monitor counted no mon_clk cycles")
    monitor_hz = count * 32 * fit.fref / MON_CYCLES
    monitor_depth = 6 * corr / (1000 * count)
    times = np.array(record["time"])
    freq = np.array(record["freq"])
    done = record["mon_done_cycle"] / fit.fref
    inside = (times >= done - MON_CYCLES / fit.fref) & (times < done)
    true_hz, true_depth = triangle_fit(freq[inside], every=4)
    return {
        "monitor_hz": monitor_hz, "monitor_depth": monitor_depth, "true_hz": true_hz, "true_depth": true_depth,
        "freq_error_pct": 100 * (monitor_hz - true_hz) / true_hz,
        "depth_error_pp": 100 * (monitor_depth - true_depth),
    }
