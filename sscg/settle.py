"""Settling run: ring and divider chain as behavioural models fitted at the corner, the rest on transistors."""

import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sscg import lockcheck, phase
from sscg.spiceio import (SimulationOutputError, attempt_name, read_values, read_wrdata, run_ngspice,
                          with_retries)
from sscg.timing import crossings

ROOT = Path(__file__).resolve().parent.parent

FREF = 125e6
N_INT, FRACTION = 23, 0.94
MODULUS = N_INT + FRACTION
FINE = 16
RESET_MODULUS = N_INT
WORD_LATENCY = 1

# The divider leads the reference by PHASE_ERROR_S on average over the run,
# with the modulator's own pattern from reset taken out as in the loop bench.
PHASE_ERROR_S = 1e-9
CYCLES = 112
WINDOW = 32
TOLERANCE_S = 50e-12

# Run length from the model at the corner: its own settling from a step a fifth
# larger than the placed error (the runs' steps held their static error as well,
# 1.10 to 1.16 ns), stretched by TAIL_SPAN, plus two windows. The loop's zero
# leaves a tail of some 45 cycles at tt after a 16 % overshoot, 112 cycles were
# too few at slow and fast, and at fast the run's tail decayed about a fifth
# slower than the model's.
PLANNED_STEP_S = -1.2 * PHASE_ERROR_S
TAIL_SPAN = 1.3
HORIZON = 480

# The first reference edge is placed after ALIGN_S, from two divider edges at the reset modulus.
ALIGN_S = 24e-9

# The ring model drives the divider through an adc_bridge, which sees a crossing
# only at a time point, so each divider edge has up to one step of jitter.
STEPS_PER_CYCLE = 16

# A divider edge this far from its reference edge in the last window is no lock. The
# word changes on the reference's falling edge, so it cannot be read near there.
RUNAWAY_S = 2e-9
WAVES = ("ref", "div", "vco", "word", "vtune")

# Blocks taken on transistors from the top, with its own wiring, and the nets brought out
CORE_BLOCKS = ("bias", "pfd", "cp", "lpf", "vwin")
CORE_PORTS = ("ref", "div_clk", "bias_en", "cp_en", "preset", "hi", "lo", "vtune", "vcc", "vdd", "vss")


# the behavioural ring reads its curve from a table at this spacing of vtune
CURVE_STEP_V = 5e-3


@dataclass
class RingDivider:
    """The behavioural ring and divider at one corner, in the preset codes.

    `curve` holds (vtune, frequency) points of the fitted tuning curve, rising
    in both, and the ring holds its frequency outside them. `kvco` is the gain
    at the lock point, for the printout.
    """

    band: int
    ring_hz: float
    kvco: float
    vmid: float
    divider_delay_s: float
    curve: tuple = ()

    def __post_init__(self):
        for name in ("ring_hz", "kvco", "vmid", "divider_delay_s"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"{name} = {value!r} must be positive")
        if self.curve:
            points = np.asarray(self.curve, dtype=float)
            if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] < 2 or not np.all(np.isfinite(points)):
                raise ValueError("the ring's curve needs two or more (vtune, frequency) points")
            if not (np.all(np.diff(points[:, 0]) > 0) and np.all(np.diff(points[:, 1]) > 0)):
                raise ValueError("the ring's curve must rise in vtune and frequency")

    def lock_point(self, target_hz):
        if not self.curve:
            return self.vmid + (target_hz - self.ring_hz) / self.kvco
        points = np.asarray(self.curve, dtype=float)
        if not points[0, 1] <= target_hz <= points[-1, 1]:
            raise SimulationOutputError(f"band {self.band} does not reach {target_hz / 1e9:.5f} GHz "
                                        f"between {points[0, 0]:.3f} and {points[-1, 0]:.3f} V")
        return float(np.interp(target_hz, points[:, 1], points[:, 0]))

    def table(self, scale=1e9):
        """pwl pairs of vtune and the frequency offset from ring_hz in units of `scale`, for beh_ring_curve.

        A B source's pwl goes on with the slope of its end segments, so a flat
        point a volt beyond each end holds the frequency there.
        """
        points = list(self.curve or ((self.vmid - 1.0, self.ring_hz - self.kvco),
                                     (self.vmid + 1.0, self.ring_hz + self.kvco)))
        points = [(points[0][0] - 1.0, points[0][1]), *points, (points[-1][0] + 1.0, points[-1][1])]
        return " ".join(f"{v:.4f}, {(f - self.ring_hz) / scale:.7g}," for v, f in points).rstrip(",")


