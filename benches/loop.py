#!/usr/bin/env python3
"""Whole transistor loop: lock point of the loaded ring, then closed from preset codes with a phase error."""

import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sscg import lockcheck, phase, power  # noqa: E402
from sscg.restart import code_lines, flat_devices, ring_restart  # noqa: E402
from sscg.ringfreq import frequency, lock_point  # noqa: E402
from sscg.spiceio import (SimulationOutputError, analysis_seconds, attempt_name, initial_solution,  # noqa: E402
                          read_raw, read_values, read_wrdata, run_ngspice, with_retries)

FREF = 125e6
N_INT, FRACTION = 23, 0.94
MODULUS = N_INT + FRACTION
TARGET_HZ = MODULUS * FREF

# Codes as band search leaves them at tt: the band whose frequency at vmid is
# nearest the target, fine bank at mid code. The bench checks the band against
# its neighbours on the loaded ring and walks on while they come nearer, a
# probe run each. Band 12 was the square layout's choice (run loop4), and the
# column layout keeps band 13, one probe on (run loop6).
BAND = 12
FINE = 16
BANDS = 32

# Runs. The power-on ramps the supplies with the bias disabled, at gear and
# coarse steps, and the start state comes from the bias's operating point (see
# below). Every later run restarts from the state that the run before it ended
# in, at 50 steps a VCO cycle, and there the ring starts within 2 ns. A run's
# frequency is its mean over the last MEASURED_CYCLES.
# A power-on with the bias enabled left the bias's output mirrors settling
# through their gate filter (about 0.7 us): after 800 ns the ring drifted
# 10 MHz over a closed run, which the loop followed 550 ps late, and after
# 2.5 us the closed run stopped at 317 ns on "timestep too small"
# (doc/notes/loop.md). The operating point starts them settled.
# A 200 ns ramp runs through at 250 ps steps.
POWER_ON_STEP_NS = 0.25
RAMP_NS = 200.0
START_NS = 20.0

# Start state from the bias's operating point. The supplies ramp with the bias
# disabled, so nothing starts, and the bias, the window ladder, the filter
# preset and the ring take their operating point in a deck of their own. A wake
# run then lets the other blocks take their currents. At slow and fast the
# power-on with the bias enabled stopped on "timestep too small" as the
# bias's start-up drove its outputs.
# The wake run takes the fine steps: the ring starts in it, and with gear at
# 250 ps it stopped at 12.35 ns at tt, at the same point for every maximum
# step, since the ring's edges and not the maximum set the steps there. The
# divider chain's bias mirror takes about 30 ns to charge.
# The whole top has no operating point (doc/notes/loop.md), nor had the top
# without the detector and pump at slow and fast, so the deck is kept to the
# blocks that set the ring's frequency.
QUIET_POWER_ON_NS = 250.0
WAKE_NS = 30.0
POINT_BLOCKS = ("bias", "vwin", "lpf", "ring")
PROBE_NS = 12.0
MEASURE_NS = 8.0
MEASURED_CYCLES = 20
PROBE_STEP_V = 0.07
STEPS_PER_CYCLE = 50

# window comparators' thresholds, and the least distance of a lock point from them
WINDOW_LOW, WINDOW_HIGH = 0.475, 0.625
LOCK_MARGIN_V = 0.02

# Trap with xmu = 0.49 in the fine runs. Pure trap now and then stalled Newton
# at a clock edge of the first divider cell ("timestep too small" at 6.5 ns of
# one closed run and 31.8 ns of one start), and a touch of damping runs both
# through. The ring's frequency then lies within 0.05 % of trap at 100 steps a
# cycle, where gear at 50 steps read 0.85 % low.
FINE_OPTIONS = ".options method=trap xmu=0.49 klu"

# Closed run: the modulator is held in reset (modulus 23) until ALIGN_NS, and
# then the first reference edge is placed so that the divider, once the
# modulator runs, leads the reference by PHASE_ERROR_NS on average over the run.
# The modulator's words from reset take the mean of its own phase pattern (some
# -0.9 ns, as it starts at modulus 23) out of that step.
RESET_MODULUS = 23
ALIGN_NS = 16.5
SHORT_ALIGN_NS = 9.0
PHASE_ERROR_NS = 0.25
# The run lasts until the error has settled and one window more, with room to
# spare. On the extracted ring at tt the error comes within 50 ps in 22
# reference cycles, overshoots by 25 ps at cycle 40 and is back within 5 ps by
# cycle 60 (run loop5). 72 cycles start the window after the overshoot's peak
# and leave room for a lock point with about 40 % less gain.
CYCLES = 72
WINDOW = 32

# modreg captures the word on a rising edge of div_clk, and the chain applies it to the
# cycle that starts on the next rising edge
WORD_LATENCY = 1

