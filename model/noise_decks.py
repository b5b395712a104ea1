"""ngspice decks of the noise budget: the ring's kicks, steps and bias points, the shared bias, pump and filter."""

import os
import re
import resource
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sscg import timing
from sscg.benchparts import bias_lines
from sscg.spiceio import SimulationOutputError, read_wrdata

BAND_BITS = 5
FINE_MID = 16
TAPS = ["p1", "n1", "p2", "n2", "p3", "n3"]
# the last stage's outputs are inside the ring; ngspice reaches them by their flattened names
INNER = ["xring.p4", "xring.n4"]
# one ngspice at a time, one thread, as each CI run of signoff holds one core
PARALLEL = 1

# nodes that every stage shares: the tails' mirror gate, their cascode gate
# and the varactors' bias
SHARED = {"nb": "i_ring", "nbc": "xring.nbc", "vb": "xring.vb"}

# stepped run: a few percent of the node's own current, one node at a time, both signs
INJECT = {"nb": 1e-6, "nbc": 2e-6, "vb": 5e-6}
STEP_PLAN = [(None, 0), ("nb", 1), ("nb", -1), ("nbc", 1), ("nbc", -1), ("vb", 1), ("vb", -1), (None, 0)]
STEP_START = 6e-9
# The ring's self-heating (about 5 ns) follows a step of the tail current: with 4 ns
# windows the tails' gain came out a fifth higher, so each window settles for 10 ns.
STEP_WINDOW = 16e-9
STEP_SETTLE = 10e-9
STEP_RAMP = 100e-12
STEP_STEPS_PER_CYCLE = 50

# kicks: a whole number of measured cycles apart plus a golden-ratio fraction,
# so their phases spread evenly over the cycle
KICKS = 32
KICK_CYCLES = 4
KICK_CHARGE = 1e-15
KICK_WIDTH = 8e-12
START = 4e-9
PERIOD_FROM = 1.5e-9
STEPS_PER_CYCLE = 200
GOLDEN = (np.sqrt(5) - 1) / 2
BIAS_POINTS = 10

SWEEP = "dec 5 1e3 2e10"
SHARED_SWEEP = "dec 10 1e3 1e9"


