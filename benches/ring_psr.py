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

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sscg import psr, timing  # noqa: E402
from sscg.benchparts import tap_followers  # noqa: E402
from sscg.spiceio import SimulationOutputError, read_wrdata  # noqa: E402

TARGET = 3.0e9
BAND_BITS = 5
FINE_MID = [0, 0, 0, 0, 1]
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
GROUPS = ["tail", "load", "varactor", "follower"]
SPLIT_PORTS = {"load": "psr_load", "varactor": "psr_varactor", "follower": "psr_follower"}

PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim", "cparasitic", "rparasitic"}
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

    def group(fields, local_supply, varactor, collector):
        name = fields[0].lower()
        if name.startswith("x"):
            nodes, model = instance_nodes(fields)
        else:
            nodes, model = fields[1:3], name[0]
        if model in PASSIVES or model in ("r", "c"):
            other = [node for node in nodes[:2] if node != local_supply]
            if other and other[0] in varactor:
                return "varactor"
            if other and other[0] in collector:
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
            kind = group(fields, local_supply, varactor, collector)
            counts[kind] += 1
            if kind != "tail":
                fields = [SPLIT_PORTS[kind] if field == local_supply else field for field in fields]
                lines[index] = " ".join(fields)

    rewrite(top, supply)
    if counts["load"] == 0 or counts["varactor"] == 0:
        raise SimulationOutputError(f"could not find the ring's loads and varactor bias on {supply}: {counts}")
    return "\n".join(lines) + "\n", counts


# decks

