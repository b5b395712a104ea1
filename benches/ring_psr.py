"""Ring supply rejection: phase deviation for a ripple on vcc, measured and predicted, and on vdd, measured."""

import os
import re
import resource
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple, Optional

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sscg import psr, timing  # noqa: E402
from sscg.benchparts import tap_followers  # noqa: E402
from sscg.spiceio import SimulationOutputError, read_wrdata  # noqa: E402

TARGET = 3.0e9
BAND_BITS = 5
FINE_BITS = 5
FINE_MID = 16
# One fine LSB moves the ring by about -0.55 % near 3 GHz (the model's fit at tt gives
# -0.548 %). It only picks the fine code that brings a window level near the target.
FINE_STEP = -0.0055
# vtune levels closer than this share their runs
SAME_LEVEL_V = 2e-3
# Levels whose step prediction comes within this share of the largest are measured
# with ripple. The prediction agreed with the ripple runs within 1.6 % at all three
# levels of run d2_fast.
MEASURE_SHARE = 0.9
LEVELS = ("lock", "low", "high")
UNUSED_BIAS = ["i_div", "i_mod", "i_psc", "i_buf", "i_cnvd", "i_cnvm", "i_cp"]
SETTLE = 5e-9
STEP_SETTLE = 2.5e-9
STEP_HOLD = 10e-9
STEP = 10e-3
STEP_EDGE = 10e-12
EXTRA_FREQUENCY = 50e6
F0_PERIODS = 30
# One period of the row's ripple. The least-squares line through the edges reads
# a sinusoidal deviation about 11 % high over one period from 5 ns, and 8 % over two.
RIPPLE_PERIODS = 1
# ngspice processes of one bench run at a time. In CI signoff already keeps one
# run a core busy (.ci/run), and the eight runs of this bench follow each other in
# the row order, so runs side by side here only load the cores further. A run by
# hand on an idle machine may set PARALLEL_RUNS=3.
PARALLEL_RUNS = int(os.environ.get("PARALLEL_RUNS", "1"))
# PSR_DETAIL=1 (make ring-psr) adds the supply-gain steps by source group at the
# worst measured level and, at tt, the ripple at f0, f0/2 and 50 MHz. No row
# judges them, so CI leaves them out.
DETAIL = os.environ.get("PSR_DETAIL", "") == "1"
GROUPS = ["tail", "load", "varactor", "follower"]
SPLIT_PORTS = {"load": "psr_load", "varactor": "psr_varactor", "follower": "psr_follower"}

RESISTORS = {"r", "rppd", "rsil", "rhigh", "rparasitic"}
CAPACITORS = {"c", "cap_cmim", "cparasitic"}
PASSIVES = RESISTORS | CAPACITORS
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*\s*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# netlist with the ring's vcc split by source