def from_fit(fit, target_hz=MODULUS * FREF):
    """Preset band as band search leaves it: the nearest band at vmid whose lock point lies in the window."""
    order = np.argsort(np.abs(np.asarray(fit.band_hz) - target_hz))
    low, high = fit.tune_range
    grid = np.round(np.arange(low, high + CURVE_STEP_V / 2, CURVE_STEP_V), 6)
    grid[-1] = min(grid[-1], high)
    for band in order[:3]:
        band = int(band)
        curve = tuple((float(v), float(fit.ring_hz(band, v))) for v in grid)
        ring = RingDivider(band, float(fit.band_hz[band]), float(fit.kvco(band, target_hz)),
                           float(fit.vmid), float(fit.divider_delay_s), curve)
        try:
            lock = ring.lock_point(target_hz)
        except SimulationOutputError:
            continue
        if fit.vwin_lo < lock < fit.vwin_hi:
            return ring
    raise SimulationOutputError(f"no band near {target_hz / 1e9:.4f} GHz locks inside the window")


def core_subckt(top_text, blocks=CORE_BLOCKS, ports=CORE_PORTS):
    """The top's instances of `blocks`, as they are wired there, in a subcircuit settle_core.

    Every bias output that a left-out block takes goes into a diode-connected
    sg13_hv_nmos, as that block would load it.
    """
    statements, inside = [], False
    for line in top_text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == "+" or fields[0].startswith("+"):
            if inside and statements:
                statements[-1] += " " + line.strip().lstrip("+")
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "sscg_top"
            if inside:
                statements.append(line.strip())
        elif keyword.startswith(".ends"):
            inside = False
        elif inside:
            statements.append(line.strip())
    if not statements:
        raise SimulationOutputError("the top netlist has no subcircuit sscg_top")

    kept, nets = {}, {}
    for statement in statements[1:]:
        fields = statement.split()
        if not fields[0].lower().startswith("x"):
            continue
        names = [field for field in fields[1:] if "=" not in field]
        model = names[-1].lower()
        if model in blocks:
            if model in kept:
                raise SimulationOutputError(f"the top holds block {model} twice")
            kept[model] = statement
            nets[model] = [name.lower() for name in names[:-1]]
    missing = [block for block in blocks if block not in kept]
    if missing:
        raise SimulationOutputError(f"the top lacks {', '.join(missing)}")

    used = {net for block, names in nets.items() if block != "bias" for net in names}
    loads = [net for net in nets.get("bias", []) if net not in used and net not in ports]
    lines = [f".subckt settle_core {' '.join(ports)}", *(kept[block] for block in blocks)]
    lines += [f"xload_{net} {net} {net} vss vss sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u"
              for net in loads]
    lines.append(".ends settle_core")
    return lines