class Simulator:
    """Runs decks in one folder and counts the CPU time of ngspice."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.folder.mkdir(parents=True, exist_ok=True)
        spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if not spiceinit.is_file():
            raise SimulationOutputError(f"{spiceinit} is missing")
        shutil.copy(spiceinit, self.folder / ".spiceinit")
        text = Path(netlist).read_text()
        self.ring_ports = subckt_ports(text, "ring")
        for cell in ("cp", "lpf", "vwin", "bias"):
            subckt_ports(text, cell)
        match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.]+)", Path(header).read_text(), re.IGNORECASE | re.MULTILINE)
        if not match:
            raise SimulationOutputError(f"{header} sets no vdd")
        self.vdd = float(match.group(1))

    def run(self, name, lines):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text("\n".join([f"* noise budget: {name}", f".include {self.header}",
                                   f".include {self.netlist}", *lines, ".end"]) + "\n")
        environment = dict(os.environ, PDK="ihp-sg13g2")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT, env=environment)
        text = log.read_text(errors="replace")
        if result.returncode != 0 or re.search(r"^\s*error|aborted", text, re.IGNORECASE | re.MULTILINE):
            raise SimulationOutputError(f"ngspice failed on {deck.name}; see {log}")
        return text

    @staticmethod
    def cpu_seconds():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime


def subckt_ports(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SimulationOutputError(f"the netlist holds no subcircuit {name}")
    return [port for port in match.group(1).split() if "=" not in port]


def read_noise(path):
    """Frequency and density (per Hz) of a wrdata file of one noise spectrum."""
    data = read_wrdata(path, ["density"])
    frequency, density = data["time"], data["density"]
    if np.any(frequency <= 0) or np.any(density < 0):
        raise SimulationOutputError(f"{path}: garbled noise spectrum")
    return frequency, density ** 2


# circuit

def supplies(band):
    bits = [(band >> bit) & 1 for bit in range(BAND_BITS)]
    fine = [(FINE_MID >> bit) & 1 for bit in range(BAND_BITS)]
    return ["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "ven en 0 {vdd}",
            *(f"vb{bit} b{bit} 0 {{{'vdd' if on else '0'}}}" for bit, on in enumerate(bits)),
            *(f"vf{bit} f{bit} 0 {{{'vdd' if on else '0'}}}" for bit, on in enumerate(fine))]


def ring_lines(ports, vtune="vtune", taps=None, followers=True):
    """The ring, its reference from vwin's vmid, and one emitter follower a tap side as the next blocks' input."""
    taps = taps or {}
    names = {"vref": "vmid", "ibias": "i_ring", "vss": "0"}
    unknown = [port for port in ports if port not in names and port not in
               ["vtune", "en", "vcc", "vdd", *TAPS, *(f"b{b}" for b in range(BAND_BITS)),
                *(f"f{b}" for b in range(BAND_BITS))]]
    if unknown:
        raise SimulationOutputError(f"ring has ports the budget does not know: {' '.join(unknown)}")
    mapped = [vtune if port == "vtune" else taps.get(port, names.get(port, port)) for port in ports]
    lines = [f"xring {' '.join(mapped)} ring"]
    for tap in (1, 2, 3) if followers else ():
        for side in "pn":
            node = taps.get(f"{side}{tap}", f"{side}{tap}")
            lines.append(f"xqf{side}{tap} vcc {node} ef{side}{tap} 0 npn13G2 Nx=1")
            lines.append(f"xrf{side}{tap} ef{side}{tap} 0 0 rppd w=0.5u l=13.5u")
    return lines


def ring_circuit(ports, band, vtune, taps=None, followers=True):
    """Ring with its bias and vwin for vmid, vtune held at the lock level.

    vtune is held by a source because its noise is the filter's, which the
    budget takes from the filter's deck.
    """
    return [*supplies(band), *bias_lines({"i_ring": "i_ring", "i_win": "i_win"}),
            f"vvt vtune 0 dc {vtune:.6f}",
            "xwin vtune hi lo vmid i_win vdd 0 vwin",
            *ring_lines(ports, taps=taps, followers=followers)]


# impulse sensitivity

def kick_times(period, start=START, rising=None):
    """Kick k at phase (k * GOLDEN) % 1 of the cycle KICK_CYCLES * k after `start`.

    With `rising`, the crossings of the same ring run without kicks, each kick
    is placed inside its own cycle of that run. A period taken from a few
    cycles is off by some 0.02 %, which over 128 cycles moved the last kicks by
    0.02 of a cycle and closed the golden sequence's narrowest gaps.
    """
    cycles = KICK_CYCLES * np.arange(KICKS)
    fractions = (np.arange(KICKS) * GOLDEN) % 1.0
    if rising is None:
        return start + (cycles + fractions) * period
    rising = np.asarray(rising, dtype=float)
    first = int(np.searchsorted(rising, start))
    if first + cycles[-1] + 1 >= rising.size:
        raise SimulationOutputError(f"{rising.size} crossings without kicks; placing {KICKS} kicks needs "
                                    f"{first + cycles[-1] + 2}")
    begin, end = rising[first + cycles], rising[first + cycles + 1]
    return begin + fractions * (end - begin)


def kick_source(times):
    points = ["0 0"]
    rise = KICK_WIDTH / 2
    peak = KICK_CHARGE / rise
    for time in times:
        points += [f"{time - rise:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + rise:.6e} 0"]
    return "ikick2 0 p2 pwl(" + " ".join(points) + ")"


def period_run(simulator, band, period, vtune):
    """The ring at the kick run's time step without kicks: its period and rising crossings over the kicks' span.

    The stepped run's coarser step gives a period about 0.2 % long, and
    four cycles between kicks turn that into a phase step of 0.627 of a
    cycle, close enough to 5/8 to gather the kicks in eight clusters.
    """
    step = period / STEPS_PER_CYCLE
    stop = START + (KICK_CYCLES * KICKS + 2) * period
    lines = [*ring_circuit(simulator.ring_ports, band, vtune),
             "* start-up kick; the source carries no current after 120 ps",
             "ikick p1 0 pulse(0 200u 10p 10p 10p 100p 1)",
             ".options method=trap",
             ".control", "set num_threads=1",
             f"tran {step:.4g} {stop:.6g} {PERIOD_FROM:.6g} {step:.4g}",
             "wrdata period.txt v(p2) v(n2)",
             ".endc"]
    simulator.run("period", lines)
    data = read_wrdata(simulator.folder / "period.txt", ["p2", "n2"])
    rising = timing.edges_in(data, "p2", "n2", PERIOD_FROM, "rising", least=KICK_CYCLES * KICKS, source="period")
    return float(np.polyfit(np.arange(rising.size), rising, 1)[0]), rising


def kick_run(simulator, band, period, vtune, unkicked):
    """One transient with small charge kicks into p2; returns kick times, crossings and the waveforms.

    `period` sets the time step, the same as in `period_run`, and the kicks
    are placed on that run's crossings (`unkicked`), so that they land at
    the phases they are placed at.
    """
    times = kick_times(period, rising=unkicked)
    stop = times[-1] + (KICK_CYCLES + 1) * period
    step = period / STEPS_PER_CYCLE
    saved = TAPS + INNER + list(SHARED.values())
    lines = [*ring_circuit(simulator.ring_ports, band, vtune),
             "* start-up kick; the source carries no current after 120 ps",
             "ikick p1 0 pulse(0 200u 10p 10p 10p 100p 1)",
             kick_source(times),
             ".options method=trap",
             ".control", "set num_threads=1",
             f"tran {step:.4g} {stop:.6g} {START - 3 * period:.6g} {step:.4g}",
             "wrdata kicks.txt " + " ".join(f"v({node})" for node in saved),
             ".endc"]
    simulator.run("kicks", lines)
    data = read_wrdata(simulator.folder / "kicks.txt", saved)
    rising = timing.edges_in(data, "p2", "n2", START - 2.5 * period, "rising", least=KICKS, source="kicks")
    falling = timing.edges_in(data, "p2", "n2", START - 2.5 * period, "falling", least=KICKS, source="kicks")
    return times, rising, falling, data


def bias_points(data, rising, first_kick, count=BIAS_POINTS):
    """Tap and bias voltages at `count` evenly spaced phases of the last whole cycle before the first kick."""
    before = rising[rising < first_kick]
    if before.size < 2:
        raise SimulationOutputError("no whole cycle before the first kick")
    start, stop = before[-2], before[-1]
    phases = np.arange(count) / count
    instants = start + phases * (stop - start)
    nodes = TAPS + INNER + list(SHARED.values())
    return phases, {node: np.interp(instants, data["time"], data[node]) for node in nodes}


# node noise at the bias points

def node_noise_run(simulator, band, vtune, voltages, h_p, h_n, name):
    """Noise of h_p i_p + h_n i_n, the held currents into p2 and n2 weighted by their sensitivities.

    Every tap is held by a source at the cycle's voltages at one phase, which
    breaks the loop, so the operating point is the stage's at that phase.
    The last stage's outputs are held too, and the taps' emitter followers
    are left out: with either there, the operating point did not converge at
    slow. The followers' base current noise is about a thousandth of the
    stage's collector shot noise. The n side passes a high-pass at 300 MHz,
    so at baseband the output is h_p i_p alone, whose flicker keeps the sign
    of h_p, and from the carrier up it is the whole weighted sum.

    The shared bias nodes are held as well, so the output carries the
    stage's own devices alone: the shared devices reach every stage at once
    and are the shared deck's source. A shared node meets the four tails (or
    the eight varactors) at phases an eighth of a cycle apart, so its noise
    converts only at baseband, which the shared deck takes, and near
    multiples of 8 f0: at 10 GHz each shared node's noise is already 27 dB
    or more below its level at 10 MHz (tt).
    """
    holds = {tap: f"h{tap}" for tap in TAPS}
    lines = [*ring_circuit(simulator.ring_ports, band, vtune, taps=holds, followers=False),
             *(f"vh{tap} h{tap} 0 dc {voltages[tap]:.6f}" for tap in TAPS),
             *(f"vh{node.split('.')[1]} {node} 0 dc {voltages[node]:.6f}" for node in INNER),
             *(f"vhold{name} {node} 0 dc {voltages[node]:.6f}" for name, node in SHARED.items()),
             "* weighted current senses: these controlled sources add no noise",
             f"hwp wp 0 vhp2 {h_p:.6e}", f"hwn wn 0 vhn2 {h_n:.6e}",
             "chp wn wnh 530p", "rhp wnh 0 1 noisy=0",
             "esum weighted wp wnh 0 1",
             "vprobe probe 0 dc 0 ac 1", "rprobe probe 0 1k",
             ".control", "set num_threads=1",
             f"noise v(weighted) vprobe {SWEEP}",
             "setplot previous", f"wrdata {name}.txt onoise_spectrum",
             ".endc"]
    try:
        simulator.run(name, lines)
    except SimulationOutputError:
        # 10 GOhm from every node to ground (noise six orders below a load's) brings
        # some points through where the plain operating point fails, and fails others
        control = lines.index(".control")
        simulator.run(f"{name}_shunt", [*lines[:control], ".options rshunt=1e10", *lines[control:]])
    return read_noise(simulator.folder / f"{name}.txt")


# shared bias path

def step_source(name, node, size, plan=STEP_PLAN):
    """A current into `node` that is on, with either sign, in its own windows of the plan."""
    points = ["0 0"]
    for index, (stepped, sign) in enumerate(plan):
        level = size * sign if stepped == name else 0.0
        begin = STEP_START + index * STEP_WINDOW
        points += [f"{begin:.6e} {points[-1].split()[1]}", f"{begin + STEP_RAMP:.6e} {level:.4e}"]
    return f"iinj{name} 0 {node} pwl(" + " ".join(points) + ")"


def window_figures(data, start, stop, nodes, source="steps"):
    """Frequency of p2 - n2 and each node's mean over the whole cycles between start and stop."""
    rising = timing.edges_in(data, "p2", "n2", start, "rising", least=3, source=source)
    rising = rising[rising <= stop]
    if rising.size < 3:
        raise SimulationOutputError(f"{source}: fewer than three rising edges in {start:.3g} to {stop:.3g} s")
    first, last = rising[0], rising[-1]
    grid = np.linspace(first, last, 2001)
    volts = {node: float(np.mean(np.interp(grid, data["time"], data[node]))) for node in nodes}
    return (rising.size - 1) / (last - first), volts, (first + last) / 2


