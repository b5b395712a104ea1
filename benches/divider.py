#!/usr/bin/env python3
"""Divider bench: divchain, modreg and c2cmos, counting a fixed modulus sequence."""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(os.environ.get("ROOT", os.getcwd())).resolve()
sys.path.insert(0, str(ROOT))

from sscg.benchparts import bias_lines  # noqa: E402
from sscg.counting import (  # noqa: E402
    count_errors,
    crossings,
    cycle_counts,
    expected_counts,
    high_intervals,
    window_margin,
)
from sscg.spiceio import SimulationOutputError, read_wrdata  # noqa: E402

# Highest ring frequency at the fast corner, with margin, until ring_bands reports it
TOP_GHZ = 5.5

# Moduli loaded one a reference cycle after two cycles at the initial modulus.
# 24 -> 23 and 23 -> 24 flip every P bit.
INITIAL = 24
WORDS = [23, 24, 20, 27, 28, 16, 31]

# A word loaded during output interval j sets interval j + 2: it is captured on
# the next rising edge of div_clk and sampled by the cells before the one after.
LATENCY = 2

CASES = [("3g0", 3.0), ("3g2", 3.2), ("top", TOP_GHZ)]

WAVES = ["vin", "cml", "div_clk", "ck1", "ck2", "ck3", "ck4", "mo1", "mo2", "mo3", "mo4",
         "pb0", "pb1", "pb2", "pb3", "power"]


