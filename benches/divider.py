#!/usr/bin/env python3
"""Divider bench: the ring on transistors clocks divchain, modreg and c2cmos through a modulus sequence."""

import math
import os
import re
import resource
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(os.environ.get("ROOT", os.getcwd())).resolve()
sys.path.insert(0, str(ROOT))

from sscg import crossing  # noqa: E402
from sscg.benchparts import bias_lines  # noqa: E402
from sscg.restart import code_lines, flat_devices, ring_restart  # noqa: E402
from sscg.clocks import TOP_VTUNE, centred_counts, clock_frequency, held_state, ring_top  # noqa: E402
from sscg.counting import count_errors, crossings, expected_counts, high_intervals, window_margin  # noqa: E402
from sscg.spiceio import (SimulationOutputError, attempt_name, read_raw, read_wrdata,  # noqa: E402
                          run_ngspice, with_retries)

# Moduli loaded one a reference cycle after two cycles at the initial modulus.
# 24 -> 23 and 23 -> 24 flip every P bit.
INITIAL = 24
WORDS = [23, 24, 20, 27, 28, 16, 31]

# A word loaded during output interval j sets interval j + 2: it is captured on
# the next rising edge of div_clk and sampled by the cells before the one after.
LATENCY = 2

# Clock cases. The ring runs on transistors with its bias and window block,
# tap 2 into the chain and followers on taps 1 and 3. For 3.0 and 3.2 GHz the
# search starts from STARTS with the fine bank at mid code, as band search
# leaves it, and moves vtune (and the code) until the ring runs within
# TOLERANCE of the target. The top is every coarse and fine bit off at 0.80 V,
# the fastest that the codes and the pump can drive the ring.
TARGETS = {"3g0": 3.0e9, "3g2": 3.2e9}
# The power-on's code, at VTUNE_START: the code nearest 3.0 GHz at 0.575 V on
# the extracted ring in this bench's runs of 2026-12-22 (tt 14 at 2.988 GHz,
# slow 6 at 3.040 GHz, fast 24 at 2.947 GHz, about 1.8 to 2.3 % a code), or its
# neighbour where that missed 3.0 GHz by more than 1 %.
POWER_ON_BANDS = {"tt": 14, "slow": 7, "fast": 23}
# Code and vtune where this bench's own search ended on the extracted ring
# (runs of 2026-12-23), so that one start run normally finds each clock
STARTS = {
    "tt": {"3g0": (14, 0.6778), "3g2": (11, 0.6887)},
    "slow": {"3g0": (6, 0.6735), "3g2": (4, 0.7665)},
    "fast": {"3g0": (23, 0.575), "3g2": (19, 0.4937)},
}
FINE = 16
TOP = (0, 0, TOP_VTUNE)
# the top's expected frequency sets its first run's step
TOP_GUESS = {"tt": 5.0e9, "slow": 4.1e9, "fast": 5.9e9}
TOP_STEP_TOLERANCE = 0.05
VTUNE_START = 0.575
VTUNE_RANGE = (0.35, 0.80)
TOLERANCE = 0.01
GAIN_GUESS = 500e6
BAND_STEP = 0.027
SEARCH_RUNS = 4

# Power-on from zero supply at coarse steps with gear, long enough for the
# bias's output mirrors (about 0.7 us) and the code drivers' RC supply vq
# (about 1 us) to settle, as in the loop. The ring stays at its balanced point
# at these steps. Every later run restarts from this state with a kick on tap 1.
# A ramp of 200 ns stopped at fast at 161 ns ("timestep too small" on a
# converter follower) with the limiter in the chain; 100 ns ran through.
POWER_ON_NS = 2500.0
POWER_ON_ATTEMPTS = (("power_on", 100.0, 0.25e-9), ("power_on_slow", 200.0, 0.25e-9),
                     ("power_on_fine", 100.0, 0.1e-9))
RING_KICK = 0.1
# The kicked ring reaches its full swing within 4 ns, and the chain's first
# counted cycle starts on the first output rise SETTLE_PERIODS later.
RING_START = 4e-9
SETTLE_PERIODS = 8

