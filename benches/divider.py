#!/usr/bin/env python3
"""Divider bench: divchain, modreg and c2cmos counting a modulus sequence, up to the ring's own top."""

import os
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(os.environ.get("ROOT", os.getcwd())).resolve()
sys.path.insert(0, str(ROOT))

from sscg import crossing  # noqa: E402
from sscg.benchparts import bias_lines  # noqa: E402
from sscg.clocks import centred_counts, clock_frequency, held_state, ring_top_clock  # noqa: E402
from sscg.counting import count_errors, crossings, expected_counts, high_intervals, window_margin  # noqa: E402
from sscg.spiceio import SimulationOutputError, read_raw, read_wrdata  # noqa: E402

# Moduli loaded one a reference cycle after two cycles at the initial modulus.
# 24 -> 23 and 23 -> 24 flip every P bit.
INITIAL = 24
WORDS = [23, 24, 20, 27, 28, 16, 31]

# A word loaded during output interval j sets interval j + 2: it is captured on
# the next rising edge of div_clk and sampled by the cells before the one after.
LATENCY = 2

# Power-on at coarse steps with gear, then every run restarts from its state.
# The operating point of chain, register and bias together has no reliable
# solution from zero (NaN on a VBIC thermal node at slow and fast, and at tt
# with some P levels); from zero supply it needs none.
POWER_ON_NS = 300.0
RAMPS_NS = (10, 25)
POWER_ON_STEP = 0.25e-9
STEPS_PER_CYCLE = 50

# Outside the three corners (ss at -40 C and ff at 125 C, both supplies low) a
# VBIC thermal node went NaN at these steps: during the bias start-up in the
# power-on, and at the first clock edges at 50 steps a period. Finer steps run
# through, so a failed run is tried once more at these steps before giving up.
POWER_ON_FINE_STEP = 0.05e-9
FINE_STEPS_PER_CYCLE = 100
# Gear in the chain's runs: with trap (xmu=0.49) the 3.2 GHz sequence at tt
# stopped at 73 ns after a NaN on a VBIC thermal node. The clock's timing comes
# from the source, so gear's damping costs the counts nothing. The ring's own
# run keeps trap, which holds its frequency.
FINE_OPTIONS = ".options method=gear klu"
RING_OPTIONS = ".options method=trap xmu=0.49 klu"

# Source clock: CML edges of the ring's tap swing through the tap's own load
# resistance, starting after a short settle
CLOCK_DELAY = 0.2e-9
EDGE = 40e-12
NOMINAL_LEVELS = ("{vcc-0.05}", "{vcc-0.45}")

# The first counted cycle starts on the first output rise this many input
# periods after the clock starts. The chain leaves its power-on state within
# its first output cycle, and a wrong first count would show as an error.
SETTLE_PERIODS = 8

# nodes driven by bench sources, which take no .ic
SOURCE_NODES = {"vcc", "vdd", "vbias", "vload", "sp", "sn", "ds0", "ds1", "ds2", "ds3"}

WAVES = ["vin", "cml", "div_clk", "ck1", "ck2", "ck3", "ck4", "mo1", "mo2", "mo3", "mo4",
         "pb0", "pb1", "pb2", "pb3", "power"]


def supply(volts, ramp):
    return f"pwl(0 0 {ramp:g}n {volts})" if ramp else f"{volts}"


def source_clock(clock, ramp):
    """The chain's clock: (frequency, high, low, edge) as a trapezoid through the tap's load."""
    lines = ["xrsp sp ckp 0 rppd w=1u l=1.8u", "xrsn sn ckn 0 rppd w=1u l=1.8u"]
    if ramp:
        high, low = NOMINAL_LEVELS
        return [f"vsrcp sp 0 {supply(high, ramp)}", f"vsrcn sn 0 {supply(low, ramp)}", *lines]
    frequency, high, low, edge = clock
    period = 1 / frequency
    width = period / 2 - edge
    timing = f"{CLOCK_DELAY:.4g} {edge:.4g} {edge:.4g} {width:.6g} {period:.6g}"
    return [f"vsrcp sp 0 pulse({high} {low} {timing})", f"vsrcn sn 0 pulse({low} {high} {timing})", *lines]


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