def deck(header, cells, vdd, vcc, ring, modulus=MODULUS, phase_error=PHASE_ERROR_S, offset=0.0, cycles=CYCLES,
         step=None):
    """The settling deck: bias, pfd, cp, lpf and vwin on transistors, beh_ring and beh_divider fitted."""
    period = 1 / FREF
    target = modulus * FREF
    vtune = ring.lock_point(target)
    step = step or 1 / (STEPS_PER_CYCLE * target)
    stop = ALIGN_S + 9.5e-9 + cycles * period
    lines = [
        "* settle: behavioural ring and divider, the rest on transistors",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT}/spice/behavioural.sp",
        f".include {ROOT}/spice/logic_drivers.sp",
        "",
        "* the IP's rails and the logic's",
        f"vvcc vcc 0 {vcc}",
        f"vvdd vdd 0 {vdd}",
        f"vlogic logic 0 {vdd}",
        "",
        "* Reference through its source resistance. It starts low, since the detector has no",
        "* operating point with a clock input high, and is placed anew after the alignment.",
        f"vrefsrc refsrc 0 pulse(0 {vdd} 0.2n 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})",
        "xrref refsrc ref 0 rppd w=0.5u l=1u",
        "xcref ref 0 cparasitic c=10f",
        "",
        "* enables and preset from the logic",
        "xrpre 0 preset 0 rppd w=0.5u l=2u",
        f"vcpsrc cpsrc 0 pulse(0 {vdd} 1 30p 30p 1 2)",
        "xrcp cpsrc cp_en 0 rppd w=0.5u l=2u",
        f"vrstsrc rstsrc 0 pulse(0 {vdd} 1 30p 30p 1 2)",
        "",
        "* modulator in co-simulation, word through the logic's output drivers",
        f".model settle_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p",
        f".model settle_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=30p t_fall=30p",
        '.model settle_mash d_cosim simulation="ivlng" sim_args=["mash_cosim.vvp"] delay=10p',
        "aclocks [ref rstsrc] [ref_d rst_d] settle_in",
        "amash [ref_d rst_d] [p3 p2 p1 p0] settle_mash",
        "aword [p3 p2 p1 p0] [q3 q2 q1 q0] settle_out",
        *(f"xdrv{bit} q{bit} d{bit} logic 0 logic_out" for bit in range(4)),
        "",
        "* bias, detector, pump, filter and window on transistors, wired as in the top",
        *core_subckt((ROOT / "spice" / "sscg_top.sp").read_text()),
        "* bias enabled from vdd itself, as in the block benches: through the logic's resistor",
        "* the operating point needs a transient start, which drops the filter preset",
        "xcore ref div_clk vdd cp_en preset hi lo vtune vcc vdd 0 settle_core",
        "xchi hi 0 cparasitic c=5f",
        "xclo lo 0 cparasitic c=5f",
        "",
        f"* ring and divider chain fitted at the corner, band {ring.band}",
        "* the fitted curve as the frequency offset from f0 in GHz, held outside the table",
        f"bcurve dfreq 0 v = pwl(v(vtune), {ring.table()})",
        f"xring dfreq ckp ckn vcc 0 beh_ring_curve f0={ring.ring_hz:.7g}",
        f"xdiv ckp ckn d0 d1 d2 d3 div_clk vdd 0 beh_divchain vhigh={vdd} delay={ring.divider_delay_s:.4g}",
        "xcdiv div_clk 0 cparasitic c=10f",
        "",
        f".ic v(xcore.vctrl)={vtune:.5f} v(xcore.xlpf.z)={vtune:.5f} v(vtune)={vtune:.5f}",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "save v(ref) v(div_clk) v(ckp) v(ckn) v(d0) v(d1) v(d2) v(d3) v(vtune) v(hi) v(lo)",
        f"stop when time > {ALIGN_S:.6g}",
        f"tran 1p {stop:.6g} 0 {step:.4g}",
        "",
        "* next divider edge from the last two before the stop",
        f"meas tran div_a when v(div_clk)={vdd / 2} rise=1 from={ALIGN_S - 17e-9:.6g}",
        f"meas tran div_b when v(div_clk)={vdd / 2} rise=2 from={ALIGN_S - 17e-9:.6g}",
        "let div_period = div_b - div_a",
        f"let placed = {phase_error + offset:.6g}",
        f"let skip = ceil(({ALIGN_S:.6g} + 0.5n - placed - div_b) / div_period)",
        "let ref_first = div_b + skip * div_period + placed",
        "let enable = ref_first + 1n",
        "echo pre_div_period_s = $&div_period",
        "echo first_reference_s = $&ref_first",
        f"alter @vrefsrc[pulse] = [ 0 {vdd} $&ref_first 30p 30p {period / 2 - 30e-12:.6g} {period:.6g} ]",
        f"alter @vcpsrc[pulse] = [ 0 {vdd} $&enable 30p 30p 1 2 ]",
        f"alter @vrstsrc[pulse] = [ 0 {vdd} $&enable 30p 30p 1 2 ]",
        "delete all",
        "resume",
        "",
        f"let word = (v(d0) + 2 * v(d1) + 4 * v(d2) + 8 * v(d3)) / {vdd}",
        "let vco = v(ckp) - v(ckn)",
        "wrdata waves.txt v(ref) v(div_clk) vco word v(vtune)",
        "wrdata window.txt v(hi) v(lo)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ngspice(folder, name, text):
    log = run_ngspice(folder, name, text)
    if "Transient op started" in log:
        raise SimulationOutputError(f"{name}: the operating point needed a transient start, which drops the preset")
    return log