# Trap with a touch of damping at 50 steps a ring period, as in the loop: it
# holds the ring's frequency, where gear at 50 steps reads it 0.85 % low.
STEPS_PER_CYCLE = 50
OPTIONS = ".options method=trap xmu=0.49 klu"

# nodes driven by bench sources, which take no .ic: KLU has no matrix element for them
SOURCE_NODES = {"vcc", "vdd", "vccd", "vddd", "vccf", "vload", "logic", "vtsrc", "ds0", "ds1", "ds2", "ds3"}

# Nets outside the ring that a run at other codes or vtune solves anew at its
# operating point rather than taking from the power-on: vtune, the window
# comparators that follow it, and the codes. The ring's own come from its
# netlist (ring_restart), as in the loop.
RESOLVED = re.compile(r"^(vtune|hi|lo|en|[bf][0-4]|xwin\..*|x(rvt|ren|rb[0-4]|rf[0-4])\..*)$")
RING = "xring."

WAVES = ["vin", "cml", "div_clk", "ck1", "ck2", "ck3", "ck4", "mo1", "mo2", "mo3", "mo4",
         "pb0", "pb1", "pb2", "pb3", "power"]


def supply(volts, ramp):
    return f"pwl(0 0 {ramp:g}n {volts})" if ramp else f"{volts}"


def word_sources(vdd, changes, initial):
    """PWL text for each d bit: 30 ps edges at the given times."""
    edge = 30e-12
    sources = []
    for bit in range(4):
        level = ((initial - 16) >> bit) & 1
        points = [(0.0, level * vdd)]
        for time, modulus in changes:
            new = ((modulus - 16) >> bit) & 1
            if new != level:
                points += [(time, level * vdd), (time + edge, new * vdd)]
                level = new
        sources.append(" ".join(f"{t:.6g} {v:.4g}" for t, v in points))
    return sources


def netlist(setting, vdd, ramp, words, state):
    """Ring at setting = (coarse code, fine code, vtune) clocking the chain, register and converter.

    With `ramp` the supplies rise from zero; `state` holds (held, guessed) node voltages.
    """
    band, fine, vtune = setting
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    lines = [
        "* divider bench",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT / 'spice' / 'divchain.sp'}",
        "",
        "* supplies: ring, bias and window; chain, register and converter; tap and pfd loads",
        f"vcc vcc 0 {supply('{vcc}', ramp)}",
        f"vdd vdd 0 {supply('{vdd}', ramp)}",
        f"vccd vccd 0 {supply('{vcc}', ramp)}",
        f"vddd vddd 0 {supply('{vdd}', ramp)}",
        f"vccf vccf 0 {supply('{vcc}', ramp)}",
        f"vload vload 0 {supply('{vdd}', ramp)}",
        "",
        "* bias block, its spare outputs into diode loads",
        *bias_lines({"i_ring": "i_ring", "i_win": "i_win", "i_div": "ib_div", "i_mod": "ib_mod",
                     "i_cnvd": "ib_cnv"}, width="10u", area="3.4p", perimeter="20.68u"),
        "",
        "* ring, its tap 2 into the chain, followers on taps 1 and 3",
        *ring_top(2, lambda volts: supply(volts, ramp), band=band, vtune=vtune, fine=fine),
        "",
        "xdiv ckp ckn p0p p0n p1p p1n p2p p2n p3p p3n outp outn ib_div vccd 0 divchain",
        "xcnv outp outn div_clk ib_cnv vccd vddd 0 c2cmos",
        "xmod dd0 dd1 dd2 dd3 div_clk p0p p0n p1p p1n p2p p2n p3p p3n ib_mod vddd vccd 0 modreg",
        "",
        "* pfd clock input and 20 fF of wire on div_clk",
        "xlpn lq div_clk 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "xlpp lq div_clk vload vload sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "xcload div_clk 0 cparasitic c=20f",
        "",
        "* modulus word from the logic, through 1 kohm",
    ]
    for bit, pwl in enumerate(words):
        if ramp:
            level = float(pwl.split()[1])
            lines.append(f"vd{bit} ds{bit} 0 {supply(level, ramp) if level else 0}")
        else:
            lines.append(f"vd{bit} ds{bit} 0 pwl({pwl})")
        lines.append(f"xrd{bit} ds{bit} dd{bit} 0 rppd w=1u l=3.8u")
    if state:
        held, guessed = state
        lines += ["", "* start state"]
        lines += [f".ic v({node})={value:.9g}" for node, value in sorted(held.items())]
        lines += [f".nodeset v({node})={value:.9g}" for node, value in sorted(guessed.items())]
    return lines