def step_run(simulator, band, period, vtune):
    """The free ring with small currents stepped into each shared node in turn.

    Returns the windows for `noise_spectra.bias_gains` and the taps' means
    without injection. A current source
    carries no noise and adds nothing at zero current, so the windows
    without injection are the kick run's own circuit.
    """
    stop = STEP_START + len(STEP_PLAN) * STEP_WINDOW
    step = period / STEP_STEPS_PER_CYCLE
    nodes = list(SHARED.values())
    saved = TAPS + INNER + nodes
    lines = [*ring_circuit(simulator.ring_ports, band, vtune),
             "* start-up kick; the source carries no current after 120 ps",
             "ikick p1 0 pulse(0 200u 10p 10p 10p 100p 1)",
             *(step_source(name, node, INJECT[name]) for name, node in SHARED.items()),
             ".options method=trap",
             ".control", "set num_threads=1",
             f"tran {step:.4g} {stop:.6g} {STEP_START - STEP_WINDOW:.6g} {step:.4g}",
             "wrdata steps.txt " + " ".join(f"v({node})" for node in saved),
             ".endc"]
    simulator.run("steps", lines)
    data = read_wrdata(simulator.folder / "steps.txt", saved)
    windows, means = [], []
    for index, (name, sign) in enumerate(STEP_PLAN):
        begin = STEP_START + index * STEP_WINDOW
        frequency, volts, middle = window_figures(data, begin + STEP_SETTLE, begin + STEP_WINDOW,
                                                  nodes + TAPS + INNER)
        windows.append({"node": name, "sign": sign, "time": middle, "frequency": frequency,
                        "volts": {key: volts[node] for key, node in SHARED.items()}})
        if name is None:
            means.append(volts)
    rest = {node: float(np.mean([mean[node] for mean in means])) for node in TAPS + INNER}
    return windows, rest