def run(environment, fit, folder=None):
    """The settling run at the environment's corner from `fit`; returns its figures."""
    base = Path(folder or environment["SIGNOFF_DIR"])
    header, cells = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    vdd, vcc = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_VCC"])
    image = ROOT / "build" / "rtl" / "mash_cosim.vvp"
    sequence = ROOT / "build" / "rtl" / "mash_sequence.vvp"
    for built in (image, sequence):
        if not built.is_file():
            raise SimulationOutputError(f"{built} is missing; run make build first")
    spiceinit = Path(environment["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

    def prepared(name):
        where = base / name
        where.mkdir(parents=True, exist_ok=True)
        shutil.copy(image, where / image.name)
        shutil.copy(spiceinit, where / ".spiceinit")
        return where

    ring = from_fit(fit)
    cycles = run_cycles(fit, ring.band)
    offset = pattern_offset(sequence, prepared("settle"), cycles)

    # a step failure is run again from the same preset at a shorter step, in its own folder
    def attempt(step, number):
        name = attempt_name("settle", number)
        where = prepared(name)
        return where, ngspice(where, name, deck(header, cells, vdd, vcc, ring, offset=offset, cycles=cycles, step=step))

    (folder, log), retries = with_retries(attempt, 1 / (STEPS_PER_CYCLE * MODULUS * FREF), "settle")
    printed = read_values(log, ["first_reference_s", "pre_div_period_s"])
    waves = read_wrdata(folder / "waves.txt", WAVES)
    preset = ring.lock_point(MODULUS * FREF)
    if abs(waves["vtune"][0] - preset) > 5e-3:
        raise SimulationOutputError(f"vtune starts at {waves['vtune'][0]:.4f} V, not at the preset {preset:.4f} V")
    closed = waves["time"] >= printed["first_reference_s"] - 2e-9
    waves = {name: values[closed] for name, values in waves.items()}
    drift = runaway(waves, vdd)
    if drift is not None:
        return {"locked": 0, "largest_error_ns": drift * 1e9, "cpu_s": lockcheck.cpu_seconds(log),
                "retries": retries}
    figures = phase.analyse(waves, MODULUS, vdd, tolerance=TOLERANCE_S, window=WINDOW, latency=WORD_LATENCY)
    window = read_wrdata(folder / "window.txt", ("hi", "lo"))
    start = figures["times"][-WINDOW - 1]
    inside = window["time"] >= start
    flags = int(np.max(window["hi"][inside]) > vdd / 2) + 2 * int(np.max(window["lo"][inside]) > vdd / 2)

    corrected = figures["corrected"]
    step = corrected[0] - np.mean(corrected[-WINDOW:])
    model = lockcheck.model_step(fit, ring.band, FINE, step, corrected.size, MODULUS)
    return {
        "locked": int(figures["locked"] and flags == 0),
        "step_error_pct": lockcheck.step_error_pct(corrected, model, WINDOW),
        "settle_us": figures["settling_time"] * 1e6,
        "static_phase_ps": figures["static_phase_error"] * 1e12,
        "phase_step_ps": step * 1e12,
        "count_errors": figures["count_errors"],
        "window_flags": flags,
        "vtune_v": figures["vtune_final"],
        "vtune_preset_v": ring.lock_point(MODULUS * FREF),
        "band": ring.band,
        "ring_ghz": ring.ring_hz / 1e9,
        "kvco_mhz_per_v": ring.kvco / 1e6,
        "divider_delay_ps": ring.divider_delay_s * 1e12,
        "reference_cycles": figures["cycles"],
        "cpu_s": lockcheck.cpu_seconds(log),
        "retries": retries,
        "run": corrected,
        "model": model,
    }


def runaway(waves, vdd, window=WINDOW, limit=RUNAWAY_S):
    """The largest divider-to-reference error over the last window, if it shows the loop running away."""
    ref_edges = crossings(waves["time"], waves["ref"], vdd / 2)
    div_edges = crossings(waves["time"], waves["div"], vdd / 2)
    _, errors, _ = phase.phase_errors(ref_edges, div_edges)
    if errors.size <= window:
        raise SimulationOutputError(f"{errors.size} reference cycles; a lock decision needs more than {window}")
    largest = float(np.max(np.abs(errors[-window:])))
    return largest if largest > limit else None


def run_cycles(fit, band, step_s=PLANNED_STEP_S, horizon=HORIZON):
    """Reference cycles of the settling run: the model's settling at the corner plus two windows."""
    response = lockcheck.model_step(fit, band, FINE, step_s, horizon, MODULUS)
    settled, index, _ = phase.settling(response, TOLERANCE_S, WINDOW)
    if not settled:
        raise SimulationOutputError(f"the model does not settle within {horizon} cycles")
    return max(CYCLES, 16 * math.ceil(TAIL_SPAN * index / 16) + 2 * WINDOW)


def pattern_offset(sequence, folder, cycles=CYCLES):
    """Mean phase that the modulator's moduli from reset put on the divider edges over the run."""
    result = subprocess.run(["vvp", "-n", str(sequence), f"+cycles={cycles + 1}"], cwd=folder,
                            capture_output=True, text=True)
    words = [line for line in result.stdout.splitlines() if line.strip().isdigit()]
    if result.returncode != 0 or len(words) != cycles + 1:
        raise SimulationOutputError(f"{sequence.name} gave {len(words)} of {cycles + 1} words")
    counts = [RESET_MODULUS] + [int(word) for word in words[:cycles - 1]]
    return float(np.mean(phase.modulator_phase(counts, MODULUS, 1 / (MODULUS * FREF))[:cycles]))


def report(figures):
    """Prints the figures as the bench's name = value lines; a run that ran away has no step figure."""
    print(f"locked = {figures['locked']}")
    print(f"retries = {figures['retries']}")
    if "largest_error_ns" in figures:
        print(f"settle_largest_error_ns = {figures['largest_error_ns']:.3f}")
        print(f"settle_cpu_s = {figures['cpu_s']:.0f}")
        print("# no step_error_pct: the loop ran away from lock", file=sys.stderr)
        return
    print(f"step_error_pct = {figures['step_error_pct']:.2f}")
    for name in ("settle_us", "static_phase_ps", "phase_step_ps", "vtune_v", "vtune_preset_v", "ring_ghz",
                 "kvco_mhz_per_v", "divider_delay_ps"):
        print(f"settle_{name} = {figures[name]:.4f}")
    for name in ("count_errors", "window_flags", "band", "reference_cycles"):
        print(f"settle_{name} = {figures[name]}")
    print(f"settle_cpu_s = {figures['cpu_s']:.0f}")


def main(argv=None):
    """The fit at the run's corner, as the model bench makes it, then the settling run."""
    import argparse

    import model

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--typical", action="store_true", help="the typed-in fit instead of the block benches")
    parser.add_argument("--fit", help="a fit that the model bench wrote (fit.json) instead of the block benches")
    args = parser.parse_args(argv)
    try:
        if args.typical:
            fit = model.typical()
        elif args.fit:
            fit = model.Fit.from_json(Path(args.fit).read_text())
        else:
            fit = model.measure(os.environ)
        for line in fit.summary():
            print(line)
        figures = run(os.environ, fit)
    except (SimulationOutputError, KeyError, OSError, ValueError) as error:
        print(f"settle failed: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