def simulate(workdir, name, lines, control):
    """Runs one deck in its own folder; returns the folder."""
    folder = workdir / name
    folder.mkdir(exist_ok=True)
    shutil.copy(workdir / ".spiceinit", folder / ".spiceinit")
    run_ngspice(folder, name, "\n".join([*lines, "", *control, ".end", ""]))
    return folder


def power_on(workdir, vdd, setting):
    """Supplies from zero with the ring at `setting`; returns the node voltages at the end.

    A power-on that stops is tried again with a slower ramp, then at finer steps.
    """
    words = word_sources(vdd, [], INITIAL)
    for index, (name, ramp, step) in enumerate(POWER_ON_ATTEMPTS):
        stop = POWER_ON_NS * 1e-9
        control = [
            ".options method=gear",
            ".control",
            "set filetype=binary",
            f"tran {step:.4g} {stop:.4g} {stop - 1e-9:.4g} {step:.4g}",
            "write state.raw all",
            ".endc",
        ]
        try:
            folder = simulate(workdir, name, netlist(setting, vdd, ramp, words, None), control)
            break
        except SimulationOutputError as error:
            if index == len(POWER_ON_ATTEMPTS) - 1:
                raise
            following = POWER_ON_ATTEMPTS[index + 1]
            print(f"# {name} failed ({error}); once more with a {following[1]:g} ns ramp at "
                  f"{following[2] * 1e12:.0f} ps steps", flush=True)
    return {node: value for node, value in held_state(*read_raw(folder / "state.raw")).items()
            if node not in SOURCE_NODES}


def start_state(powered, powered_codes, codes, ring):
    """(held, guessed) for a run at codes = (coarse, fine) from the power-on state at `powered_codes`.

    The nets in RESOLVED and the ring's nets that the restart solves anew with
    the code lines that differ (`ring` from flat_devices) are only guessed.
    Tap 1 is kicked, because the ring sits at its balanced point after the
    power-on.
    """
    switched = code_lines(powered_codes[0], codes[0]) + code_lines(powered_codes[1], codes[1], "f")
    restart = ring_restart(ring, switched)
    held, guessed = {}, {}
    for node, value in powered.items():
        if RESOLVED.match(node) or (node.startswith(RING) and node[len(RING):] in restart):
            guessed[node] = value
        else:
            held[node] = value
    for side, sign in (("tap1p", 1), ("tap1n", -1)):
        if side not in held:
            raise SimulationOutputError(f"the power-on state lacks {side}")
        held[side] += sign * RING_KICK / 2
    return held, guessed