WAVES = ("ref", "div", "vco", "word", "vtune")
RAILS = ("ivcc", "ivdd")

# Nets outside the ring whose state the next run takes from the operating point
# rather than from the last run: the filter and pump (preset anew), the window
# comparators that follow vtune, the codes and enable, and bench sources. The
# ring's own come from its netlist (ring_restart).
RESOLVED = re.compile(
    r"^(xtop\.(vctrl|vtune|xlpf\.|xcp\.|xwin\.)"
    r"|(ref|hi|lo|ring_en|cp_en|preset|bias_en|[bf][0-4]|vcc|vdd|logic|vccl|q[0-3]|\w+src)$"
    r"|x(rb|rf)[0-4]\.|x(ren|rcp|rpre|rbe)\.)")


FILTER = re.compile(r"^xtop\.(vctrl|vtune|xlpf\.)")

RING = "xtop.xring."
VB = RING + "vb"


def next_band(code, measured, target=TARGET_HZ):
    """The coarse code one step towards the target: a higher code adds capacitance."""
    return code + 1 if measured > target else code - 1


def bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def controls(band, fine, bias=True, preset=False, pump=True):
    """Static levels from the logic, each through a kit resistor."""
    lines = []
    for index, level in enumerate(bits(band)):
        lines.append(f"xrb{index} {'logic' if level else '0'} b{index} 0 rppd w=0.5u l=2u")
    for index, level in enumerate(bits(fine)):
        lines.append(f"xrf{index} {'logic' if level else '0'} f{index} 0 rppd w=0.5u l=2u")
    lines += [
        f"xrbe {'logic' if bias else '0'} bias_en 0 rppd w=0.5u l=2u",
        f"xrpre {'logic' if preset else '0'} preset 0 rppd w=0.5u l=2u",
        "xren logic ring_en 0 rppd w=0.5u l=2u",
    ]
    if pump:
        lines.append("xrcp cpsrc cp_en 0 rppd w=0.5u l=2u")
    return lines


def output_load():
    """Post-divider input on clk_out: 100 fF a side and the data pair of a CML latch, on its own supply."""
    return [
        "xcop clk_outp 0 cap_cmim w=8.12u l=8.12u",
        "xcon clk_outn 0 cap_cmim w=8.12u l=8.12u",
        "xqlp latn clk_outp latt 0 npn13G2 Nx=1",
        "xqln latp clk_outn latt 0 npn13G2 Nx=1",
        "xrlp vccl latp 0 rppd w=0.5u l=1.69u",
        "xrln vccl latn 0 rppd w=0.5u l=1.69u",
        "xrlt latt 0 0 rppd w=0.5u l=8u",
    ]


