"""Ring band plan: every coarse code at both ends of the control range, fine bank at mid code."""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sscg import crossing  # noqa: E402
from sscg.benchparts import bias_lines, tap_followers  # noqa: E402
from sscg.ringfreq import band_figures, read_frequency  # noqa: E402
from sscg.spiceio import SimulationOutputError, read_wrdata  # noqa: E402

BAND_BITS = 5
CODES = range(2 ** BAND_BITS)
FINE_MID = 16
FINE_FULL = 31
VTUNE_MID = 0.575
VTUNE = (0.35, 0.80)
COLUMNS = ("p1", "n1", "icc", "idd")

# Each run takes its time step and length from the period measured in the
# run before it. The runs go from the fastest code to the slowest, so a run
# is at most a few percent faster than the estimate. The first run has no
# estimate, so it steps for 9 GHz and runs for 3 GHz.
FIRST_STEP = 1 / 9e9
FIRST_STOP = 1 / 3e9
STEPS_PER_CYCLE = 50
CYCLES = 7.5


def block_includes(netlist):
    """The bias and window schematics, where the configuration lists the ring alone."""
    text = Path(netlist).read_text().lower()
    return [f".include {ROOT}/spice/{cell}.sp" for cell in ("bias", "vwin") if f".subckt {cell} " not in text]


def bits(value, prefix):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(BAND_BITS)}


def deck(runs, header, netlist, vdd):
    """One deck that runs every (name, coarse, fine, vtune) in turn with alter."""
    lines = [
        "* ring_bands",
        f".include {header}",
        f".include {netlist}",
        *block_includes(netlist),
        "",
        "* supplies; the tap followers have their own so the ring's power reads alone",
        "vcc vcc 0 {vcc}",
        "vccf vccf 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "",
        "vtune vtune 0 0.35",
        *(f"v{name} {name} 0 0" for name in [*bits(0, "b"), *bits(0, "f")]),
        "ven en 0 {vdd}",
        "",
        *bias_lines({"i_ring": "ibias", "i_win": "i_win"}),
        "",
        "* the ring's reference is the window block's vmid, as in the top",
        "xwin vtune hi lo vmid i_win vdd 0 vwin",
        "xring vtune vmid b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 en p1 n1 p2 n2 p3 n3 ibias vcc vdd 0 ring",
        "",
        "* next blocks' inputs: one emitter follower per side on every tap, 200 uA",
    ]
    lines += tap_followers()
    lines += [
        "",
        "* start-up kick, idle after 50 ps",
        "ikick p1 0 pulse(0 300u 10p 10p 10p 20p 1)",
        "",
        # Sparse rather than KLU: with KLU the operating point of band 0 at vtune 0.35 V
        # at fast hit a singular matrix in every gmin and source step, on a ring whose
        # only change was an RC on one gate line, while Sparse solved it at once.
        ".options method=trap",
        ".control",
        "set num_threads=1",
    ]
    lines += [f"set step = {FIRST_STEP / STEPS_PER_CYCLE:.4g}", f"set stop = {CYCLES * FIRST_STOP:.4g}"]
    for name, coarse, fine, vtune in runs:
        settings = {**bits(coarse, "b"), **bits(fine, "f")}
        lines += [f"alter v{pin} dc={vdd if on else 0}" for pin, on in settings.items()]
        lines += [
            f"alter vtune dc={vtune}",
            "tran $step $stop 0 $step",
            f"wrdata {name}.txt v(p1) v(n1) i(vcc) i(vdd)",
            "meas tran early when v(p1)=v(n1) rise=3",
            "meas tran late when v(p1)=v(n1) rise=7",
            f"let next_step = (late - early) / 4 / {STEPS_PER_CYCLE}",
            # the next run starts the ring again: its start-up (up to the third rise
            # here) comes on top of CYCLES periods, which a fast band alone does not
            # leave room for (the bare schematic's top at tt runs 9.5 GHz)
            f"let next_stop = (late - early) / 4 * {CYCLES} + early",
            "set step = $&next_step",
            "set stop = $&next_stop",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    """Runs one deck in `folder`; returns the ngspice CPU seconds."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log_text = (folder / f"{name}.log").read_text(errors="replace").lower()
    if result.returncode != 0 or "error" in log_text or "aborted" in log_text:
        raise SimulationOutputError(f"ngspice failed on {path.name}; see {name}.log")
    return seconds


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    crossing.enter()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcc = float(os.environ["SIGNOFF_VCC"])
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")

    # the top first (coarse and fine banks empty, vtune at the top of the
    # range), then every code from the fastest end
    runs = [("top", 0, 0, VTUNE[1])]
    runs += [(f"band{code:02d}_{index}", code, FINE_MID, VTUNE[index]) for code in CODES for index in (1, 0)]
    for name, *_ in runs:
        (folder / f"{name}.txt").unlink(missing_ok=True)
    cpu = simulate(folder, "ring_bands", deck(runs, header, netlist, vdd))

    table = np.array([[read_frequency(folder / f"band{code:02d}_{index}.txt", COLUMNS) for index in range(2)]
                      for code in CODES])
    figures = band_figures(table[:, 0], table[:, 1], VTUNE[1] - VTUNE[0])
    top = max(read_frequency(folder / "top.txt", COLUMNS), float(table.max()))

    # fine bank empty, mid and full in the band nearest 3.0 GHz, vtune mid
    code = figures["nearest_code"]
    fine_runs = [(f"fine{fine:02d}", code, fine, VTUNE_MID) for fine in (0, FINE_MID, FINE_FULL)]
    for name, *_ in fine_runs:
        (folder / f"{name}.txt").unlink(missing_ok=True)
    cpu += simulate(folder, "ring_fine", deck(fine_runs, header, netlist, vdd))
    fine = [read_frequency(folder / f"{name}.txt", COLUMNS) for name, *_ in fine_runs]
    fine_range = 100 * (fine[0] - fine[2]) / fine[1]

    # ring and bias power in the band nearest 3.0 GHz, both ends of vtune
    power = []
    for index in range(2):
        data = read_wrdata(folder / f"band{figures['nearest_code']:02d}_{index}.txt", COLUMNS)
        power.append(-(vcc * np.mean(data["icc"]) + vdd * np.mean(data["idd"])) * 1e3)

    print(f"low_ghz = {figures['low'] / 1e9:.4f}")
    print(f"high_ghz = {figures['high'] / 1e9:.4f}")
    print(f"overlap_pct = {figures['overlap_pct']:.2f}")
    print(f"kvco_sign = {figures['kvco_sign']}")
    print(f"kvco_mhz_per_v = {figures['kvco'] / 1e6:.1f}")
    print(f"top_ghz = {top / 1e9:.4f}")
    print(f"step_max_pct = {figures['step_max_pct']:.2f}")
    print(f"fine_range_pct = {fine_range:.2f}")
    print(f"fine_lsb_pct = {fine_range / FINE_FULL:.3f}")
    print(f"power_mw = {np.mean(power):.2f}")
    print(f"# band nearest 3.0 GHz: code {figures['nearest_code']}")
    for code in CODES:
        print(f"# code {code:2d}: {table[code, 0] / 1e9:.4f} to {table[code, 1] / 1e9:.4f} GHz")
    print(f"# ngspice cpu {cpu:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (SimulationOutputError, KeyError, OSError, ValueError) as error:
        print(f"ring_bands failed: {error}", file=sys.stderr)
        sys.exit(1)