def next_setting(target, tried, gain=GAIN_GUESS, band_step=BAND_STEP, vtune_range=VTUNE_RANGE):
    """Coarse code and vtune for the next run towards `target`, from the runs so far.

    `tried` holds (coarse code, vtune, frequency) of each run. vtune moves along the
    line through the last two runs at the same code (or along `gain` after
    one). Where that leaves the vtune range, the code moves by the number of
    steps of relative size `band_step` that the miss at mid range spans, a
    higher code being slower, and vtune goes back to mid range.
    """
    band, vtune, frequency = tried[-1]
    same = [(volts, hertz) for code, volts, hertz in tried if code == band]
    slope = gain
    if len(same) >= 2 and same[-1][0] != same[-2][0]:
        measured = (same[-1][1] - same[-2][1]) / (same[-1][0] - same[-2][0])
        if measured > 0:
            slope = measured
    wanted = vtune + (target - frequency) / slope
    low, high = vtune_range
    if low <= wanted <= high:
        return band, round(wanted, 4)
    middle = (low + high) / 2
    at_middle = frequency + slope * (middle - vtune)
    steps = round(math.log(at_middle / target) / math.log(1 + band_step))
    if steps == 0:
        steps = 1 if at_middle > target else -1
    new_band = min(31, max(0, band + steps))
    if new_band == band:
        raise SimulationOutputError(f"the ring cannot reach {target / 1e9:.3f} GHz: "
                                    f"{frequency / 1e9:.4f} GHz at code {band} and {vtune:.3f} V")
    return new_band, round(middle, 4)


def first_stop(frequency):
    return RING_START + (SETTLE_PERIODS + INITIAL + 4) / frequency


def transient(workdir, name, setting, vdd, words, state, stop, waves, step):
    """One clocked run, retried from the same state at a shorter step if it stops; returns (data, step)."""
    control_waves = {
        "vin": "v(ckp) - v(ckn)",
        "div_clk": "v(div_clk)",
        "cml": "v(outp) - v(outn)",
        **{f"ck{k}": f"v(xdiv.ck{k}p) - v(xdiv.ck{k}n)" for k in range(1, 5)},
        "mo1": "v(xdiv.mo1p) - v(xdiv.mo1n)",
        "mo2": "v(outn) - v(outp)",
        "mo3": "v(xdiv.mo3p) - v(xdiv.mo3n)",
        "mo4": "v(xdiv.mo4p) - v(xdiv.mo4n)",
        **{f"pb{k}": f"v(p{k}p) - v(p{k}n)" for k in range(4)},
        "power": "-i(vccd) * v(vccd) - i(vddd) * v(vddd)",
    }
    lines = netlist(setting, vdd, False, words, state)

    def attempt(length, number):
        control = [OPTIONS, ".control", f"tran {length:.4g} {stop:.6g} 0 {length:.4g}"]
        control += [f"let {wave} = {control_waves[wave]}" for wave in waves]
        control += [f"wrdata waves.dat {' '.join(waves)}", ".endc"]
        folder = simulate(workdir, attempt_name(name, number), lines, control)
        return read_wrdata(folder / "waves.dat", waves), length

    (data, length), _ = with_retries(attempt, step, name)
    return data, length


def start_run(workdir, tag, setting, vdd, powered, powered_codes, expected, ring):
    """The ring at `setting` from the power-on: its frequency and the first counted output rise."""
    state = start_state(powered, powered_codes, setting[:2], ring)
    data, step = transient(workdir, f"start_{tag}", setting, vdd, word_sources(vdd, [], INITIAL), state,
                           first_stop(expected), ["vin", "div_clk"], 1 / (STEPS_PER_CYCLE * expected))
    edges = crossings(data["time"], data["vin"], 0.0, "rise")
    frequency = clock_frequency(edges[edges > RING_START], least=SETTLE_PERIODS)
    rises = crossings(data["time"], data["div_clk"], vdd / 2, "rise")
    rises = rises[rises > RING_START + SETTLE_PERIODS / frequency]
    return {"setting": setting, "state": state, "frequency": frequency, "step": step,
            "start": rises[0] if rises.size else None}


