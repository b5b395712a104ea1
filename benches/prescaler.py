"""Prescaler bench: divide-by-32 counts at 3.0 GHz, 3.2 GHz and the ring's own top, and power."""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sscg import crossing  # noqa: E402
from sscg.clocks import centred_counts, modulus_errors, output_span, ring_top_clock  # noqa: E402
from sscg.benchparts import bias_lines  # noqa: E402
from sscg.power import mean_power_mw  # noqa: E402
from sscg.spiceio import SimulationOutputError, read_wrdata  # noqa: E402

MODULUS = 32
COUNTED_PERIODS = 4
LATENCY_CYCLES = 8
# 40 steps a cycle are enough to count, and the bias block makes each step costly
STEPS_PER_CYCLE = 40
EDGE = 40e-12
NOMINAL_LEVELS = ("{vcc-0.05}", "{vcc-0.45}")


# converter input: one follower per side into about 100 uA
LOAD = ["xqlp vccload op lp 0 npn13G2 Nx=1",
        "xqln vccload on ln 0 npn13G2 Nx=1",
        "xrlp lp 0 0 rppd w=0.5u l=27u",
        "xrln ln 0 0 rppd w=0.5u l=27u"]


# preset outputs of stages 1 to 5; stages 1 to 4 count up from 11 (stage 1 the low bit)
PRESET = [1, 1, 0, 1, 0]
LEAD_CYCLES = 16 - sum(bit << index for index, bit in enumerate(PRESET[:4]))


def start_state():
    """A counter state from which the run needs no settling period.

    The fifth falling input edge carries into stage 5 and raises the output.
    A master whose clock starts high tracks the inverse of its slave, and one
    whose clock starts low holds the slave's level; the input clock starts
    low. The first toggle of a stage out of the DC state is slow, so the
    preset lets stages 1 to 3 toggle before the first output edge.
    """
    high, low = "{vcc-0.02}", "{vcc-0.3}"
    clocks = [0] + PRESET[:4]
    lines = []
    for stage, (output, clock) in enumerate(zip(PRESET, clocks), 1):
        master = 1 - output if clock else output
        q = ("op", "on") if stage == 5 else (f"xdut.q{stage}p", f"xdut.q{stage}n")
        m = (f"xdut.xd{stage}.mp", f"xdut.xd{stage}.mn")
        q_levels = (high, low) if output else (low, high)
        m_levels = (high, low) if master else (low, high)
        lines.append(f".ic v({m[0]})={m_levels[0]} v({m[1]})={m_levels[1]} "
                     f"v({q[0]})={q_levels[0]} v({q[1]})={q_levels[1]}")
    return lines


def deck(frequency, header, netlist, output, levels=NOMINAL_LEVELS, edge=EDGE):
    period = 1.0 / frequency
    stop = (LEAD_CYCLES + COUNTED_PERIODS * MODULUS + LATENCY_CYCLES) * period
    step = period / STEPS_PER_CYCLE
    width = period / 2 - edge
    high, low = levels
    lines = [
        f"* prescaler at {frequency / 1e9:.3f} GHz",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies, the prescaler on its own source",
        "vcc vcc 0 {vcc}",
        "vdut vccdut 0 {vcc}",
        "vload vccload 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "",
        "* ring tap p3/n3 at CML levels, through about the ring's 500 ohm load",
        f"vsrcp srcp 0 pulse({low} {high} 20p {edge:.4g} {edge:.4g} {width:.6g} {period:.6g})",
        f"vsrcn srcn 0 pulse({high} {low} 20p {edge:.4g} {edge:.4g} {width:.6g} {period:.6g})",
        "xrsp srcp ckp 0 rppd w=0.5u l=0.7u",
        "xrsn srcn ckn 0 rppd w=0.5u l=0.7u",
        "xcwp ckp 0 cparasitic c=10f",
        "xcwn ckn 0 cparasitic c=10f",
        "",
        "xdut ckp ckn op on ibias vccdut 0 prescaler",
        "",
        *bias_lines({"i_psc": "ibias"}),
        "",
        *LOAD,
        "",
        *start_state(),
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"wrdata {output} v(ckp)-v(ckn) v(op)-v(on) i(vdut) v(vccdut)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    """Runs one deck in `folder`; returns the ngspice CPU seconds.

    KLU is about a quarter faster here, but its operating point with the bias
    block fails at some corners, so a failed run is repeated once with the
    default solver.
    """
    path = folder / f"{name}.sp"
    seconds = 0.0
    for solver in (" klu", ""):
        path.write_text(text.replace(".options method=trap", f".options method=trap{solver}"))
        (folder / f"{name}.txt").unlink(missing_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        with open(folder / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
        seconds += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        log_text = (folder / f"{name}.log").read_text(errors="replace")
        if result.returncode == 0 and "error" not in log_text.lower():
            return seconds
    raise SimulationOutputError(f"ngspice failed on {path.name}; see {name}.log")


def measure(frequency, header, netlist, folder, levels=NOMINAL_LEVELS, edge=EDGE):
    """Counts, power over whole output periods, and CPU seconds."""
    name = f"prescaler_{frequency / 1e9:.3f}".replace(".", "g")
    seconds = simulate(folder, name, deck(frequency, header, netlist, f"{name}.txt", levels, edge))
    data = read_wrdata(folder / f"{name}.txt", ["clock", "output", "current", "supply"])
    counts = centred_counts(data["time"], data["clock"], data["output"])
    first, last = output_span(data["time"], data["output"])
    power = mean_power_mw(data["time"], [data["current"]], [float(np.mean(data["supply"]))], first, last)
    return counts, power, seconds


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    crossing.enter()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    errors = 0
    cpu = 0.0
    for frequency in (3.0e9, 3.2e9):
        counts, power, seconds = measure(frequency, header, netlist, folder)
        wrong = modulus_errors(counts, MODULUS, COUNTED_PERIODS)
        cpu += seconds
        print(f"# {frequency / 1e9:.3f} GHz: counts {' '.join(str(c) for c in counts)}, "
              f"{power:.3f} mW, ngspice {seconds:.1f} s")
        errors += wrong
        if frequency == 3.0e9:
            print(f"power_mw = {power:.3f}")

    # the ring's own top and its tap's levels, measured in this run; the tap
    # is close to a sine there, 10-90 % in about 0.3 of a period
    ring_cpu = []

    def run(name, lines, control):
        target = folder / name
        target.mkdir(exist_ok=True)
        shutil.copy(folder / ".spiceinit", target / ".spiceinit")
        ring_cpu.append(simulate(target, name, "\n".join([*lines, "", *control, ".end", ""])))
        return target

    top, high, low = ring_top_clock(run, header, netlist, ".options method=trap xmu=0.49")
    cpu += sum(ring_cpu)
    counts, power, seconds = measure(top, header, netlist, folder, (f"{high:.4f}", f"{low:.4f}"),
                                     min(EDGE, 0.3 / top))
    wrong = modulus_errors(counts, MODULUS, COUNTED_PERIODS)
    cpu += seconds
    errors += wrong
    print(f"# ring top {top / 1e9:.4f} GHz, tap from {low:.4f} to {high:.4f} V: "
          f"counts {' '.join(str(c) for c in counts)}, ngspice {seconds:.1f} s")
    print(f"top_ghz = {top / 1e9:.4f}")
    print(f"count_errors_top = {wrong}")
    print(f"count_errors = {errors}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationOutputError, KeyError, OSError) as error:
        print(f"prescaler bench failed: {error}", file=sys.stderr)
        sys.exit(1)