def netlist(clock, vdd, ramp, words, state):
    """The chain, register and converter clocked by `clock` (see source_clock)."""
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    lines = [
        "* divider bench",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT / 'spice' / 'divchain.sp'}",
        "",
        "* supplies; the bias and the loads have their own",
        f"vcc vcc 0 {supply('{vcc}', ramp)}",
        f"vdd vdd 0 {supply('{vdd}', ramp)}",
        f"vbias vbias 0 {supply('{vcc}', ramp)}",
        f"vload vload 0 {supply('{vdd}', ramp)}",
        "",
        "* bias block, its spare outputs into diode loads",
        *bias_lines({"i_div": "ib_div", "i_mod": "ib_mod", "i_cnvd": "ib_cnv"}, supply="vbias",
                    width="10u", area="3.4p", perimeter="20.68u"),
        "",
        *source_clock(clock, ramp),
        "xcwp ckp 0 cparasitic c=10f",
        "xcwn ckn 0 cparasitic c=10f",
        "",
        "xdiv ckp ckn p0p p0n p1p p1n p2p p2n p3p p3n outp outn ib_div vcc 0 divchain",
        "xcnv outp outn div_clk ib_cnv vcc vdd 0 c2cmos",
        "xmod dd0 dd1 dd2 dd3 div_clk p0p p0n p1p p1n p2p p2n p3p p3n ib_mod vdd vcc 0 modreg",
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
        lines += ["", "* start state"]
        lines += [f".ic v({node})={value:.9g}" for node, value in sorted(state.items())]
    return lines


def simulate(workdir, name, lines, control):
    """Runs one deck in its own folder; returns the folder."""
    folder = workdir / name
    folder.mkdir(exist_ok=True)
    shutil.copy(workdir / ".spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text("\n".join([*lines, "", *control, ".end", ""]))
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                         text=True, env={**os.environ, "PDK": "ihp-sg13g2"})
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if (run.returncode != 0 or "simulation(s) aborted" in log or "timestep too small" in log.lower()
            or "could not be simulated" in log):
        raise SimulationOutputError(f"{name}: ngspice failed, see {name}/{name}.log")
    return folder


def power_on(workdir, vdd):
    """Supplies from zero with the clock held, to a state that every later run starts from.

    A supply ramp of 2 ns stopped once at fast ("timestep too small" at 1.1 ns
    on a converter follower) and ran through at 10 ns, so the ramps are 10 ns,
    and a failed power-on is tried once more with 25 ns, then with 10 ns at finer steps.
    """
    words = word_sources(vdd, [], INITIAL)
    attempts = [("power_on", RAMPS_NS[0], POWER_ON_STEP), ("power_on_slow", RAMPS_NS[1], POWER_ON_STEP),
                ("power_on_fine", RAMPS_NS[0], POWER_ON_FINE_STEP)]
    for index, (name, ramp, step) in enumerate(attempts):
        control = [
            ".options method=gear",
            ".control",
            "set filetype=binary",
            f"tran {step:.4g} {POWER_ON_NS * 1e-9:.4g} {POWER_ON_NS * 1e-9 - 1e-9:.4g} {step:.4g}",
            "write state.raw all",
            ".endc",
        ]
        if step != POWER_ON_STEP:
            print(f"# {name}: once more at {step * 1e12:.0f} ps steps", flush=True)
        try:
            folder = simulate(workdir, name, netlist(None, vdd, ramp, words, {}), control)
            break
        except SimulationOutputError:
            if index == len(attempts) - 1:
                raise
    # nodes on a bench source take no .ic: KLU has no matrix element for them
    return {node: value for node, value in held_state(*read_raw(folder / "state.raw")).items()
            if node not in SOURCE_NODES}


def transient(workdir, name, clock, vdd, words, state, stop, waves):
    try:
        return run_transient(workdir, name, clock, vdd, words, state, stop, waves, STEPS_PER_CYCLE)
    except SimulationOutputError:
        print(f"# {name}: once more at {FINE_STEPS_PER_CYCLE} steps a period", flush=True)
        return run_transient(workdir, f"{name}_fine", clock, vdd, words, state, stop, waves,
                             FINE_STEPS_PER_CYCLE)


def run_transient(workdir, name, clock, vdd, words, state, stop, waves, steps):
    step = 1 / (steps * clock[0])
    lines = netlist(clock, vdd, False, words, state)
    control = [
        FINE_OPTIONS,
        ".control",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "let vin = v(ckp) - v(ckn)",
        "let div_clk = v(div_clk)",
        "let cml = v(outp) - v(outn)",
    ]
    for k in range(1, 5):
        control.append(f"let ck{k} = v(xdiv.ck{k}p) - v(xdiv.ck{k}n)")
    control += [
        "let mo1 = v(xdiv.mo1p) - v(xdiv.mo1n)",
        "let mo2 = v(outn) - v(outp)",
        "let mo3 = v(xdiv.mo3p) - v(xdiv.mo3n)",
        "let mo4 = v(xdiv.mo4p) - v(xdiv.mo4n)",
    ]
    control += [f"let pb{k} = v(p{k}p) - v(p{k}n)" for k in range(4)]
    control += [
        "let power = -i(vcc) * v(vcc) - i(vdd) * v(vdd)",
        f"wrdata waves.dat {' '.join(waves)}",
        ".endc",
    ]
    folder = simulate(workdir, name, lines, control)
    return read_wrdata(folder / "waves.dat", waves)