def find_clock(workdir, tag, vdd, powered, powered_codes, corner, ring):
    """The start run at the case's frequency: a search on vtune (and the code) for 3.0 and 3.2 GHz."""
    if tag == "top":
        expected = TOP_GUESS.get(corner, TOP_GUESS["tt"])
        run = start_run(workdir, tag, TOP, vdd, powered, powered_codes, expected, ring)
        if abs(run["frequency"] / expected - 1) > TOP_STEP_TOLERANCE:
            print(f"# top: {run['frequency'] / 1e9:.4f} GHz against the {expected / 1e9:.2f} GHz that set "
                  "the step; once more at 50 steps of it", flush=True)
            run = start_run(workdir, f"{tag}_again", TOP, vdd, powered, powered_codes, run["frequency"], ring)
        return run
    target = TARGETS[tag]
    band, vtune = STARTS.get(corner, STARTS["tt"])[tag]
    tried = []
    for attempt in range(SEARCH_RUNS):
        run = start_run(workdir, f"{tag}_{attempt}", (band, FINE, vtune), vdd, powered, powered_codes, target,
                        ring)
        tried.append((band, vtune, run["frequency"]))
        print(f"# {tag}: code {band}, vtune {vtune:.4f} V: {run['frequency'] / 1e9:.4f} GHz", flush=True)
        if abs(run["frequency"] / target - 1) <= TOLERANCE:
            return run
        band, vtune = next_setting(target, tried)
    raise SimulationOutputError(f"the ring missed {target / 1e9:.2f} GHz by more than "
                                f"{TOLERANCE:.0%} in {SEARCH_RUNS} runs")


def miscounts(counts, expected):
    """Output cycles counted wrong or missing, in all and among odd moduli."""
    counts = np.asarray(counts, dtype=int)
    expected = np.asarray(expected, dtype=int)
    checked = min(counts.size, expected.size)
    errors, wrong = count_errors(counts[:checked], expected[:checked])
    missing = expected[checked:]
    odd = int(np.count_nonzero(expected[wrong] % 2)) + int(np.count_nonzero(missing % 2))
    return errors + missing.size, odd