class Bench:
    def __init__(self, folder, header, netlist, split_netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.split_netlist = split_netlist
        self.runs = 0
        self.vtune = None
        self.lock = threading.Lock()

    def circuit(self, code, supplies, split, vdd_supply=None):
        """Ring, bias, window and lpf with vtune held at the preset level, taps loaded by followers.

        Code bits, enables and preset are tied to the vdd node itself, so a
        ripple on vdd reaches them as it would from the logic.
        """
        bits = [(code >> bit) & 1 for bit in range(BAND_BITS)]
        levels = [*("vdd" if value else "0" for value in bits), *("vdd" if value else "0" for value in FINE_MID)]
        tail = "vcc_tail" if split else "vcc"
        ring_extra = " " + " ".join(f"vcc_{group}" for group in SPLIT_PORTS) if split else ""
        follower = "vcc_follower" if split else "vcc"
        lines = [
            f".include {self.header}",
            f".include {self.split_netlist if split else self.netlist}",
            "",
            "* supplies",
            *supplies,
            vdd_supply or "vvdd vdd 0 {vdd}",
            "",
            "* filter preset and the ring's reference from the window block's vmid",
            "xwin vtune hi lo vmid i_win vdd 0 vwin",
            "xlpf vctrl vtune vdd vmid vdd 0 lpf",
            "",
            "* bias, unused outputs into diode loads",
            f"xbias vdd i_ring {' '.join(UNUSED_BIAS)} i_win {tail} vdd 0 bias",
            *(f"xd_{pin} {pin} {pin} 0 0 sg13_hv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u"
              for pin in UNUSED_BIAS),
            "",
            "* band, fine at mid code and enable on the vdd node",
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

    def run(self, name, code, supplies, stop, maximum_step, start=0.0, split=False, vdd_supply=None):
        deck = self.folder / f"{name}.sp"
        output = self.folder / f"{name}.txt"
        log = self.folder / f"{name}.log"
        text = [f"* ring_psr {name}", *self.circuit(code, supplies, split, vdd_supply), "",
                ".control", "set num_threads=1", "save v(p1) v(n1) v(vtune)",
                f"tran {maximum_step:.4g} {stop:.6g} {start:.6g} {maximum_step:.4g}",
                f"wrdata {output.name} v(p1) v(n1)",
                "print v(vtune)[0]",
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
        vtune = re.search(r"v\(vtune\)\[0\]\s*=\s*([-+0-9.eE]+)", log_text)
        if not vtune:
            raise SimulationOutputError(f"{log.name}: no vtune printed")
        data = read_wrdata(output, ["p1", "n1"])
        data["vtune"] = self.vtune = float(vtune.group(1))
        return data


def steady(names):
    return [f"v{name} {name} 0 {{vcc}}" for name in names]


def frequency_at(bench, code):
    period = 1 / TARGET
    stop = 2e-9 + 8 * period
    data = bench.run(f"band{code}", code, steady(["vcc"]), stop, period / 50, start=1.5e-9)
    edges = timing.edges_in(data, "p1", "n1", 2e-9, source=f"band{code}")
    return 1 / np.mean(timing.periods(edges)), data["vtune"]


def search_band(bench):
    """The coarse code nearest the target, assuming frequency falls as the code rises."""
    measured = {}

    def measure(code):
        if code not in measured:
            measured[code] = frequency_at(bench, code)[0]
        return measured[code]

    low, high = 0, 2**BAND_BITS - 1
    while high - low > 1:
        middle = (low + high) // 2
        if measure(middle) > TARGET:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda code: abs(measure(code) - TARGET))
    return best, measure(best), measured


def supply_gains(bench, code, period):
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
    nominal = bench.run("step_nominal", code, steady(nodes), stop, limit, start=save_from, split=True)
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
        data = bench.run(f"step_{case}", code, supplies, stop, limit, start=save_from, split=True)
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


def ripple_edges(bench, code, name, amplitude, frequency, duration, period, steps, rail="vcc"):
    """Edges of p1-n1 with a sinusoid of `amplitude` at `frequency` on vcc or on vdd alone."""
    ripple = f"v{rail} {rail} 0 dc {{{rail}}} sin({{{rail}}} {amplitude:g} {frequency:.8g})"
    if rail == "vcc":
        supplies, vdd_supply = [ripple], None
    elif rail == "vdd":
        supplies, vdd_supply = steady(["vcc"]), ripple
    else:
        raise ValueError(f"no supply rail named {rail}")
    data = bench.run(name, code, supplies, SETTLE + duration, period / steps, start=SETTLE, vdd_supply=vdd_supply)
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


def reference_run(bench, code, duration, period):
    """The edges without ripple, over the span and time limit of the run at fm."""
    data = bench.run("reference", code, steady(["vcc"]), SETTLE + duration, period / 50, start=SETTLE)
    return timing.edges_in(data, "p1", "n1", SETTLE, least=8, source="reference")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    amplitude = spice_number(os.environ.get("RIPPLE", "10m"))
    frequency = spice_number(os.environ.get("FM", "10e6"))
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")

    split_text, counts = split_supply(inline(netlist))
    split_netlist = folder / "ring_psr_split.sp"
    split_netlist.write_text(split_text)
    print("# vcc devices by source group: " + ", ".join(f"{group} {count}" for group, count in counts.items()))
    bench = Bench(folder, header, netlist, split_netlist)

    # band nearest the target with vtune at the preset level
    code, band_frequency, searched = search_band(bench)
    print("# band search: " + ", ".join(f"{c}: {f / 1e9:.3f} GHz" for c, f in sorted(searched.items())))
    print(f"band_code = {code}")
    print(f"band_ghz = {band_frequency / 1e9:.4f}")
    period = 1 / band_frequency

    # Independent runs go side by side, each an ngspice process of its own: the
    # supply-gain steps, the run without ripple and the run at the row's ripple.
    # The run without ripple takes out the slow start-up drift of the bias.
    seed = os.environ.get("SIGNOFF_SEED", "")
    # SAMPLE_PREDICTION=1 adds the supply-gain steps and the prediction to a mismatch
    # sample; CI does not set it
    sample_prediction = seed and os.environ.get("SAMPLE_PREDICTION", "") == "1"
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        gains_job = None if seed and not sample_prediction else pool.submit(supply_gains, bench, code, period)
        span = RIPPLE_PERIODS / frequency
        reference_job = pool.submit(reference_run, bench, code, span, period)
        fm_job = pool.submit(ripple_edges, bench, code, "ripple_fm", amplitude, frequency, span, period, 50)
        vdd_job = None if seed else pool.submit(ripple_edges, bench, code, "ripple_vdd", amplitude, frequency,
                                                span, period, 50, "vdd")
        reference, fm_edges = reference_job.result(), fm_job.result()
        vdd_edges = vdd_job.result() if vdd_job else None
        gains_result = gains_job.result() if gains_job else None

    if seed and not sample_prediction:
        # a mismatch sample is judged on the deviation alone; the supply-gain steps,
        # the prediction and the other ripple frequencies run at the corners
        print(f"# mismatch sample {seed}: deviation at the row's ripple on vcc only; no supply-gain steps, "
              "no prediction, no vdd ripple, no other ripple frequency")
        measured, _, _, mean_period, raw = ripple_figures(fm_edges, amplitude, frequency, None, None, reference)
        print_deviation(bench, amplitude, frequency, mean_period, measured, raw, reference)
        print_usage(bench)
        return

    # supply gains and slope at the crossing, then the period sensitivity
    edge_gains, gains, delays, slope = gains_result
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
    print(f"pushing_mhz_per_v = {-sensitivity * band_frequency**2 / 1e6:.3f}")
    for group in GROUPS:
        print(f"{group}_share_pct = {shares[group]:.1f}")
    print(f"# dominant source of supply gain: {psr.dominant(parts)}")

    # ripple at the row's frequency
    measured, predicted, agreement, mean_period, raw = ripple_figures(
        fm_edges, amplitude, frequency, sensitivity, delays["all"], reference)
    f0 = 1 / mean_period
    print_deviation(bench, amplitude, frequency, mean_period, measured, raw, reference)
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
    vdd_measured = psr.measure(vdd_edges, reference)
    vdd_raw = psr.measure(vdd_edges)
    print(f"vdd_deviation_pp_ps = {vdd_measured['deviation_pp'] * 1e12:.4f}")
    print(f"vdd_deviation_pp_ps_raw = {vdd_raw['deviation_pp'] * 1e12:.4f}")
    vdd_pushing = psr.pushing_from_deviation(vdd_measured["deviation_pp"], frequency, 1 / mean_period) / amplitude
    print(f"vdd_pushing_mhz_per_v = {vdd_pushing / 1e6:.2f}")

    # ripple at f0, where cycle-to-cycle jitter has its null, at f0/2, where it peaks, and at 50 MHz
    if os.environ.get("SIGNOFF_CORNER", "tt") != "tt":
        print("# the ripple at f0, f0/2 and 50 MHz runs at tt only")
        print_usage(bench)
        return
    extras = (("f0", f0, F0_PERIODS / f0, 100, None),
              ("half_f0", f0 / 2, F0_PERIODS / f0, 100, None),
              (f"{EXTRA_FREQUENCY / 1e6:.0f}mhz", EXTRA_FREQUENCY, 2 / EXTRA_FREQUENCY, 50, reference))
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        jobs = [pool.submit(ripple_edges, bench, code, f"ripple_{suffix}", amplitude, ripple, duration, period, steps)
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


def print_deviation(bench, amplitude, frequency, mean_period, measured, raw, reference):
    print(f"vtune_v = {bench.vtune:.4f}")
    print(f"f0_ghz = {1 / mean_period / 1e9:.4f}")
    print(f"ripple_mv = {amplitude * 1e3:.3f}")
    print(f"ripple_mhz = {frequency / 1e6:.3f}")
    print(f"deviation_pp_ps = {measured['deviation_pp'] * 1e12:.4f}")
    print(f"deviation_pp_ps_raw = {raw['deviation_pp'] * 1e12:.4f}")
    print(f"reference_pp_ps = {psr.measure(reference)['deviation_pp'] * 1e12:.4f}")


def print_usage(bench):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_runs = {bench.runs}")
    print(f"ngspice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationOutputError, KeyError, OSError, ValueError) as error:
        print(f"ring_psr failed: {error}", file=sys.stderr)
        sys.exit(1)