def netlist(fin, stop, d_sources, waves):
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    # Steps over 4 ps let Newton fail on the input follower at a clock edge.
    step = min(1 / fin / 40, 4e-12)
    lines = [
        "divider bench",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT / 'spice' / 'divchain.sp'}",
        f".param fin={fin:.6g}",
        # trtol=1: the default lets a step run over a CML edge, and Newton
        # then fails at the next point. rshunt (10 Gohm a node) helps the
        # operating point at slow, though not yet enough for the whole deck.
        ".option method=trap trtol=1 rshunt=1e10",
        "",
        "* supplies; the bias currents and loads have their own",
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "vbias vbias 0 {vcc}",
        "vload vload 0 {vdd}",
        "",
        "* ring tap: CML sine through about 500 ohm",
        "vip sp 0 sin({vcc-0.25} 0.2 {fin} 0 0 90)",
        "vin sn 0 sin({vcc-0.25} 0.2 {fin} 0 0 270)",
        "xrsp sp ckp 0 rppd w=1u l=1.9u",
        "xrsn sn ckn 0 rppd w=1u l=1.9u",
        "",
        "* bias block, its spare outputs into diode loads",
        *bias_lines({"i_div": "ib_div", "i_mod": "ib_mod", "i_cnvd": "ib_cnv"}, supply="vbias",
                    width="10u", area="3.4p", perimeter="20.68u"),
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
    for bit, pwl in enumerate(d_sources):
        lines.append(f"vd{bit} ds{bit} 0 pwl({pwl})")
        lines.append(f"xrd{bit} ds{bit} dd{bit} 0 rppd w=1u l=3.8u")
    lines += [
        "",
        "* starting point for the operating point search, which fails from zero",
        ".nodeset v(ckp)={vcc-0.05} v(ckn)={vcc-0.45} v(xdiv.ck1p)={vcc-0.9} v(xdiv.ck1n)={vcc-1.3}",
        ".nodeset v(ib_div)=0.83 v(ib_mod)=0.83 v(ib_cnv)=0.64",
        "",
        f".tran {step:.4g} {stop:.6g}",
        ".control",
        "run",
        "let vin = v(ckp) - v(ckn)",
        "let div_clk = v(div_clk)",
        "let cml = v(outp) - v(outn)",
    ]
    for k in range(1, 5):
        lines.append(f"let ck{k} = v(xdiv.ck{k}p) - v(xdiv.ck{k}n)")
    lines.append("let mo1 = v(xdiv.mo1p) - v(xdiv.mo1n)")
    lines.append("let mo2 = v(outn) - v(outp)")
    lines.append("let mo3 = v(xdiv.mo3p) - v(xdiv.mo3n)")
    lines.append("let mo4 = v(xdiv.mo4p) - v(xdiv.mo4n)")
    for k in range(4):
        lines.append(f"let pb{k} = v(p{k}p) - v(p{k}n)")
    lines.append("let power = -i(vcc) * v(vcc) - i(vdd) * v(vdd)")
    lines.append(f"wrdata waves.dat {' '.join(waves)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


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


def simulate(workdir, name, deck):
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True,
                         text=True, env={**os.environ, "PDK": "ihp-sg13g2"})
    (workdir / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "simulation(s) aborted" in run.stdout:
        raise SimulationOutputError(f"{name}: ngspice failed, see {name}.log")
    waves = workdir / "waves.dat"
    target = workdir / f"{name}.dat"
    if not waves.is_file():
        raise SimulationOutputError(f"{name}: no waveform written")
    waves.replace(target)
    return target


def run_case(workdir, tag, fin_ghz, vdd):
    fin = fin_ghz * 1e9
    period = 1 / fin

    # first pass at the initial modulus finds where the cycles start
    first_stop = 2.2 * INITIAL * period + 1e-9
    deck = netlist(fin, first_stop, word_sources(vdd, [], INITIAL), ["div_clk"])
    data = read_wrdata(simulate(workdir, f"start_{tag}", deck), ["div_clk"])
    rises = crossings(data["time"], data["div_clk"], vdd / 2, "rise")
    if rises.size < 2:
        raise SimulationOutputError(f"{tag}: div_clk did not start")
    start = rises[1]

    # words change on the reference's falling edge, mid-cycle
    expected = expected_counts(INITIAL, WORDS, LATENCY, LATENCY + len(WORDS))
    edges = start + np.concatenate([[0.0], np.cumsum(expected)]) * period
    changes = [(edges[j] + expected[j] * period / 2, word) for j, word in enumerate(WORDS)]
    stop = edges[-1] + 1.5e-9
    deck = netlist(fin, stop, word_sources(vdd, changes, INITIAL), WAVES)
    data = read_wrdata(simulate(workdir, f"seq_{tag}", deck), WAVES)
    time = data["time"]

    clock = crossings(time, data["vin"], 0.0, "rise")
    output = crossings(time, data["div_clk"], vdd / 2, "rise")
    output = output[output > start - period / 2]
    counts = cycle_counts(clock, output)
    checked = min(counts.size, expected.size)
    errors, wrong = count_errors(counts[:checked], expected[:checked])
    if checked < expected.size:
        errors += expected.size - checked
        checked = expected.size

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
    cml_rises = crossings(time, data["cml"], 0.0, "rise")
    delays = [output[i] - cml_rises[cml_rises < output[i]][-1] for i in range(output.size)
              if np.any(cml_rises < output[i])]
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
        "counts": counts,
        "expected": expected,
        "margin": min(margins),
        "power": power,
        "delay": np.mean(delays),
        "delay_spread": np.ptp(delays),
        "rise": rise_time,
        "fall": fall_time,
        "low": data["div_clk"][span].min(),
        "high": data["div_clk"][span].max(),
    }


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(init, workdir / ".spiceinit")
    with open(workdir / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.2))

    results = {}
    for tag, fin_ghz in CASES:
        results[tag] = run_case(workdir, tag, fin_ghz, vdd)
        result = results[tag]
        print(f"* {tag}: counts {[int(c) for c in result['counts']]} commanded {[int(c) for c in result['expected']]}")

    for tag, result in results.items():
        print(f"count_errors_{tag} = {result['errors']}")
        print(f"cycles_checked_{tag} = {result['checked']}")
        print(f"p_margin_ps_{tag} = {result['margin'] * 1e12:.1f}")
    print(f"count_errors = {sum(r['errors'] for r in results.values())}")
    print(f"cycles_checked = {sum(r['checked'] for r in results.values())}")
    print(f"p_margin_ps = {min(r['margin'] for r in results.values()) * 1e12:.1f}")
    print(f"power_mw = {results['3g0']['power'] * 1e3:.3f}")
    print(f"c2cmos_delay_ps = {results['3g0']['delay'] * 1e12:.1f}")
    print(f"c2cmos_rise_ps = {max(r['rise'] for r in results.values()) * 1e12:.1f}")
    print(f"c2cmos_fall_ps = {max(r['fall'] for r in results.values()) * 1e12:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationOutputError, KeyError, ValueError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