def run_case(workdir, tag, vdd, found):
    """The modulus sequence on the ring's own clock, from the start run that `find_clock` found."""
    if found["start"] is None:
        raise SimulationOutputError("div_clk did not start")
    period = 1 / found["frequency"]
    start = found["start"]

    # words change mid-cycle, as the reference's falling edge would
    expected = expected_counts(INITIAL, WORDS, LATENCY, LATENCY + len(WORDS))
    edges = start + np.concatenate([[0.0], np.cumsum(expected)]) * period
    changes = [(edges[j] + expected[j] * period / 2, word) for j, word in enumerate(WORDS)]
    stop = edges[-1] + 1.5e-9
    data, _ = transient(workdir, f"seq_{tag}", found["setting"], vdd, word_sources(vdd, changes, INITIAL),
                        found["state"], stop, WAVES, found["step"])
    time = data["time"]

    # from 1.5 periods before the start, so that a clock edge precedes the first output edge
    counts = centred_counts(time, data["vin"], data["div_clk"] - vdd / 2, start=start - 1.5 * period)
    checked = min(counts.size, expected.size)
    errors, odd_errors = miscounts(counts, expected)
    edges = crossings(time, data["vin"], 0.0, "rise")
    frequency = clock_frequency(edges[edges > start], least=INITIAL)

    # P changes at each cell against that cell's sampling windows
    margins = []
    for k in range(4):
        windows = high_intervals(time, data[f"ck{k + 1}"], data[f"mo{k + 1}"])
        moves = crossings(time, data[f"pb{k}"], 0.0, "both")
        moves = moves[moves > start]
        if moves.size:
            margins.append(window_margin(moves, windows))

    # converter: delay from the CML crossing, 10-90 % edges of div_clk
    output = crossings(time, data["div_clk"], vdd / 2, "rise")
    output = output[output > start - period / 2]
    cml_rises = crossings(time, data["cml"], 0.0, "rise")
    delays = [edge - cml_rises[cml_rises < edge][-1] for edge in output if np.any(cml_rises < edge)]
    rise_10 = crossings(time, data["div_clk"], 0.1 * vdd, "rise")
    rise_90 = crossings(time, data["div_clk"], 0.9 * vdd, "rise")
    fall_90 = crossings(time, data["div_clk"], 0.9 * vdd, "fall")
    fall_10 = crossings(time, data["div_clk"], 0.1 * vdd, "fall")
    rise_time = max(b - a for a, b in zip(rise_10, rise_90) if b > a)
    fall_time = max(b - a for a, b in zip(fall_90, fall_10) if b > a)

    # power, tap swing and cell 1's clock swing over the counted cycles
    span = (time >= output[0]) & (time <= output[min(checked, output.size - 1)])
    power = np.trapezoid(data["power"][span], time[span]) / np.ptp(time[span])
    return {
        "setting": found["setting"],
        "errors": errors,
        "odd_errors": odd_errors,
        "checked": checked,
        "counts": counts[:checked],
        "expected": expected,
        "frequency": frequency,
        "margin": min(margins) if margins else None,
        "power": power,
        "delay": np.mean(delays),
        "rise": rise_time,
        "fall": fall_time,
        "tap_swing": float(np.ptp(data["vin"][span])),
        "ck1_swing": float(np.ptp(data["ck1"][span])),
    }


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    crossing.enter()
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(init, workdir / ".spiceinit")
    with open(workdir / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    powered_codes = (POWER_ON_BANDS.get(corner, POWER_ON_BANDS["tt"]), FINE)
    ring = flat_devices(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "ring")

    powered = power_on(workdir, vdd, (*powered_codes, VTUNE_START))
    # two simulations at a time, every search queued ahead of the sequences
    with ThreadPoolExecutor(max_workers=2) as pool:
        searches = {tag: pool.submit(find_clock, workdir, tag, vdd, powered, powered_codes, corner, ring)
                    for tag in ("3g0", "3g2", "top")}
        failures, runs, results = {}, {}, {}
        for tag, search in searches.items():
            try:
                runs[tag] = pool.submit(run_case, workdir, tag, vdd, search.result())
            except (SimulationOutputError, ValueError) as error:
                failures[tag] = f"{tag}: {error}"
        for tag, run in runs.items():
            try:
                results[tag] = run.result()
            except (SimulationOutputError, ValueError) as error:
                failures[tag] = f"{tag}: {error}"
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for tag, result in results.items():
        if result["margin"] is None:
            failures[tag] = f"{tag}: no P change reached the cells"

    # the cases that ran, also when another failed
    for tag, result in results.items():
        band, fine, vtune = result["setting"]
        print(f"# {tag} at {result['frequency'] / 1e9:.4f} GHz (codes {band} and {fine}, vtune {vtune:.4f} V): "
              f"counts {[int(c) for c in result['counts']]} commanded {[int(c) for c in result['expected']]}")
        print(f"# {tag}: tap 2 {result['tap_swing']:.3f} V and cell 1's clock {result['ck1_swing']:.3f} V "
              "peak to peak, differential")
    for tag, result in results.items():
        print(f"clock_ghz_{tag} = {result['frequency'] / 1e9:.4f}")
        print(f"count_errors_{tag} = {result['errors']}")
        print(f"odd_count_errors_{tag} = {result['odd_errors']}")
        if result["margin"] is not None:
            print(f"p_margin_ps_{tag} = {result['margin'] * 1e12:.1f}")
    if failures:
        print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
        raise SimulationOutputError("; ".join(failures.values()))
    print(f"top_ghz = {results['top']['frequency'] / 1e9:.4f}")
    print(f"count_errors = {sum(r['errors'] for r in results.values())}")
    print(f"odd_count_errors = {sum(r['odd_errors'] for r in results.values())}")
    print(f"cycles_checked = {sum(r['checked'] for r in results.values())}")
    print(f"p_margin_ps = {min(r['margin'] for r in results.values()) * 1e12:.1f}")
    print(f"power_mw = {results['3g0']['power'] * 1e3:.3f}")
    print(f"c2cmos_delay_ps = {results['3g0']['delay'] * 1e12:.1f}")
    print(f"c2cmos_rise_ps = {max(r['rise'] for r in results.values()) * 1e12:.1f}")
    print(f"c2cmos_fall_ps = {max(r['fall'] for r in results.values()) * 1e12:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationOutputError, KeyError, ValueError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