def inline(path, seen=None):
    """The netlist text with its .include lines expanded."""
    path = Path(path)
    seen = seen or set()
    if path.resolve() in seen:
        return ""
    seen.add(path.resolve())
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in (".include", ".inc"):
            target = Path(fields[1].strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            lines.append(inline(target, seen))
        else:
            lines.append(line)
    return "\n".join(lines)


def cards(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def instance_nodes(fields):
    """Nodes and model of an X line: the tokens before the first parameter."""
    plain = [field for field in fields[1:] if "=" not in field]
    return plain[:-1], plain[-1].lower()


def device_nodes(fields):
    """Nodes and model (or element letter) of a device card."""
    name = fields[0].lower()
    if name.startswith("x"):
        return instance_nodes(fields)
    return fields[1:3], name[0]


def series_ends(body, ports):
    """A function giving the nodes that a passive's node reaches through series resistors.

    An extraction splits a long resistor into segments whose joints carry
    nothing but the two segments and wiring capacitance. From `node`, away
    from the device named `start` (both ways when that device is not one of
    the joint's segments), every such joint is passed through, and the first
    nodes that hold anything else are returned.
    """
    resistors, others = {}, {}
    for line in body:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        nodes, model = device_nodes(fields)
        name = fields[0].lower()
        if model in RESISTORS:
            for node in nodes[:2]:
                resistors.setdefault(node, []).append((name, nodes[:2]))
        elif model not in CAPACITORS:
            for node in nodes:
                others[node] = others.get(node, 0) + 1

    def joint(node):
        return node not in ports and not others.get(node) and len(resistors.get(node, [])) == 2

    def walk(node, came):
        for _ in range(len(resistors) + 1):
            if not joint(node):
                return node
            name, ends = next(item for item in resistors[node] if item[0] != came)
            came = name
            node = ends[1] if ends[0] == node else ends[0]
        return node

    def ends(node, start):
        if not joint(node):
            return {node}
        if any(name == start for name, _ in resistors[node]):
            return {walk(node, start)}
        return {walk(node, name) for name, _ in resistors[node]}

    return ends


def split_supply(text, top="ring", supply="vcc"):
    """The netlist with the ring's vcc connections split into one node per source group.

    Every subcircuit that receives the ring's vcc gains the ports of
    SPLIT_PORTS, and each device on vcc moves to its group's node: a resistor
    or capacitor to a bipolar collector is a load, one to the varactors'
    bias node (a pmos with drain, source and bulk tied) belongs to the
    varactor path, a collector on vcc is a follower, and the rest (tails,
    mirrors, the V-to-I) stays on vcc as the tail and bias path.
    """
    lines = cards(text)
    subckts = {}
    current = None
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            current = fields[1].lower()
            subckts[current] = {"header": index, "ports": [f for f in fields[2:] if "=" not in f], "body": []}
        elif fields and fields[0].lower() == ".ends":
            current = None
        elif current and fields and not fields[0].startswith("*"):
            subckts[current]["body"].append(index)
    if top not in subckts:
        raise SimulationOutputError(f"the netlist holds no subcircuit {top}")

    roles = {}

    def node_roles(name):
        if name in roles:
            return roles[name]
        varactor, collector = set(), set()
        for index in subckts[name]["body"]:
            fields = lines[index].split()
            if not fields[0].lower().startswith("x"):
                continue
            nodes, model = instance_nodes(fields)
            if model in subckts:
                child_varactor, child_collector = node_roles(model)
                ports = subckts[model]["ports"]
                for port, node in zip(ports, nodes):
                    if port in child_varactor:
                        varactor.add(node)
                    if port in child_collector:
                        collector.add(node)
            elif "pmos" in model and len(nodes) == 4 and nodes[0] == nodes[2] == nodes[3]:
                varactor.add(nodes[0])
            elif model.startswith("npn"):
                collector.add(nodes[0])
        roles[name] = (varactor, collector)
        return roles[name]

    def group(fields, local_supply, varactor, collector, series):
        nodes, model = device_nodes(fields)
        if model in PASSIVES:
            other = [node for node in nodes[:2] if node != local_supply]
            ends = series(other[0], fields[0].lower()) if other else set()
            if ends & varactor:
                return "varactor"
            if ends & collector:
                return "load"
        if model.startswith("npn") and nodes and nodes[0] == local_supply:
            return "follower"
        return "tail"

    rewritten = set()
    counts = dict.fromkeys(GROUPS, 0)

    def rewrite(name, local_supply):
        if name in rewritten:
            return
        rewritten.add(name)
        varactor, collector = node_roles(name)
        varactor.discard(local_supply)
        collector.discard(local_supply)
        series = series_ends([lines[index] for index in subckts[name]["body"]], set(subckts[name]["ports"]))
        header = subckts[name]["header"]
        lines[header] = lines[header] + " " + " ".join(SPLIT_PORTS.values())
        for index in subckts[name]["body"]:
            fields = lines[index].split()
            if local_supply not in fields[1:]:
                continue
            if fields[0].lower().startswith("x"):
                nodes, model = instance_nodes(fields)
                if model in subckts:
                    child_supply = subckts[model]["ports"][nodes.index(local_supply)]
                    rewrite(model, child_supply)
                    position = len(nodes) + 1
                    fields[position:position] = list(SPLIT_PORTS.values())
                    lines[index] = " ".join(fields)
                    continue
            kind = group(fields, local_supply, varactor, collector, series)
            counts[kind] += 1
            if kind != "tail":
                fields = [SPLIT_PORTS[kind] if field == local_supply else field for field in fields]
                lines[index] = " ".join(fields)

    rewrite(top, supply)
    if counts["load"] == 0 or counts["varactor"] == 0:
        raise SimulationOutputError(f"could not find the ring's loads and varactor bias on {supply}: {counts}")
    return "\n".join(lines) + "\n", counts


# decks

class Setting(NamedTuple):
    """Band and fine codes of the ring, and the level that the filter's preset holds (None: vmid)."""
    code: int
    fine: int = FINE_MID
    hold: Optional[float] = None


class Bench:
    def __init__(self, folder, header, netlist, split_netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.split_netlist = split_netlist
        self.runs = 0
        self.lock = threading.Lock()

    def circuit(self, setting, supplies, split, vdd_supply=None):
        """Ring, bias, window and lpf with vtune held by the filter's preset, taps loaded by followers.

        Code bits, enables and preset are tied to the vdd node itself, so a
        ripple on vdd reaches them as it would from the logic.
        """
        bits = [(setting.code >> bit) & 1 for bit in range(BAND_BITS)]
        bits += [(setting.fine >> bit) & 1 for bit in range(FINE_BITS)]
        levels = ["vdd" if value else "0" for value in bits]
        tail = "vcc_tail" if split else "vcc"
        ring_extra = " " + " ".join(f"vcc_{group}" for group in SPLIT_PORTS) if split else ""
        follower = "vcc_follower" if split else "vcc"
        if setting.hold is None:
            preset = ["* filter preset and the ring's reference from the window block's vmid",
                      "xlpf vctrl vtune vdd vmid vdd 0 lpf"]
        else:
            preset = ["* filter preset held at a level of the window, the ring's reference at vmid",
                      f"vhold hold 0 {setting.hold:.5f}",
                      "xlpf vctrl vtune vdd hold vdd 0 lpf"]
        lines = [
            f".include {self.header}",
            f".include {self.split_netlist if split else self.netlist}",
            "",
            "* supplies",
            *supplies,
            vdd_supply or "vvdd vdd 0 {vdd}",
            "",
            *preset,
            "xwin vtune hi lo vmid i_win vdd 0 vwin",
            "",
            "* bias, unused outputs into diode loads",
            f"xbias vdd i_ring {' '.join(UNUSED_BIAS)} i_win {tail} vdd 0 bias",
            *(f"xd_{pin} {pin} {pin} 0 0 sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u"
              for pin in UNUSED_BIAS),
            "",
            "* band and fine codes and enable on the vdd node",
            f"xring vtune vmid {' '.join(levels)} vdd p1 n1 p2 n2 p3 n3 i_ring {tail} vdd 0{ring_extra} ring",
            "",
            "* next blocks' inputs: one emitter follower per side on every tap",
        ]
        lines += tap_followers(follower)
        lines += [
            "",
            "* start-up kick; the source carries no current after 120 ps",
            "ikick p1 0 pulse(0 200u 10p 10p 10p 100p 1)",
            ".options method=trap",
        ]
        return lines

    def run(self, name, setting, supplies, stop, maximum_step, start=0.0, split=False, vdd_supply=None):
        """One transient; returns p1 and n1 with vtune and the window's two levels at its start."""
        deck = self.folder / f"{name}.sp"
        output = self.folder / f"{name}.txt"
        log = self.folder / f"{name}.log"
        probes = {"vtune": "v(vtune)", "window_low": "v(xwin.vl)", "window_high": "v(i_win)"}
        text = [f"* ring_psr {name}", *self.circuit(setting, supplies, split, vdd_supply), "",
                ".control", "set num_threads=1", f"save v(p1) v(n1) {' '.join(probes.values())}",
                f"tran {maximum_step:.4g} {stop:.6g} {start:.6g} {maximum_step:.4g}",
                f"wrdata {output.name} v(p1) v(n1)",
                *(f"print {probe}[0]" for probe in probes.values()),
                ".endc", ".end"]
        deck.write_text("\n".join(text) + "\n")
        output.unlink(missing_ok=True)
        environment = dict(os.environ, PDK="ihp-sg13g2")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT, env=environment)
        with self.lock:
            self.runs += 1
        log_text = log.read_text(errors="replace")
        if result.returncode != 0 or re.search(r"^\s*error", log_text, re.IGNORECASE | re.MULTILINE):
            raise SimulationOutputError(f"ngspice failed on {deck.name}; see {log.name}")
        data = read_wrdata(output, ["p1", "n1"])
        for key, probe in probes.items():
            found = re.search(re.escape(probe) + r"\[0\]\s*=\s*([-+0-9.eE]+)", log_text)
            if not found:
                raise SimulationOutputError(f"{log.name}: no {probe} printed")
            data[key] = float(found.group(1))
        return data


def steady(names):
    return [f"v{name} {name} 0 {{vcc}}" for name in names]


def frequency_at(bench, setting, name):
    """Frequency of p1-n1 over eight periods after 2 ns, with vtune and the window levels of the run."""
    period = 1 / TARGET
    stop = 2e-9 + 8 * period
    data = bench.run(name, setting, steady(["vcc"]), stop, period / 50, start=1.5e-9)
    edges = timing.edges_in(data, "p1", "n1", 2e-9, source=name)
    return 1 / np.mean(timing.periods(edges)), data


def search_band(bench):
    """The coarse code nearest the target at vmid, assuming frequency falls as the code rises.

    Returns the code, the frequency of every code tried, and the run of the kept code.
    """
    measured = {}

    def measure(code):
        if code not in measured:
            measured[code] = frequency_at(bench, Setting(code), f"band{code}")
        return measured[code][0]

    low, high = 0, 2**BAND_BITS - 1
    while high - low > 1:
        middle = (low + high) // 2
        if measure(middle) > TARGET:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda code: abs(measure(code) - TARGET))
    return best, {code: found[0] for code, found in measured.items()}, measured[best][1]


# levels of vtune

def lock_level(levels, frequencies, target=TARGET):
    """vtune at which a band runs at `target`, from its frequency at three rising levels.

    The curve is the parabola through the three points. Returns the level and
    -1, 0 or +1: 0 when the lock point lies between the outer levels, else
    the side on which it lies outside them, where the outer level is returned.
    """
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if levels.shape != (3,) or frequencies.shape != (3,):
        raise ValueError("a lock point needs the frequency at three levels")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise ValueError("a level or a frequency is missing")
    if not (np.all(np.diff(levels) > 0) and np.all(np.diff(frequencies) > 0)):
        raise ValueError("the frequency must rise with vtune over rising levels")
    if target <= frequencies[0]:
        return float(levels[0]), -1
    if target >= frequencies[-1]:
        return float(levels[-1]), 1
    curve = np.polynomial.Polynomial.fit(levels, frequencies, 2)
    low, high = levels[0], levels[-1]
    for _ in range(60):
        middle = (low + high) / 2
        if curve(middle) < target:
            low = middle
        else:
            high = middle
    return float((low + high) / 2), 0


def fine_code_for(frequency, target=TARGET, step=FINE_STEP, middle=FINE_MID):
    """The fine code that brings a ring at `frequency` (fine at `middle`) nearest `target`."""
    if not (np.isfinite(frequency) and frequency > 0 and np.isfinite(step) and -0.1 < step < 0):
        raise ValueError(f"no fine code for {frequency!r} Hz with a step of {step!r}")
    steps = round(np.log(target / frequency) / np.log(1 + step))
    return int(np.clip(middle + steps, 0, 2**FINE_BITS - 1))


def worst_level(deviations):
    """The level with the largest deviation, and that deviation."""
    if not deviations:
        raise ValueError("no level was measured")
    for name, value in deviations.items():
        if not (np.isfinite(value) and value >= 0):
            raise ValueError(f"level {name}: deviation {value!r} is not a peak-to-peak time")
    name = max(deviations, key=lambda key: deviations[key])
    return name, deviations[name]


def window_settings(bench, code, vmid_run):
    """The ring's setting at the lock point and at both levels of the window.

    The band is the one that band search keeps at vmid. Its frequency is taken
    at both window levels with the fine bank at mid code, which places its lock
    point. At each window level the fine code is the one that drift tracking
    would have stepped to, so the ring runs near the target there too. A lock
    point outside the window is one that drift tracking brings back to its
    edge, so it takes that level's runs.
    """
    window = (vmid_run["window_low"], vmid_run["window_high"])
    if not window[0] < vmid_run["vtune"] < window[1]:
        raise SimulationOutputError(f"vmid {vmid_run['vtune']:.4f} V lies outside the window "
                                    f"{window[0]:.4f} to {window[1]:.4f} V")
    edges = {}
    for name, level in zip(("low", "high"), window):
        frequency, run = frequency_at(bench, Setting(code, FINE_MID, level), f"band{code}_{name}")
        edges[name] = (frequency, run["vtune"])
    vmid_frequency = 1 / np.mean(timing.periods(timing.edges_in(vmid_run, "p1", "n1", 2e-9, source="vmid")))
    lock, side = lock_level([edges["low"][1], vmid_run["vtune"], edges["high"][1]],
                            [edges["low"][0], vmid_frequency, edges["high"][0]])
    settings = {"low": Setting(code, fine_code_for(edges["low"][0]), window[0]),
                "high": Setting(code, fine_code_for(edges["high"][0]), window[1])}
    if side:
        settings["lock"] = settings["low" if side < 0 else "high"]
    else:
        settings["lock"] = Setting(code, FINE_MID, lock)
    for name in ("low", "high"):
        if abs(settings[name].hold - lock) < SAME_LEVEL_V:
            settings["lock"] = settings[name]
    return {name: settings[name] for name in LEVELS}, edges, lock, side


def supply_gains(bench, setting, period):
    """Supply gain of every source group at a crossing of p1-n1, from held vcc steps.

    The step ends one transition (T0/2N) before the crossing, so it lands as
    the stage starts to switch, and it is then held. Every run has the same
    span and time limit, so the runs agree exactly up to the step. The edge
    gain is the deviation at that first crossing. The settled gain is the
    per-transition deviation that gives the drift of the later edges, and the
    delay is where that drift line stands at the step.
    """
    nodes = [f"vcc_{group}" for group in GROUPS]
    stop = STEP_SETTLE + 1.5 * period + STEP_HOLD
    limit = period / 50
    save_from = STEP_SETTLE - period
    nominal = bench.run("step_nominal", setting, steady(nodes), stop, limit, start=save_from, split=True)
    crossing = timing.edges_in(nominal, "p1", "n1", STEP_SETTLE + period / 2, least=1, source="step_nominal")[0]
    end = crossing - period / (2 * psr.STAGES)
    begin = end - STEP_EDGE
    fit_from = crossing + STEP_HOLD / 2
    nominal_edges = both_edges(nominal, "step_nominal")

    edge_gains, settled_gains, delays = {}, {}, {}
    slope = None
    for case in ["all", *GROUPS]:
        stepped_groups = GROUPS if case == "all" else [case]
        supplies = [
            f"v{node} {node} 0 pwl(0 {{vcc}} {begin:.6g} {{vcc}} {end:.6g} {{vcc+{STEP:g}}})"
            if group in stepped_groups else f"v{node} {node} 0 {{vcc}}"
            for group, node in zip(GROUPS, nodes)
        ]
        data = bench.run(f"step_{case}", setting, supplies, stop, limit, start=save_from, split=True)
        edge_gains[case], slope = psr.step_response(
            (nominal["time"], nominal["p1"] - nominal["n1"]),
            (data["time"], data["p1"] - data["n1"]),
            crossing, STEP)
        sensitivity, delays[case] = psr.settled_response(
            nominal_edges, both_edges(data, f"step_{case}"), STEP, fit_from, end, period)
        settled_gains[case] = psr.gain_from_sensitivity(sensitivity, slope)
    return edge_gains, settled_gains, delays, slope


def both_edges(data, source):
    rising = timing.edges_in(data, "p1", "n1", data["time"][0], "rising", source=source)
    falling = timing.edges_in(data, "p1", "n1", data["time"][0], "falling", source=source)
    return np.sort(np.concatenate((rising, falling)))


def ripple_edges(bench, setting, name, amplitude, frequency, duration, period, steps, rail="vcc"):
    """Edges of p1-n1 with a sinusoid of `amplitude` at `frequency` on vcc or on vdd alone."""
    ripple = f"v{rail} {rail} 0 dc {{{rail}}} sin({{{rail}}} {amplitude:g} {frequency:.8g})"
    if rail == "vcc":
        supplies, vdd_supply = [ripple], None
    elif rail == "vdd":
        supplies, vdd_supply = steady(["vcc"]), ripple
    else:
        raise ValueError(f"no supply rail named {rail}")
    data = bench.run(name, setting, supplies, SETTLE + duration, period / steps, start=SETTLE, vdd_supply=vdd_supply)
    return timing.edges_in(data, "p1", "n1", SETTLE, least=8, source=name)


def ripple_figures(edges, amplitude, frequency, sensitivity, delay, reference=None):
    """Measured deviation of a ripple run and, given a sensitivity, the prediction beside it."""
    measured = psr.measure(edges, reference)
    raw = psr.measure(edges)
    mean_period = float(np.mean(timing.periods(edges)))
    if sensitivity is None:
        return measured, None, None, mean_period, raw
    predicted = psr.predict(sensitivity, amplitude, frequency, mean_period, edges.size, start=edges[0], delay=delay)
    count = min(measured["excess_phase"].size, predicted["excess_phase"].size)
    agreement = psr.shape_agreement(measured["excess_phase"][:count], predicted["excess_phase"][:count])
    return measured, predicted, agreement, mean_period, raw


def reference_run(bench, setting, name, duration, period):
    """The edges without ripple, over the span and time limit of the run at fm, and the run's vtune."""
    data = bench.run(name, setting, steady(["vcc"]), SETTLE + duration, period / 50, start=SETTLE)
    return timing.edges_in(data, "p1", "n1", SETTLE, least=8, source=name), data["vtune"]


def start(folder):
    """Band search at vmid and the ring's setting at the lock point and both window levels, printed."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")

    split_text, counts = split_supply(inline(netlist))
    split_netlist = folder / "ring_psr_split.sp"
    split_netlist.write_text(split_text)
    print("# vcc devices by source group: " + ", ".join(f"{group} {count}" for group, count in counts.items()))
    bench = Bench(folder, header, netlist, split_netlist)

    # band nearest the target with vtune at vmid, as band search keeps it
    code, searched, vmid_run = search_band(bench)
    print("# band search: " + ", ".join(f"{c}: {f / 1e9:.3f} GHz" for c, f in sorted(searched.items())))
    print(f"band_code = {code}")
    print(f"band_ghz = {searched[code] / 1e9:.4f}")
    print(f"vmid_v = {vmid_run['vtune']:.4f}")
    print(f"window_low_v = {vmid_run['window_low']:.4f}")
    print(f"window_high_v = {vmid_run['window_high']:.4f}")

    # the lock point and both window levels, each with the fine code that puts the ring near the target
    settings, edges, lock, side = window_settings(bench, code, vmid_run)
    for name in ("low", "high"):
        print(f"band_ghz_{name} = {edges[name][0] / 1e9:.4f}")
    print(f"lock_point_v = {lock:.4f}")
    if side:
        print(f"# the kept band's lock point lies {'below' if side < 0 else 'above'} the window; drift tracking "
              "brings it to the window's edge, whose runs it takes")
    return bench, settings


def step_prediction(bench, setting, name, amplitude, frequency, span):
    """Predicted deviation for a ripple from one held vcc step at `setting`, with the run's vtune and f0."""
    period = 1 / TARGET
    stop = STEP_SETTLE + 1.5 * period + STEP_HOLD
    save_from = STEP_SETTLE - period
    nominal = bench.run(f"{name}_nominal", setting, steady(["vcc"]), stop, period / 50, start=save_from)
    nominal_edges = both_edges(nominal, f"{name}_nominal")
    period = 2 * float(np.mean(np.diff(nominal_edges)))
    crossing = timing.edges_in(nominal, "p1", "n1", STEP_SETTLE + period / 2, least=1, source=f"{name}_nominal")[0]
    end = crossing - period / (2 * psr.STAGES)
    step = [f"vvcc vcc 0 pwl(0 {{vcc}} {end - STEP_EDGE:.6g} {{vcc}} {end:.6g} {{vcc+{STEP:g}}})"]
    stepped = bench.run(f"{name}_step", setting, step, stop, 1 / TARGET / 50, start=save_from)
    sensitivity, delay = psr.settled_response(nominal_edges, both_edges(stepped, f"{name}_step"), STEP,
                                              crossing + STEP_HOLD / 2, end, period)
    count = int(span / period) + 1
    predicted = psr.predict(sensitivity, amplitude, frequency, period, count, start=SETTLE, delay=delay)
    return {"vtune": nominal["vtune"], "f0": 1 / period, "sensitivity": sensitivity, "delay": delay,
            "deviation_pp": predicted["deviation_pp"]}


def predict_main():
    """The short bench: the step prediction alone at the lock point and both window levels, the worst judged."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    amplitude = spice_number(os.environ.get("RIPPLE", "10m"))
    frequency = spice_number(os.environ.get("FM", "10e6"))
    bench, settings = start(folder)
    span = RIPPLE_PERIODS / frequency
    found = {}
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        jobs = {setting: pool.submit(step_prediction, bench, setting, f"predict_{index}", amplitude, frequency, span)
                for index, setting in enumerate(dict.fromkeys(settings.values()))}
        found = {setting: job.result() for setting, job in jobs.items()}
    for name, setting in settings.items():
        figures = found[setting]
        print(f"vtune_v_{name} = {figures['vtune']:.4f}")
        print(f"fine_code_{name} = {setting.fine}")
        print(f"f0_ghz_{name} = {figures['f0'] / 1e9:.4f}")
        print(f"period_sensitivity_ps_per_v_{name} = {figures['sensitivity'] * 1e12:.4f}")
        print(f"delay_ps_per_v_{name} = {figures['delay'] * 1e12:.3f}")
        print(f"predicted_pp_ps_{name} = {figures['deviation_pp'] * 1e12:.4f}")
    worst, value = worst_level({name: found[setting]["deviation_pp"] for name, setting in settings.items()})
    print(f"# worst level: {worst}")
    print(f"predicted_pp_ps = {value * 1e12:.4f}")
    print_usage(bench)


def levels_to_measure(predicted, share=MEASURE_SHARE):
    """Levels whose predicted deviation comes within `share` of the largest prediction."""
    if not predicted:
        raise ValueError("no level was predicted")
    for name, value in predicted.items():
        if not (np.isfinite(value) and value >= 0):
            raise ValueError(f"level {name}: prediction {value!r} is not a peak-to-peak time")
    if not 0 < share <= 1:
        raise ValueError(f"share {share!r} must lie in (0, 1]")
    worst = max(predicted.values())
    return [name for name, value in predicted.items() if value >= share * worst]


def judged_deviations(predicted, measured):
    """The deviation judged at every level: measured where it ran, else the prediction scaled up.

    A prediction is scaled by the largest ratio of measured to predicted among
    the measured levels, when that ratio exceeds one, so a prediction that
    reads low at the measured levels reads as low nowhere else.
    """
    if not measured:
        raise ValueError("no level was measured")
    if set(measured) - set(predicted):
        raise ValueError(f"measured levels {sorted(set(measured) - set(predicted))} have no prediction")
    for name, value in {**predicted, **measured}.items():
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"level {name}: deviation {value!r} is not a positive peak-to-peak time")
    scale = max(1.0, max(measured[name] / predicted[name] for name in measured))
    return {name: measured.get(name, predicted[name] * scale) for name in predicted}, scale


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    amplitude = spice_number(os.environ.get("RIPPLE", "10m"))
    frequency = spice_number(os.environ.get("FM", "10e6"))
    bench, settings = start(folder)
    distinct = list(dict.fromkeys(settings.values()))
    period = 1 / TARGET
    span = RIPPLE_PERIODS / frequency

    # prediction from one held vcc step at every level
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        jobs = {setting: pool.submit(step_prediction, bench, setting, f"predict_{index}", amplitude, frequency, span)
                for index, setting in enumerate(distinct)}
        predictions = {setting: job.result() for setting, job in jobs.items()}
    predicted = {name: predictions[setting]["deviation_pp"] for name, setting in settings.items()}
    chosen = levels_to_measure(predicted)
    measured_settings = list(dict.fromkeys(settings[name] for name in chosen))

    # ripple runs at the levels predicted worst, each beside a run without ripple
    # that takes out the slow start-up drift of the bias at that level
    seed = os.environ.get("SIGNOFF_SEED", "")
    # SAMPLE_PREDICTION=1 adds the supply-gain steps and the prediction to a mismatch
    # sample; CI does not set it
    sample_prediction = seed and os.environ.get("SAMPLE_PREDICTION", "") == "1"
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        jobs = {setting: (pool.submit(reference_run, bench, setting, f"reference_{index}", span, period),
                          pool.submit(ripple_edges, bench, setting, f"ripple_fm_{index}", amplitude, frequency,
                                      span, period, 50))
                for index, setting in enumerate(distinct) if setting in measured_settings}
        runs = {setting: (reference.result(), ripple.result()) for setting, (reference, ripple) in jobs.items()}

    found = {}
    for setting, ((reference, vtune), fm_edges) in runs.items():
        measured, _, _, mean_period, raw = ripple_figures(fm_edges, amplitude, frequency, None, None, reference)
        found[setting] = {"vtune": vtune, "f0": 1 / mean_period, "measured": measured, "raw": raw}
    measured_pp = {name: found[setting]["measured"]["deviation_pp"]
                   for name, setting in settings.items() if setting in found}
    judged, scale = judged_deviations(predicted, measured_pp)

    # every level, the worst judged the row's figure
    for name, setting in settings.items():
        print(f"vtune_v_{name} = {predictions[setting]['vtune']:.4f}")
        print(f"fine_code_{name} = {setting.fine}")
        print(f"f0_ghz_{name} = {predictions[setting]['f0'] / 1e9:.4f}")
        print(f"predicted_pp_ps_{name} = {predicted[name] * 1e12:.4f}")
        if name in measured_pp:
            print(f"measured_pp_ps_{name} = {measured_pp[name] * 1e12:.4f}")
        print(f"deviation_pp_ps_{name} = {judged[name] * 1e12:.4f}")
    print(f"# measured at: {' '.join(name for name in settings if name in measured_pp)}; the other levels are "
          f"judged on the step prediction times {scale:.3f}")
    print(f"prediction_scale = {scale:.4f}")
    worst, _ = worst_level({name: judged[name] for name in measured_pp})
    setting = settings[worst]
    reference, vtune = runs[setting][0]
    fm_edges = runs[setting][1]
    print(f"# worst measured level: {worst}; the figures below are taken there")
    print(f"ripple_mv = {amplitude * 1e3:.3f}")
    print(f"ripple_mhz = {frequency / 1e6:.3f}")
    overall, value = worst_level(judged)
    print(f"# worst level: {overall}")

    if seed and not sample_prediction:
        # the supply-gain steps, the vdd ripple and the other ripple frequencies run at the corners
        print(f"# mismatch sample {seed}: deviation at the row's ripple on vcc only; no supply-gain steps, "
              "no vdd ripple, no other ripple frequency")
        measured, _, _, mean_period, raw = ripple_figures(fm_edges, amplitude, frequency, None, None, reference)
        print_deviation(vtune, mean_period, measured, raw, reference, value)
        print_usage(bench)
        return

    if not seed and not DETAIL:
        # the row's figures and the ripple on vdd alone, against the same reference run
        vdd_edges = ripple_edges(bench, setting, "ripple_vdd", amplitude, frequency, span, period, 50, "vdd")
        measured, _, _, mean_period, raw = ripple_figures(fm_edges, amplitude, frequency, None, None, reference)
        print_deviation(vtune, mean_period, measured, raw, reference, value)
        print_vdd(vdd_edges, reference, amplitude, frequency, mean_period)
        print("# the supply-gain steps by source and the ripple at f0, f0/2 and 50 MHz run with PSR_DETAIL=1 "
              "(make ring-psr)")
        print_usage(bench)
        return

    # supply gains and slope at the worst level, and the ripple on vdd alone against its reference
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        gains_job = pool.submit(supply_gains, bench, setting, 1 / found[setting]["f0"])
        vdd_job = None if seed else pool.submit(ripple_edges, bench, setting, "ripple_vdd", amplitude, frequency,
                                                span, period, 50, "vdd")
        edge_gains, gains, delays, slope = gains_job.result()
        vdd_edges = vdd_job.result() if vdd_job else None

    # period sensitivity, then the prediction beside the transient
    sensitivity = psr.period_sensitivity(gains["all"], slope)
    edge_sensitivity = psr.period_sensitivity(edge_gains["all"], slope)
    parts = {group: gains[group] for group in GROUPS}
    shares = psr.shares(parts)
    print(f"slope_mv_per_ps = {slope * 1e-9:.4f}")
    print(f"supply_gain_edge = {edge_gains['all']:.5f}")
    for group in GROUPS:
        print(f"supply_gain_edge_{group} = {edge_gains[group]:.5f}")
    print(f"period_sensitivity_edge_ps_per_v = {edge_sensitivity * 1e12:.4f}")
    print(f"supply_gain = {gains['all']:.6f}")
    for group in GROUPS:
        print(f"supply_gain_{group} = {gains[group]:.6f}")
    print(f"supply_gain_parts_sum = {sum(parts.values()):.6f}")
    print(f"period_sensitivity_ps_per_v = {sensitivity * 1e12:.4f}")
    print(f"delay_ps_per_v = {delays['all'] * 1e12:.3f}")
    for group in GROUPS:
        print(f"delay_{group}_ps_per_v = {delays[group] * 1e12:.3f}")
    f0 = found[setting]["f0"]
    print(f"pushing_mhz_per_v = {-sensitivity * f0**2 / 1e6:.3f}")
    for group in GROUPS:
        print(f"{group}_share_pct = {shares[group]:.1f}")
    print(f"# dominant source of supply gain: {psr.dominant(parts)}")

    measured, predicted, agreement, mean_period, raw = ripple_figures(
        fm_edges, amplitude, frequency, sensitivity, delays["all"], reference)
    print_deviation(vtune, mean_period, measured, raw, reference, value)
    print(f"predicted_pp_ps = {predicted['deviation_pp'] * 1e12:.4f}")
    edge_prediction = psr.predict(edge_sensitivity, amplitude, frequency, mean_period, predicted["edges"].size,
                                  start=predicted["edges"][0])
    print(f"predicted_pp_ps_edge = {edge_prediction['deviation_pp'] * 1e12:.4f}")
    drift_only = psr.predict(sensitivity, amplitude, frequency, mean_period, predicted["edges"].size,
                             start=predicted["edges"][0])
    print(f"predicted_pp_ps_drift_only = {drift_only['deviation_pp'] * 1e12:.4f}")
    print(f"c2c_ps = {measured['cycle_to_cycle'] * 1e12:.4e}")
    print(f"c2c_predicted_ps = {predicted['cycle_to_cycle'] * 1e12:.4e}")
    print(f"phase_correlation = {agreement:.3f}")
    print(f"varactor_share_pct = {shares['varactor']:.1f}")

    if seed:
        print(f"# mismatch sample {seed}: supply-gain steps and prediction at the row's ripple on vcc; "
              "no vdd ripple, no other ripple frequency")
        print_usage(bench)
        return

    # the same ripple on vdd alone, against the same reference run
    print_vdd(vdd_edges, reference, amplitude, frequency, mean_period)

    # ripple at f0, where cycle-to-cycle jitter has its null, at f0/2, where it peaks, and at 50 MHz
    if os.environ.get("SIGNOFF_CORNER", "tt") != "tt":
        print("# the ripple at f0, f0/2 and 50 MHz runs at tt only")
        print_usage(bench)
        return
    f0 = 1 / mean_period
    extras = (("f0", f0, F0_PERIODS / f0, 100, None),
              ("half_f0", f0 / 2, F0_PERIODS / f0, 100, None),
              (f"{EXTRA_FREQUENCY / 1e6:.0f}mhz", EXTRA_FREQUENCY, 2 / EXTRA_FREQUENCY, 50, reference))
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        jobs = [pool.submit(ripple_edges, bench, setting, f"ripple_{suffix}", amplitude, ripple, duration, period,
                            steps)
                for suffix, ripple, duration, steps, _ in extras]
        extra_edges = [job.result() for job in jobs]
    for (suffix, ripple, _, _, paired), edges in zip(extras, extra_edges):
        measured, predicted, agreement, _, _ = ripple_figures(
            edges, amplitude, ripple, sensitivity, delays["all"], paired)
        print(f"ripple_mhz_{suffix} = {ripple / 1e6:.3f}")
        print(f"deviation_pp_ps_{suffix} = {measured['deviation_pp'] * 1e12:.4f}")
        print(f"predicted_pp_ps_{suffix} = {predicted['deviation_pp'] * 1e12:.4f}")
        print(f"c2c_ps_{suffix} = {measured['cycle_to_cycle'] * 1e12:.4e}")
        print(f"c2c_predicted_ps_{suffix} = {predicted['cycle_to_cycle'] * 1e12:.4e}")
        print(f"phase_correlation_{suffix} = {agreement:.3f}")

    print_usage(bench)


def print_deviation(vtune, mean_period, measured, raw, reference, judged):
    print(f"vtune_v = {vtune:.4f}")
    print(f"f0_ghz = {1 / mean_period / 1e9:.4f}")
    print(f"deviation_pp_ps_measured = {measured['deviation_pp'] * 1e12:.4f}")
    print(f"deviation_pp_ps = {judged * 1e12:.4f}")
    print(f"deviation_pp_ps_raw = {raw['deviation_pp'] * 1e12:.4f}")
    print(f"reference_pp_ps = {psr.measure(reference)['deviation_pp'] * 1e12:.4f}")


def print_vdd(vdd_edges, reference, amplitude, frequency, mean_period):
    vdd_measured = psr.measure(vdd_edges, reference)
    vdd_raw = psr.measure(vdd_edges)
    print(f"vdd_deviation_pp_ps = {vdd_measured['deviation_pp'] * 1e12:.4f}")
    print(f"vdd_deviation_pp_ps_raw = {vdd_raw['deviation_pp'] * 1e12:.4f}")
    vdd_pushing = psr.pushing_from_deviation(vdd_measured["deviation_pp"], frequency, 1 / mean_period) / amplitude
    print(f"vdd_pushing_mhz_per_v = {vdd_pushing / 1e6:.2f}")


def print_usage(bench):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_runs = {bench.runs}")
    print(f"ngspice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        predict_main() if sys.argv[1:] == ["predict"] else main()
    except (SimulationOutputError, KeyError, OSError, ValueError) as error:
        print(f"ring_psr failed: {error}", file=sys.stderr)
        sys.exit(1)
