"""Output buffer bench: swing into the post-divider load at 3.2 and 3.0 GHz, duty and power."""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sscg import crossing  # noqa: E402
from sscg.clocks import duty, output_span, smallest, swing  # noqa: E402
from sscg.benchparts import bias_lines  # noqa: E402
from sscg.power import mean_power_mw  # noqa: E402
from sscg.spiceio import SimulationOutputError, read_wrdata  # noqa: E402

SETTLE_CYCLES = 8
MEASURED_CYCLES = 8
STEPS_PER_CYCLE = 100
EDGE = 40e-12


def deck(frequency, header, netlist, output):
    period = 1.0 / frequency
    stop = (SETTLE_CYCLES + MEASURED_CYCLES + 0.5) * period
    step = period / STEPS_PER_CYCLE
    width = period / 2 - EDGE
    lines = [
        f"* outbuf at {frequency / 1e9:.3f} GHz",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies, the buffer on its own source",
        "vcc vcc 0 {vcc}",
        "vdut vccdut 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "",
        "* ring tap p1/n1 at CML levels, through about the ring's 500 ohm load",
        f"vsrcp srcp 0 pulse({{vcc-0.45}} {{vcc-0.05}} 20p {EDGE} {EDGE} {width} {period})",
        f"vsrcn srcn 0 pulse({{vcc-0.05}} {{vcc-0.45}} 20p {EDGE} {EDGE} {width} {period})",
        "xrsp srcp inp 0 rppd w=0.5u l=0.7u",
        "xrsn srcn inn 0 rppd w=0.5u l=0.7u",
        "xcwp inp 0 cparasitic c=10f",
        "xcwn inn 0 cparasitic c=10f",
        "",
        "xdut inp inn outp outn ibias vccdut 0 outbuf",
        "",
        *bias_lines({"i_buf": "ibias"}),
        "",
        "* post-divider input: 100 fF a side and the data pair of a CML latch at 0.4 mA",
        "xclp outp 0 cap_cmim w=8.12u l=8.12u",
        "xcln outn 0 cap_cmim w=8.12u l=8.12u",
        "xqlp latn outp latt 0 npn13G2 Nx=1",
        "xqln latp outn latt 0 npn13G2 Nx=1",
        "xrlp vcc latp 0 rppd w=0.5u l=1.69u",
        "xrln vcc latn 0 rppd w=0.5u l=1.69u",
        "xrlt latt 0 0 rppd w=0.5u l=8u",
        "",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"wrdata {output} v(outp) v(outn) v(outp)-v(outn) i(vdut) v(vccdut)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    """Runs one deck in `folder`; returns the ngspice CPU seconds."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    (folder / f"{name}.txt").unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or "error" in log_text.lower():
        raise SimulationOutputError(f"ngspice failed on {path.name}; see {name}.log")
    return seconds


def measure(frequency, header, netlist, folder):
    """Smaller single-ended swing, duty and power over whole periods after settling."""
    name = f"outbuf_{frequency / 1e9:.3f}".replace(".", "g")
    seconds = simulate(folder, name, deck(frequency, header, netlist, f"{name}.txt"))
    data = read_wrdata(folder / f"{name}.txt", ["outp", "outn", "output", "current", "supply"])
    time = data["time"]
    first, last = output_span(time, data["output"], SETTLE_CYCLES / frequency)
    worst, _ = smallest([swing(time, data[side], first, last) for side in ("outp", "outn")])
    window = (time >= first) & (time <= last)
    high = duty(time[window], data["output"][window])
    power = mean_power_mw(time, [data["current"]], [float(np.mean(data["supply"]))], first, last)
    return worst, high, power, seconds


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    crossing.enter()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")

    worst, high, power, cpu = measure(3.2e9, header, netlist, folder)
    worst_3g0, _, _, seconds = measure(3.0e9, header, netlist, folder)
    print(f"swing_mv = {worst * 1e3:.1f}")
    print(f"swing_mv_3g0 = {worst_3g0 * 1e3:.1f}")
    print(f"duty_pct = {high * 100:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"# ngspice cpu {cpu + seconds:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (SimulationOutputError, KeyError, OSError) as error:
        print(f"outbuf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
