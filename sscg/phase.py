"""Phase error of a closed-loop run: per-cycle error, settling time and lock decision."""

import argparse
import sys

import numpy as np

from sscg.counting import count_errors, cycle_counts
from sscg.spiceio import SimulationOutputError, read_wrdata
from sscg.timing import crossings

COLUMNS = ("ref", "div", "vco", "word", "vtune")
WORD_OFFSET = 16


def phase_errors(ref_edges, div_edges):
    """Divider edge minus reference edge for each reference cycle, in seconds.

    The first reference edge is paired with the divider edge nearest to it and
    the rest follow in order, so a slipped cycle stays visible as a jump.
    Positive means the divider lags. Returns (reference edge times, errors, index
    of the first paired divider edge).
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size < 2 or div_edges.size < 2:
        raise SimulationOutputError(
            f"{ref_edges.size} reference and {div_edges.size} divider edges; phase error needs 2 of each")
    first = int(np.argmin(np.abs(div_edges - ref_edges[0])))
    pairs = min(ref_edges.size, div_edges.size - first)
    return ref_edges[:pairs], div_edges[first:first + pairs] - ref_edges[:pairs], first


def modulator_phase(counts, modulus, vco_period):
    """Phase that the counted moduli alone put on the divider edges, in seconds.

    Element k is the sum of (count - modulus) over the cycles before edge k,
    times the oscillator period; it starts at zero.
    """
    counts = np.asarray(counts, dtype=float)
    return vco_period * np.concatenate(([0.0], np.cumsum(counts - modulus)))


def settling(errors, tolerance=50e-12, window=64):
    """Settling of a per-cycle error to within `tolerance` of its mean over the last `window` cycles.

    Returns (settled, index, final mean): `index` is the first cycle from which every
    later cycle stays inside the band. A run settles only if the band holds over the
    whole last window and the means of that window's two halves differ by at most half
    the tolerance, because a drift that would leave the band within one more window can
    stay inside it for a while.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < window + 1:
        raise SimulationOutputError(f"{errors.size} cycles; settling needs more than one {window}-cycle window")
    last = errors[-window:]
    final = float(np.mean(last))
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    index = 0 if outside.size == 0 else int(outside[-1]) + 1
    drift = abs(float(np.mean(last[window // 2:]) - np.mean(last[:window // 2])))
    return index <= errors.size - window and drift <= tolerance / 2, index, final


def count_boundaries(vco_edges, div_edges):
    """Divider edges moved back by one common shift of under a VCO period, to midway between VCO crossings.

    A divider edge comes a fixed delay after the VCO edge that completes its
    count, and when that delay is close to whole VCO periods a crossing can
    land within a picosecond of the divider edge, on either side of it from
    one cycle to the next. Counting between boundaries half a period from the
    crossings keeps every cycle's count on the same VCO edges.
    """
    vco_edges = np.asarray(vco_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    before = np.searchsorted(vco_edges, div_edges) - 1
    if div_edges.size < 1 or np.any(before < 0) or np.any(before + 1 >= vco_edges.size):
        raise SimulationOutputError("every divider edge needs a VCO crossing on each side")
    period = vco_edges[before + 1] - vco_edges[before]
    phases = (div_edges - vco_edges[before]) / period
    # the mean phase on the circle, so that edges on both sides of a crossing average to it
    angle = np.angle(np.mean(np.exp(2j * np.pi * phases))) / (2 * np.pi)
    shift = ((angle - 0.5) % 1.0) * np.median(period)
    return div_edges - shift


def words_at(time, word, instants):
    """The modulus word (0 to 15) read at each instant from its analog sum of bits."""
    values = np.interp(instants, time, word)
    rounded = np.round(values)
    if np.any(np.abs(values - rounded) > 0.25) or np.any((rounded < 0) | (rounded > 15)):
        bad = int(np.argmax(np.abs(values - rounded) > 0.25))
        raise SimulationOutputError(f"modulus word reads {values[bad]:.2f} at {instants[bad]:.4g} s")
    return rounded.astype(int)


def analyse(data, modulus, vdd, tolerance=50e-12, window=64, latency=0):
    """Figures of a loop run from its wrdata columns (see COLUMNS).

    The word present at divider edge k sets the length of cycle k + latency.
    """
    time = data["time"]
    ref_edges = crossings(time, data["ref"], vdd / 2)
    div_edges = crossings(time, data["div"], vdd / 2)
    vco_edges = crossings(time, data["vco"], 0.0)

    ref_times, errors, first = phase_errors(ref_edges, div_edges)
    if vco_edges.size < 2:
        raise SimulationOutputError(f"{vco_edges.size} VCO crossings; counting needs the oscillator running")
    # A divider edge in the run's last VCO period has no crossing after it, so
    # its cycle can't be counted: the run's end cuts such a pair off.
    cycles = errors.size
    while cycles > 0 and div_edges[first + cycles - 1] >= vco_edges[-1]:
        cycles -= 1
    ref_times, errors = ref_times[:cycles], errors[:cycles]
    div_used = div_edges[first:first + cycles]

    # the last paired edge closes no counted cycle
    counts = cycle_counts(vco_edges, count_boundaries(vco_edges, div_used))
    words = words_at(time, data["word"], div_used[:-1]) + WORD_OFFSET
    commanded = np.concatenate((np.full(latency, -1), words[:words.size - latency]))

    vco_period = float(np.mean(np.diff(ref_edges))) / modulus
    corrected = errors - modulator_phase(counts, modulus, vco_period)
    settled, index, _ = settling(corrected, tolerance, window)
    last = slice(max(cycles - 1 - window, latency), cycles - 1)
    wrong, _ = count_errors(counts[last], commanded[last])

    return {
        "settled": settled,
        "locked": settled and wrong == 0,
        "settling_cycles": index,
        "settling_time": float(ref_times[index] - ref_times[0]) if settled else float("nan"),
        "static_phase_error": float(np.mean(errors[-window:])),
        "initial_phase_error": float(errors[0]),
        "count_errors": wrong,
        "cycles": cycles,
        "times": ref_times,
        "errors": errors,
        "corrected": corrected,
        "vtune_final": float(np.mean(data["vtune"][time >= ref_times[-window]])),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata", help="wrdata file of v(ref) v(div_clk) vco word v(vtune)")
    parser.add_argument("--modulus", type=float, required=True, help="mean modulus N")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--tolerance", type=float, default=50e-12)
    parser.add_argument("--window", type=int, default=64)
    parser.add_argument("--trajectory", help="write cycle, time, error and corrected error here")
    args = parser.parse_args(argv)

    try:
        data = read_wrdata(args.wrdata, COLUMNS)
        result = analyse(data, args.modulus, args.vdd, args.tolerance, args.window)
    except SimulationOutputError as error:
        print(f"phase: {error}", file=sys.stderr)
        return 1

    if args.trajectory:
        table = np.column_stack((np.arange(result["cycles"]), result["times"], result["errors"], result["corrected"]))
        np.savetxt(args.trajectory, table, header="cycle time_s error_s corrected_s", fmt=["%d", "%.6e", "%.6e", "%.6e"])

    print(f"locked = {int(result['locked'])}")
    print(f"settling_time_us = {result['settling_time'] * 1e6:.4f}")
    print(f"settling_cycles = {result['settling_cycles']}")
    print(f"static_phase_error_ps = {result['static_phase_error'] * 1e12:.2f}")
    print(f"initial_phase_error_ps = {result['initial_phase_error'] * 1e12:.1f}")
    print(f"count_errors = {result['count_errors']}")
    print(f"reference_cycles = {result['cycles']}")
    print(f"vtune_final_v = {result['vtune_final']:.4f}")
    return 0 if result["locked"] else 2


if __name__ == "__main__":
    sys.exit(main())