def weighted_sum(output, terms, label):
    """Controlled sources whose output is the sum of gain times node voltage; they add no noise."""
    lines = []
    previous = "0"
    for index, (node, gain) in enumerate(terms):
        target = output if index == len(terms) - 1 else f"{label}{index}"
        lines.append(f"e{label}{index} {target} {previous} {node} 0 {gain:.6e}")
        previous = target
    return lines


def shared_run(simulator, band, vtune, gains, rest):
    """Frequency noise of the shared bias: one deck whose output is the ring's frequency change.

    The output is the sum of df/dV times the voltage of each shared node (in
    MHz), with the partials measured in the stepped run. The taps are held
    at their means in that run, because their noise is the stages' own. Besides the sum, the tails' part (nb and
    nbc) and the varactors' part (vb) are written alone, to show how the two
    paths correlate.
    """
    holds = {tap: f"h{tap}" for tap in TAPS}
    mhz = {name: gain / 1e6 for name, gain in gains.items()}
    tail = [(SHARED["nb"], mhz["nb"]), (SHARED["nbc"], mhz["nbc"])]
    varactor = [(SHARED["vb"], mhz["vb"])]
    outputs = {"shared": "fsum", "shared_tail": "ftail", "shared_varactor": "fvar"}
    analyses = []
    for name, node in outputs.items():
        analyses += [f"noise v({node}) vprobe {SHARED_SWEEP}", "setplot previous",
                     f"wrdata {name}.txt onoise_spectrum"]
    lines = [*ring_circuit(simulator.ring_ports, band, vtune, taps=holds, followers=False),
             *(f"vh{tap} h{tap} 0 dc {rest[tap]:.6f}" for tap in TAPS),
             *(f"vh{node.split('.')[1]} {node} 0 dc {rest[node]:.6f}" for node in INNER),
             "* frequency change in MHz: these controlled sources add no noise",
             *weighted_sum("ftail", tail, "tail"),
             *weighted_sum("fvar", varactor, "var"),
             "esum fsum ftail fvar 0 1",
             "vprobe probe 0 dc 0 ac 1", "rprobe probe 0 1k",
             ".control", "set num_threads=1", *analyses, ".endc"]
    simulator.run("shared", lines)
    return {name: scaled(read_noise(simulator.folder / f"{name}.txt"), 1e12) for name in outputs}