def run_case(workdir, tag, clock, vdd, state):
    """The modulus sequence at one clock."""

    # first pass at the initial modulus finds where the cycles start
    period = 1 / clock[0]
    first_stop = CLOCK_DELAY + (SETTLE_PERIODS + INITIAL + 4) * period
    data = transient(workdir, f"start_{tag}", clock, vdd, word_sources(vdd, [], INITIAL),
                     state, first_stop, ["vin", "div_clk"])
    rises = crossings(data["time"], data["div_clk"], vdd / 2, "rise")
    rises = rises[rises > CLOCK_DELAY + SETTLE_PERIODS * period]
    if rises.size < 1:
        raise SimulationOutputError(f"{tag}: div_clk did not start")
    start = rises[0]

    # words change on the reference's falling edge, mid-cycle
    expected = expected_counts(INITIAL, WORDS, LATENCY, LATENCY + len(WORDS))
    edges = start + np.concatenate([[0.0], np.cumsum(expected)]) * period
    changes = [(edges[j] + expected[j] * period / 2, word) for j, word in enumerate(WORDS)]
    stop = edges[-1] + 1.5e-9
    data = transient(workdir, f"seq_{tag}", clock, vdd, word_sources(vdd, changes, INITIAL),
                     state, stop, WAVES)
    time = data["time"]

    # from 1.5 periods before the start, so that a clock edge precedes the first output edge
    counts = centred_counts(time, data["vin"], data["div_clk"] - vdd / 2, start=start - 1.5 * period)
    checked = min(counts.size, expected.size)
    errors, _ = count_errors(counts[:checked], expected[:checked])
    errors += expected.size - checked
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
    if not margins:
        raise SimulationOutputError(f"{tag}: no P change reached the cells")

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

    span = (time >= output[0]) & (time <= output[min(checked, output.size - 1)])
    power = np.trapezoid(data["power"][span], time[span]) / np.ptp(time[span])
    return {
        "errors": errors,
        "checked": checked,
        "counts": counts[:checked],
        "expected": expected,
        "frequency": frequency,
        "margin": min(margins),
        "power": power,
        "delay": np.mean(delays),
        "rise": rise_time,
        "fall": fall_time,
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

    # two simulations at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        top = pool.submit(ring_top_clock, lambda name, lines, control: simulate(workdir, name, lines, control),
                          os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], RING_OPTIONS)
        state = pool.submit(power_on, workdir, vdd).result()
        high, low = NOMINAL_LEVELS
        clocks = {"3g0": (3.0e9, high, low, EDGE), "3g2": (3.2e9, high, low, EDGE)}
        runs = {tag: pool.submit(run_case, workdir, tag, clock, vdd, state) for tag, clock in clocks.items()}
        frequency, high, low = top.result()
        # the tap is close to a sine at the top: 10-90 % in about 0.3 of a period
        clocks["top"] = (frequency, f"{high:.4f}", f"{low:.4f}", min(EDGE, 0.3 / frequency))
        runs["top"] = pool.submit(run_case, workdir, "top", clocks["top"], vdd, state)
        results = {tag: runs[tag].result() for tag in ("3g0", "3g2", "top")}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"# ring top: {clocks['top'][0] / 1e9:.4f} GHz, tap 2 from {clocks['top'][2]} to {clocks['top'][1]} V, "
          f"edges {clocks['top'][3] * 1e12:.0f} ps")
    for tag, result in results.items():
        print(f"# {tag} at {result['frequency'] / 1e9:.4f} GHz: counts {[int(c) for c in result['counts']]} "
              f"commanded {[int(c) for c in result['expected']]}")
    for tag, result in results.items():
        print(f"count_errors_{tag} = {result['errors']}")
        print(f"p_margin_ps_{tag} = {result['margin'] * 1e12:.1f}")
    print(f"top_ghz = {clocks['top'][0] / 1e9:.4f}")
    print(f"count_errors = {sum(r['errors'] for r in results.values())}")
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