def netlist(header, cells, vdd, vcc, band, fine, ramp, state, vtune, image="mash_cosim.vvp", bias=True):
    """Everything but the analysis: the IP, its loads, the logic's levels and the modulator.

    The IP's rails (vcc, vdd) feed only the IP. The logic's drivers and levels
    and the output load have their own sources, so the rails' currents are the
    IP's power. `state` holds the node voltages to start from, `vtune` the
    filter preset.
    """
    period = 1 / FREF
    supply = (lambda volts: f"pwl(0 0 {RAMP_NS}n {volts})") if ramp else (lambda volts: f"{volts}")
    if ramp:
        reference = f"pwl(0 0 {RAMP_NS}n {vdd} {RAMP_NS + 1}n {vdd} {RAMP_NS + 1.03}n 0)"
    else:
        reference = f"pulse({vdd} 0 0.1n 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})"
    lines = [
        "* loop: whole transistor loop",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT}/spice/divchain.sp",
        f".include {ROOT}/spice/logic_drivers.sp",
        f".include {ROOT}/spice/sscg_top.sp",
        "",
        "* the IP's rails, the logic's and the load's",
        f"vvcc vcc 0 {supply(vcc)}",
        f"vvdd vdd 0 {supply(vdd)}",
        f"vlogic logic 0 {supply(vdd)}",
        f"vload vccl 0 {supply(vcc)}",
        "",
        "* Reference through its source resistance. Every run begins on a falling edge, which",
        "* the modulator, held in reset, answers with the reset word. The power-on needs no more",
        "* than that edge, and its clock would only cost time steps.",
        f"vrefsrc refsrc 0 {reference}",
        "xrref refsrc ref 0 rppd w=0.5u l=1u",
        "xcref ref 0 cparasitic c=10f",
        "",
        "* codes, enables and preset from the logic",
        *controls(band, fine, bias),
        f"vcpsrc cpsrc 0 pulse(0 {vdd} 1 30p 30p 1 2)",
        f"vrstsrc rstsrc 0 pulse(0 {vdd} 1 30p 30p 1 2)",
        "",
        "* modulator in co-simulation, word through the logic's output drivers",
        f".model loop_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p",
        f".model loop_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=30p t_fall=30p",
        f'.model loop_mash d_cosim simulation="ivlng" sim_args=["{image}"] delay=10p',
        "aclocks [ref rstsrc] [ref_d rst_d] loop_in",
        "amash [ref_d rst_d] [p3 p2 p1 p0] loop_mash",
        "aword [p3 p2 p1 p0] [q3 q2 q1 q0] loop_out",
        *(f"xdrv{bit} q{bit} d{bit} logic 0 logic_out" for bit in range(4)),
        "",
        "xtop ref div_clk mon_clk d0 d1 d2 d3 b0 b1 b2 b3 b4 f0 f1 f2 f3 f4",
        "+ bias_en ring_en cp_en preset hi lo clk_outp clk_outn vcc vdd 0 sscg_top",
        "",
        "* loads: post-divider input on clk_out, the logic's inputs on mon_clk and the window outputs",
        *output_load(),
        "xcmon mon_clk 0 cparasitic c=10f",
        "xchi hi 0 cparasitic c=5f",
        "xclo lo 0 cparasitic c=5f",
        "",
    ]
    if ramp:
        # The filter is preset by every later run, not here: held at vmid with the
        # supplies at zero, it left the power-on with no operating point at tt.
        # The bank gates' quiet rail charges through 200 kOhm into 5 pF, about 1 us,
        # longer than the power-on, so it starts at its settled level. The ramp still
        # pulls it down, and the wake run solves it anew.
        lines += ["* start state", f".ic v(xtop.xring.vq)={vdd}"]
    else:
        lines += ["* start state and filter preset",
                  f".ic v(xtop.vctrl)={vtune:.5f} v(xtop.xlpf.z)={vtune:.5f} v(xtop.vtune)={vtune:.5f}"]
    held, guessed = state
    lines += [f".ic {name}={value:.9g}" for name, value in sorted(held.items())]
    lines += [f".nodeset {name}={value:.9g}" for name, value in sorted(guessed.items())]
    return lines


def vb_move(log, raw, last=1e-9):
    """The varactor bias at a run's operating point, and its mean over the run's last ns less that."""
    start = initial_solution(log).get(VB)
    if start is None:
        raise SimulationOutputError(f"the initial solution of {raw.parent.name} lacks {VB}")
    names, table = read_raw(raw)
    try:
        time, vb = table[:, names.index("time")], table[:, names.index(f"v({VB})")]
    except ValueError:
        raise SimulationOutputError(f"{raw}: lacks time or {VB}") from None
    tail = time >= time[-1] - last
    if np.count_nonzero(tail) < 2:
        raise SimulationOutputError(f"{raw}: fewer than two points in its last {last * 1e9:g} ns")
    end = np.trapezoid(vb[tail], time[tail]) / np.ptp(time[tail])
    return start, float(end - start)


def state_of(raw, restart):
    """Node voltages at the end of a run, as (held, guessed) for the next run's operating point.

    Held nodes keep their voltage through the operating point. The nets that the
    next run solves anew (RESOLVED, and the ring's from `restart`) are only
    guessed, which spares the search its gmin steps, except the filter (preset
    anew) and bench nodes outside the IP, which are left to it.
    """
    names, table = read_raw(raw)
    held, guessed = {}, {}
    for name, value in zip(names, table[-1]):
        if not name.startswith("v(") or "#" in name:
            continue
        node = name[2:-1]
        if not (RESOLVED.match(node) or (node.startswith(RING) and node[len(RING):] in restart)):
            held[f"v({node})"] = float(value)
        elif node.startswith("xtop.") and not FILTER.match(node):
            guessed[f"v({node})"] = float(value)
    if not held:
        raise SimulationOutputError(f"{raw}: no node voltages")
    return held, guessed