def scaled(spectrum, factor):
    frequency, density = spectrum
    return frequency, density * factor


# pump and filter

def pump_run(simulator, vtune):
    vdd = simulator.vdd
    """Current noise of the pump with both sides conducting into a held output, and its op currents."""
    lines = ["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "ven en 0 {vdd}",
             *bias_lines({"i_cp": "i_cp"}),
             "vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 {vdd}", "vdnb dnb 0 0",
             f"vout out 0 dc {vtune:.6f}",
             "* current sense: adds no noise",
             "hsense meas 0 vout 1",
             "xcp up upb dn dnb en out i_cp vdd 0 cp",
             "vprobe probe 0 dc 0 ac 1", "rprobe probe 0 1k",
             ".control", "set num_threads=1",
             "alter vdn dc = 0", f"alter vdnb dc = {vdd}", "op", "let cur = i(vout)", 'echo "pump_up = $&cur"',
             f"alter vdn dc = {vdd}", "alter vdnb dc = 0",
             "alter vup dc = 0", f"alter vupb dc = {vdd}", "op", "let cur = -i(vout)", 'echo "pump_down = $&cur"',
             f"alter vup dc = {vdd}", "alter vupb dc = 0",
             f"noise v(meas) vprobe {SWEEP}",
             "setplot previous", "wrdata pump.txt onoise_spectrum",
             ".endc"]
    log = simulator.run("pump", lines)
    currents = {}
    for key in ("pump_up", "pump_down"):
        match = re.search(rf"^{key} = ([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise SimulationOutputError(f"pump: {key} not printed")
        currents[key] = abs(float(match.group(1)))
    return read_noise(simulator.folder / "pump.txt"), currents


def filter_run(simulator, vtune):
    """Voltage noise on vtune from the filter, with the pump parked and the preset gate off.

    A 1 GOhm resistor to vmid sets the floating filter's operating point; its
    noise current is four orders below what R1 gives at 100 kHz.
    """
    lines = ["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "ven en 0 {vdd}",
             *bias_lines({"i_cp": "i_cp", "i_win": "i_win"}),
             "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
             "xcp up upb dn dnb en vctrl i_cp vdd 0 cp",
             "vpreset preset 0 0",
             "xlpf vctrl vtune preset vmid vdd 0 lpf",
             "xwin vtune hi lo vmid i_win vdd 0 vwin",
             f"vhold hold 0 dc {vtune:.6f}", "rhold hold vctrl 1g",
             "vprobe probe 0 dc 0 ac 1", "rprobe probe 0 1k",
             ".control", "set num_threads=1",
             f"noise v(vtune) vprobe {SWEEP}",
             "setplot previous", "wrdata filter.txt onoise_spectrum",
             ".endc"]
    simulator.run("filter", lines)
    return read_noise(simulator.folder / "filter.txt")


def run_all(simulator, band, period, lock_volts, isf, partials):
    """Every deck of the budget, PARALLEL ngspice at a time.

    `period` is a first estimate, which sets the time steps; the kicks are
    placed on the crossings of `period_run`, the same ring without kicks. `partials(windows)` turns the stepped run's windows into the
    partial sensitivities {node: Hz/V}, and `isf(rising, falling, times)`
    turns the kick run's crossings into a function of the cycle phase giving
    h_p, the sensitivity of p2.
    """
    with ThreadPoolExecutor(PARALLEL) as pool:
        step_job = pool.submit(step_run, simulator, band, period, lock_volts)
        measured, unkicked = pool.submit(period_run, simulator, band, period, lock_volts).result()
        kick_job = pool.submit(kick_run, simulator, band, period, lock_volts, unkicked)
        pump = pool.submit(pump_run, simulator, lock_volts).result()
        filtered = pool.submit(filter_run, simulator, lock_volts).result()
        windows, rest = step_job.result()
        gains = partials(windows)
        shared = pool.submit(shared_run, simulator, band, lock_volts, gains, rest).result()
        times, rising, falling, data = kick_job.result()
        sensitivity = isf(rising, falling, times)
        phases, points = bias_points(data, rising, times[0])
        jobs, weights = [], []
        for index, phase in enumerate(phases):
            voltages = {node: float(points[node][index]) for node in points}
            h_p, h_n = float(sensitivity(phase)), float(sensitivity(phase + 0.5))
            weights.append((h_p, h_n))
            jobs.append(pool.submit(node_noise_run, simulator, band, lock_volts, voltages, h_p, h_n,
                                    f"node{index}"))
        nodes = [job.result() for job in jobs]
    return {"kicks": (times, rising, falling), "vtune": lock_volts, "pump": pump, "filter": filtered,
            "shared": shared, "steps": windows, "gains": gains, "period": measured,
            "bias_phases": phases, "nodes": nodes, "node_weights": weights}