def point_top(top_text, blocks=POINT_BLOCKS):
    """The top as subcircuit point_top with only `blocks`; returns (lines, loaded nets).

    A bias output that only a left-out block took goes into a diode-connected
    sg13_hv_nmos, as that block would load it.
    """
    statements, inside = [], False
    for line in top_text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            if inside:
                statements[-1] += " " + line.strip().lstrip("+")
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == "sscg_top":
            inside = True
            statements.append(line.strip())
        elif fields[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            statements.append(line.strip())
    if not statements:
        raise SimulationOutputError("the top netlist has no subcircuit sscg_top")

    kept, dropped, used, bias = [statements[0].replace("sscg_top", "point_top", 1)], [], set(), []
    for statement in statements[1:]:
        names = [field.lower() for field in statement.split() if "=" not in field]
        if names[-1] not in blocks:
            dropped.append(names)
            continue
        kept.append(statement)
        if names[-1] == "bias":
            bias = names[1:-1]
        else:
            used.update(names[1:-1])
    missing = set(blocks) - {statement.split()[-1].lower() for statement in kept[1:]}
    if missing:
        raise SimulationOutputError(f"the top lacks {', '.join(sorted(missing))}")
    loads = [net for names in dropped for net in names[1:-1] if net in bias and net not in used]
    kept += [f"xload_{net} {net} {net} vss vss sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u"
             for net in loads]
    return [*kept, ".ends point_top"], loads


def point_deck(header, cells, vdd, vcc, band, fine, top):
    """Operating point of the bias, window ladder, filter and ring, wired as in the top (`top` from point_top).

    The filter is preset to vmid as band search leaves it. The top's ports
    that no kept block uses go to ground through a kit resistor.
    """
    unused = ("ref", "div_clk", "mon_clk", "d0", "d1", "d2", "d3", "cp_en", "clk_outp", "clk_outn")
    return [
        "* loop: operating point of the bias, the window ladder, the filter and the ring",
        f".include {header}",
        f".include {cells}",
        *top,
        "",
        f"vvcc vcc 0 {vcc}",
        f"vvdd vdd 0 {vdd}",
        f"vlogic logic 0 {vdd}",
        *controls(band, fine, preset=True, pump=False),
        *(f"xr{net} 0 {net} 0 rppd w=0.5u l=2u" for net in unused),
        "xtop ref div_clk mon_clk d0 d1 d2 d3 b0 b1 b2 b3 b4 f0 f1 f2 f3 f4",
        "+ bias_en ring_en cp_en preset hi lo clk_outp clk_outn vcc vdd 0 point_top",
        "xchi hi 0 cparasitic c=5f",
        "xclo lo 0 cparasitic c=5f",
    ]


def point_state(raw, loads):
    """Node voltages of the top's nets from the operating point deck, without its stand-in loads."""
    names, table = read_raw(raw)
    stand_ins = {f"v(xtop.{net})" for net in loads}
    point = {}
    for name, value in zip(names, table[-1]):
        if not name.startswith("v(xtop.") or "#" in name or "xload_" in name or name in stand_ins:
            continue
        point[name] = float(value)
    if "v(xtop.vmid)" not in point:
        raise SimulationOutputError(f"{raw}: lacks vmid")
    return point


def tap_frequency(raw):
    """The ring's frequency at tap 2 over the cycles that a run stored."""
    names, table = read_raw(raw)
    try:
        columns = [table[:, names.index(name)] for name in ("time", "v(xtop.tap2p)", "v(xtop.tap2n)")]
    except ValueError:
        raise SimulationOutputError(f"{raw}: lacks time or the ring's tap 2") from None
    return frequency(*columns, cycles=MEASURED_CYCLES)


def vvp_sequence(run, cycles=CYCLES, image=ROOT / "build" / "rtl" / "mash_sequence.vvp",
                 reset_modulus=RESET_MODULUS):
    """Moduli of the modulator RTL from reset, one a reference cycle, as the closed run counts them."""
    result = subprocess.run(["vvp", "-n", str(image), f"+cycles={cycles + 1}"], cwd=run,
                            capture_output=True, text=True)
    words = [line for line in result.stdout.splitlines() if line.strip().isdigit()]
    if result.returncode != 0 or len(words) != cycles + 1:
        raise SimulationOutputError(f"{Path(image).name} gave {len(words)} of {cycles + 1} words")
    # divider cycle 0 runs on the word captured before the reset ends
    return [reset_modulus] + [int(word) for word in words[:cycles - 1]]


def pattern_offset(counts, modulus=MODULUS, cycles=CYCLES):
    """Mean phase that the moduli put on the divider edges over the run, in seconds."""
    return float(np.mean(phase.modulator_phase(counts, modulus, 1 / (modulus * FREF))[:cycles]))


class Loop:
    """The runs of one bench, each in its own folder under `run`."""

    def __init__(self, run, header, cells, vdd, vcc, modulus=MODULUS, image="mash_cosim.vvp"):
        self.run, self.header, self.cells = run, header, cells
        self.vdd, self.vcc = vdd, vcc
        self.target = modulus * FREF
        self.image = image
        self.cpu = 0.0
        self.lost = []
        self.timepoints = 0
        self.retries = 0
        self.runs = {}
        self.step = 1 / (STEPS_PER_CYCLE * self.target)
        self.vmid = None
        self.lock = threading.Lock()
        self.ring = None
        self.vb_moves = {}

    def restart(self, switched=()):
        """What a restart solves anew in the ring, its devices read once from the cells' netlist."""
        if self.ring is None:
            self.ring = flat_devices(Path(self.cells).read_text(), "ring")
        return ring_restart(self.ring, switched)

    def folder(self, name):
        path = self.run / name
        path.mkdir(exist_ok=True)
        shutil.copy(self.run / ".spiceinit", path / ".spiceinit")
        shutil.copy(self.run / self.image, path / self.image)
        return path

    def simulate(self, name, lines, control, step):
        """Runs one deck in its folder NAME; `control(step)` gives its control lines.

        A run that stops on a step failure is run again from the same state at a
        shorter step, in its own folder NAME_retry1 and so on, and the folder and
        log returned are those of the attempt that finished.
        """
        def attempt(step, number):
            label = attempt_name(name, number)
            folder = self.folder(label)
            deck = "\n".join([*lines, "", *control(step), ".end"]) + "\n"
            return folder, run_ngspice(folder, label, deck)

        (folder, log), retries = with_retries(attempt, step, name, lost=self.failed)
        cpu = analysis_seconds(log, name)
        points = sum(int(count) for count in re.findall(r"Transient timepoints\s*=\s*(\d+)", log))
        with self.lock:
            self.cpu += cpu
            self.timepoints += points
            self.retries += retries
            self.runs[attempt_name(name, retries)] = (cpu, points)
        return folder, log

    def failed(self, failure):
        """An attempt that stopped: its CPU counts in cpu_s, its time points nowhere."""
        try:
            cpu = analysis_seconds(failure.log)
        except SimulationOutputError:
            cpu = None
        with self.lock:
            self.lost.append(cpu)
            self.cpu += cpu or 0.0

    def account(self):
        """Comment lines on every finished run and on the attempts that stopped."""
        lines = [f"# run {name}: {cpu:.0f} s of CPU, {points} time points" for name, (cpu, points) in self.runs.items()]
        if self.lost:
            known = [cpu for cpu in self.lost if cpu is not None]
            unknown = len(self.lost) - len(known)
            lines.append(f"# {len(self.lost)} stopped attempts took {sum(known):.0f} s of CPU, counted in cpu_s"
                         + (f"; {unknown} of them logged no analysis time" if unknown else ""))
        return lines

    def stored_run(self, name, band, state, vtune, stop_ns, store_ns, power_on=False, bias=True):
        """One run that stores every node over its last `store_ns` and writes them to state.raw.

        The power-on ramps the supplies from zero at coarse steps, and its operating
        point at zero supply needs the default solver.
        """
        lines = netlist(self.header, self.cells, self.vdd, self.vcc, band, FINE, power_on, state, vtune, self.image,
                        bias)
        step = POWER_ON_STEP_NS * 1e-9 if power_on else self.step
        options = ".options method=gear" if power_on else FINE_OPTIONS

        def control(step):
            return [
                options,
                ".control",
                "set num_threads=1",
                "set filetype=binary",
                f"tran 1p {stop_ns}n {stop_ns - store_ns}n {step:.4g}",
                "write state.raw all",
                "rusage all",
                ".endc",
            ]

        folder, log = self.simulate(name, lines, control, step)
        if not power_on:
            self.vb_moves[name] = vb_move(log, folder / "state.raw")
        return folder / "state.raw"

    def quiet_start(self, band, vtune):
        """Start state from the bias's operating point, for the start run; returns the wake run's state.

        The supplies ramp with the bias disabled. The operating point of the
        bias, window ladder, preset filter and ring then overrides their nodes,
        and the wake run enables the bias and lets the other blocks settle.
        """
        raw = self.stored_run("power_on", band, ({}, {}), vtune, QUIET_POWER_ON_NS, 0.5, power_on=True, bias=False)
        held, guessed = state_of(raw, self.restart())
        for node, value in self.operating_point(band).items():
            if node in held:
                held[node] = value
            elif node in guessed:
                guessed[node] = value
        return self.stored_run("wake", band, (held, guessed), self.vmid, WAKE_NS, 0.5)

    def operating_point(self, band):
        """Node voltages of the bias, window ladder, preset filter and ring at their operating point."""
        top, loads = point_top((ROOT / "spice" / "sscg_top.sp").read_text())
        lines = point_deck(self.header, self.cells, self.vdd, self.vcc, band, FINE, top)
        control = [".control", "set num_threads=1", "set filetype=binary", "op", "write point.raw all",
                   "rusage all", ".endc"]
        folder = self.folder("point")
        log = run_ngspice(folder, "point", "\n".join([*lines, "", *control, ".end"]) + "\n")
        if "could not be simulated" in log:
            raise SimulationOutputError(f"the operating point failed; see {folder / 'point.log'}")
        point = point_state(folder / "point.raw", loads)
        self.vmid = point["v(xtop.vmid)"]
        # The bias has a second, dead operating point; the ladder's level shows that it carries current.
        if not WINDOW_LOW < self.vmid < WINDOW_HIGH:
            raise SimulationOutputError(f"vmid at {self.vmid:.4f} V in the operating point: the bias is off")
        return point

    def start(self, band, vtune, power_on):
        """The ring started from the power-on state; its frequency once running."""
        state = state_of(power_on, self.restart())
        raw = self.stored_run("start", band, state, vtune, START_NS, MEASURE_NS + 0.5)
        return raw, tap_frequency(raw)

    def probe(self, name, band, vtune, start_raw, start_band):
        """Frequency at (band, vtune), restarted from the running ring."""
        state = state_of(start_raw, self.restart(code_lines(start_band, band)))
        raw = self.stored_run(name, band, state, vtune, PROBE_NS, MEASURE_NS + 0.5)
        return tap_frequency(raw)

    def closed(self, band, vtune, start_raw, start_band, offset, cycles=CYCLES,
               phase_error=PHASE_ERROR_NS * 1e-9, probes=(), short=False):
        """The loop closed from the running ring at (band, vtune); returns the run's folder and log.

        The first reference edge follows a divider edge by the phase error plus
        `offset`, in seconds. `probes` are further vectors, saved and written to
        probes.txt. A `short` run takes the divider period at the reset modulus
        from the target rather than from two edges, and stops 0.4 of a reference
        period after its last counted cycle.
        """
        period = 1 / FREF
        vdd = self.vdd
        state = state_of(start_raw, self.restart(code_lines(start_band, band)))
        lines = netlist(self.header, self.cells, vdd, self.vcc, band, FINE, False, state, vtune, self.image)
        align = (SHORT_ALIGN_NS if short else ALIGN_NS) * 1e-9
        # the first reference edge comes at most a divider period and 0.5 ns after the stop
        tstop = align + 9.5e-9 + cycles * period
        if short:
            alignment = [
                "* next divider edge from the one before the stop, at the target's period",
                f"meas tran div_b when v(div_clk)={vdd / 2} rise=1 from=0.3n",
                f"let div_period = {RESET_MODULUS / self.target:.6g}",
            ]
        else:
            alignment = [
                "* next divider edge from the last two before the stop",
                f"meas tran div_b when v(div_clk)={vdd / 2} rise=last",
                "let before_b = div_b - 10p",
                f"meas tran div_a when v(div_clk)={vdd / 2} rise=last to=$&before_b",
                "let div_period = div_b - div_a",
                "echo pre_div_period_s = $&div_period",
            ]
        ending = [f"let ref_end = ref_first + {(cycles - 0.4) * period:.6g}", "stop when time > $&ref_end"]
        if not short:
            ending = []
        head = [
            FINE_OPTIONS,
            ".control",
            "set num_threads=1",
            "set numdgt=12",
            "save v(ref) v(div_clk) v(xtop.tap2p) v(xtop.tap2n) v(d0) v(d1) v(d2) v(d3) v(xtop.vtune)",
            "+ v(hi) v(lo) i(vvcc) i(vvdd)" + "".join(f" {probe}" for probe in probes),
            f"stop when time > {align:.6g}",
        ]
        tail = [
            "",
            *alignment,
            f"let placed = {phase_error + offset:.6g}",
            f"let skip = ceil(({align:.6g} + 0.5n - placed - div_b) / div_period)",
            "let ref_first = div_b + skip * div_period + placed",
            "let cp_on = ref_first + 1n",
            "let rst_off = ref_first + 1n",
            "echo first_reference_s = $&ref_first",
            f"alter @vrefsrc[pulse] = [ 0 {vdd} $&ref_first 30p 30p {period / 2 - 30e-12:.6g} {period:.6g} ]",
            f"alter @vcpsrc[pulse] = [ 0 {vdd} $&cp_on 30p 30p 1 2 ]",
            f"alter @vrstsrc[pulse] = [ 0 {vdd} $&rst_off 30p 30p 1 2 ]",
            "delete all",
            *ending,
            "resume",
            "",
            f"let word = (v(d0) + 2 * v(d1) + 4 * v(d2) + 8 * v(d3)) / {vdd}",
            "let vco = v(xtop.tap2p) - v(xtop.tap2n)",
            "wrdata waves.txt v(ref) v(div_clk) vco word v(xtop.vtune)",
            "wrdata rails.txt i(vvcc) i(vvdd)",
            "wrdata window.txt v(hi) v(lo)",
            *([f"wrdata probes.txt {' '.join(probes)}"] if probes else []),
            "rusage all",
            ".endc",
        ]
        return self.simulate("closed", lines, lambda step: [*head, f"tran 1p {tstop:.6g} 0 {step:.4g}", *tail],
                             self.step)


def lock_search(loop, preset, vmid, start_raw, f_preset, neighbours=True):
    """Band and lock point of the loaded ring, as band search would find them.

    The neighbours towards the target are measured at vmid for as long as they
    come nearer, which is where band search's neighbour count ends. A second
    level of vtune gives the gain; for the preset band it runs beside the first
    neighbour. Without `neighbours` the preset band is kept when its lock point
    lies inside the window. Returns (band, {band: frequency at vmid}, lock
    point, gain, (vtune, frequency) of the second level).
    """
    target = loop.target
    bands = {preset: f_preset}
    band, nearer = preset, next_band(preset, f_preset, target)
    step = PROBE_STEP_V if f_preset < target else -PROBE_STEP_V
    if not neighbours:
        f_step = loop.probe(f"gain{preset}", preset, vmid + step, start_raw, preset)
        v_lock, gain = lock_point(target, (vmid, f_preset), (vmid + step, f_step))
        if WINDOW_LOW + LOCK_MARGIN_V < v_lock < WINDOW_HIGH - LOCK_MARGIN_V:
            return preset, bands, v_lock, gain, (vmid + step, f_step)
        bands[nearer] = loop.probe(f"band{nearer}", nearer, vmid, start_raw, preset)
    else:
        with ThreadPoolExecutor(2) as pool:
            neighbour = pool.submit(loop.probe, f"band{nearer}", nearer, vmid, start_raw, preset)
            second = pool.submit(loop.probe, f"gain{preset}", preset, vmid + step, start_raw, preset)
            bands[nearer], f_step = neighbour.result(), second.result()
    for _ in range(BANDS):
        if nearer not in bands or abs(bands[nearer] - target) >= abs(bands[band] - target):
            break
        band, nearer = nearer, next_band(nearer, bands[nearer], target)
        if 0 <= nearer < BANDS and nearer not in bands:
            bands[nearer] = loop.probe(f"band{nearer}", nearer, vmid, start_raw, preset)
    f_mid = bands[band]
    if band != preset:
        step = PROBE_STEP_V if f_mid < target else -PROBE_STEP_V
        f_step = loop.probe(f"gain{band}", band, vmid + step, start_raw, preset)
    v_lock, gain = lock_point(target, (vmid, f_mid), (vmid + step, f_step))
    return band, bands, v_lock, gain, (vmid + step, f_step)


def fit_model(environment):
    import model
    return model.measure(environment)


def lock_transient(figures, waves, path):
    """The closed run's phase error (the modulator's pattern removed) and vtune, one row a reference cycle.

    Time counts from the first reference edge, and vtune is its mean over the
    cycle that ends at the row's edge (at the first edge, its value there).
    """
    times, corrected = np.asarray(figures["times"]), np.asarray(figures["corrected"])
    if times.size != corrected.size or times.size < 2:
        raise SimulationOutputError(f"{times.size} reference edges for {corrected.size} phase errors")
    time, vtune = np.asarray(waves["time"]), np.asarray(waves["vtune"])
    if time[0] > times[0] or time[-1] < times[-1]:
        raise SimulationOutputError("vtune does not span the closed run's reference edges")
    means = [float(np.interp(times[0], time, vtune))]
    for first, last in zip(times[:-1], times[1:]):
        inside = (time >= first) & (time <= last)
        means.append(float(np.trapezoid(vtune[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
                     if np.count_nonzero(inside) > 1 else float(np.interp(last, time, vtune)))
    rows = ["time_us,phase_error_ps,vtune_v"]
    rows += [f"{(edge - times[0]) * 1e6:.5f},{error * 1e12:.2f},{level:.5f}"
             for edge, error, level in zip(times, corrected, means)]
    Path(path).write_text("\n".join(rows) + "\n")


def main():
    started = time.monotonic()
    run = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcc = float(os.environ["SIGNOFF_VCC"])
    vvp = ROOT / "build" / "rtl" / "mash_cosim.vvp"
    if not vvp.is_file():
        print(f"loop: {vvp} is missing; run make build first", file=sys.stderr)
        return 1
    shutil.copy(vvp, run / "mash_cosim.vvp")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    loop = Loop(run, header, cells, vdd, vcc)

    try:
        # start state from the bias's operating point and a wake run, as in the cycles bench;
        # vmid is the window ladder's level that band search presets
        raw = loop.quiet_start(BAND, 0.575)
        names, table = read_raw(raw)
        vmid = float(table[-1, names.index("v(xtop.vmid)")])

        start_raw, f_preset = loop.start(BAND, vmid, raw)
        band, bands, v_lock, gain, (v_step, f_step) = lock_search(loop, BAND, vmid, start_raw, f_preset)

        # the model's fit needs nothing from this run, so it goes beside the closed run
        fit_folder = run / "fit"
        fit_folder.mkdir(exist_ok=True)
        fit_pool = ThreadPoolExecutor(1)
        fit_job = fit_pool.submit(fit_model, dict(os.environ, SIGNOFF_DIR=str(fit_folder)))

        offset = pattern_offset(vvp_sequence(run))
        folder, log = loop.closed(band, v_lock, start_raw, BAND, offset)
        printed = read_values(log, ["first_reference_s", "pre_div_period_s"])
        waves = read_wrdata(folder / "waves.txt", WAVES)
        closed = waves["time"] >= printed["first_reference_s"] - 2e-9
        waves = {name: values[closed] for name, values in waves.items()}
        figures = phase.analyse(waves, MODULUS, vdd, window=WINDOW, latency=WORD_LATENCY)
        lock_transient(figures, waves, run / "lock_transient.csv")
        rails = read_wrdata(folder / "rails.txt", RAILS)
        window = read_wrdata(folder / "window.txt", ("hi", "lo"))
    except SimulationOutputError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    pre_closure = RESET_MODULUS / printed["pre_div_period_s"]
    start, stop = figures["times"][-WINDOW - 1], figures["times"][-1]
    in_window = (window["time"] >= start) & (window["time"] <= stop)
    window_flags = int(np.max(window["hi"][in_window]) > vdd / 2) + 2 * int(np.max(window["lo"][in_window]) > vdd / 2)

    print(f"locked = {int(figures['locked'])}")
    if figures["locked"]:
        rails_ip = [rails["ivcc"], rails["ivdd"]]
        print(f"power_mw = {power.mean_power_mw(rails['time'], rails_ip, [vcc, vdd], start, stop):.2f}")
    else:
        print("# no power figure: the run did not lock")
    print(f"settle_us = {figures['settling_time'] * 1e6:.3f}")
    print(f"static_phase_ps = {figures['static_phase_error'] * 1e12:.1f}")
    print(f"initial_phase_ps = {figures['initial_phase_error'] * 1e12:.1f}")
    step = figures["corrected"][0] - np.mean(figures["corrected"][-WINDOW:])
    print(f"phase_step_ps = {step * 1e12:.1f}")
    try:
        # The model fitted at the corner from its block benches, started from this run's
        # measured state: its moduli and first error, the pump enabled 1 ns after the first
        # reference edge (cp_on), the ring's frequency before closure, the loaded ring's two
        # points in the kept band, on which the fit's curve is anchored, and its settled error.
        from model.analysis import Closure, closure_response
        fit = fit_job.result()
        start = Closure(band=band, fine=FINE, modulus=MODULUS, moduli=vvp_sequence(run, figures["cycles"]),
                        first_error_s=figures["errors"][0], pump_delay_s=1e-9, pre_closure_hz=pre_closure,
                        vmid_hz=bands[band], probe_v=v_step, probe_hz=f_step,
                        settled_error_s=float(np.mean(figures["errors"][-WINDOW:])))
        response, leak = closure_response(fit, start, WINDOW)
        print(f"step_error_pct = {lockcheck.step_error_pct(figures['corrected'], response, WINDOW):.2f}")
        print(f"model_leak_na = {leak * 1e9:.1f}")
    except (SimulationOutputError, ImportError, KeyError, OSError, ValueError) as error:
        print(f"loop: no step_error_pct: {error}", file=sys.stderr)
    finally:
        fit_pool.shutdown()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# CPU of every child process, the model's fit included: {usage.ru_utime + usage.ru_stime:.0f} s")
    print(f"count_errors = {figures['count_errors']}")
    print(f"reference_cycles = {figures['cycles']}")
    print(f"band = {band}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"vtune_preset_v = {v_lock:.4f}")
    print(f"pre_closure_ghz = {pre_closure / 1e9:.5f}")
    print(f"pre_closure_error_pct = {100 * (pre_closure / TARGET_HZ - 1):.3f}")
    print(f"vtune_v = {figures['vtune_final']:.4f}")
    print(f"window_flags = {window_flags}")
    print(f"timepoints = {loop.timepoints}")
    print(f"cpu_s = {loop.cpu:.0f}")
    print(f"retries = {loop.retries}")
    for line in loop.account():
        print(line)
    for code, measured in sorted(bands.items()):
        print(f"# band {code} at vmid ({vmid:.4f} V): {measured / 1e9:.5f} GHz")
    print(f"# band {band} at {v_step:.4f} V: {f_step / 1e9:.5f} GHz")
    for name, (level, move) in loop.vb_moves.items():
        print(f"# run {name}: vb {level:.5f} V at its operating point, {move * 1e3:+.2f} mV over the run")
    probes = [abs(move) for name, (_, move) in loop.vb_moves.items() if name.startswith(("band", "gain"))]
    if probes:
        print(f"probe_vb_move_mv = {max(probes) * 1e3:.2f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
