"""Short block benches at the run's corner that give the model's parameters."""

import os
import re
import resource
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model.fit import BANDS, FINE_MID, FREF, Fit
from sscg.benchparts import bias_lines, tap_followers
from sscg.pump import cycle_charges, pulses
from sscg.ringfreq import read_frequency
from sscg.spiceio import SimulationOutputError, read_values, read_wrdata
from sscg.timing import crossings

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 24 * FREF

# ring: every code at vmid, the gain from a second level in the codes nearest the target
GAIN_STEP_V = -0.1
GAIN_CODES = 4
FINE_OTHER = 20
TEMPERATURES = (-40.0, 27.0, 125.0)
STEPS_PER_CYCLE = 50
CYCLES = 7.0
# the kicked ring is within 0.01 % of its frequency from its third cycle on
MEASURED = 3
FIRST_STEP = 1 / 9e9
FIRST_STOP = 1 / 3e9

# pump: zero-error cycles around one late and one early divider edge
PROBE_ERROR = 200e-12
EDGE = 50e-12

# divider: the chain at 3.0 GHz with a fixed word, modulus 24
DIVIDER_HZ = 3.0e9
DIVIDER_WORD = 8
# the limiter puts the first div_clk edge near 5.7 ns at tt, and four edges are needed
DIVIDER_NS = 40.0
DIVIDER_STEP = 4e-12

_cpu_lock = threading.Lock()
_cpu = {"seconds": 0.0}


def _includes(netlist, cells):
    text = Path(netlist).read_text().lower()
    return [f".include {ROOT}/spice/{cell}.sp" for cell in cells if f".subckt {cell} " not in text]


def _ring_ports(netlist):
    """The ring's port list, read from the netlist so the instance follows the subcircuit."""
    for path in (Path(netlist), ROOT / "spice" / "ring.sp"):
        match = re.search(r"^\.subckt\s+ring\s+(.*?)$", path.read_text(), re.MULTILINE | re.IGNORECASE)
        if match:
            return match.group(1).split()
    raise SimulationOutputError("no ring subcircuit found")


def _simulate(folder, name, text):
    """Runs one deck; returns its log. Counts the CPU time of every child."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, PDK="ihp-sg13g2"))
        _, status, usage = os.wait4(process.pid, 0)
    with _cpu_lock:
        _cpu["seconds"] += usage.ru_utime + usage.ru_stime
    log_text = log_path.read_text(errors="replace")
    lowered = log_text.lower()
    if os.waitstatus_to_exitcode(status) != 0 or "error" in lowered.replace("reltol", "") or "aborted" in lowered:
        raise SimulationOutputError(f"ngspice failed on {path.name}; see {log_path}")
    return log_text


def cpu_seconds():
    return _cpu["seconds"]


def _bits(value, prefix):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(5)}


def ring_deck(runs, header, netlist, vdd):
    """Ring, bias and window block; runs is a list of (name, coarse, fine, vtune offset from vmid, temperature)."""
    ports = _ring_ports(netlist)
    nodes = {"vtune": "vtune", "vref": "vmid", "en": "en", "ibias": "ibias", "vcc": "vcc", "vdd": "vdd", "vss": "0"}
    instance = "xring " + " ".join(nodes.get(port, port) for port in ports) + " ring"
    lines = [
        "* model fit: ring frequency over codes, vtune and temperature",
        f".include {header}",
        f".include {netlist}",
        *_includes(netlist, ("bias", "vwin")),
        "",
        "vcc vcc 0 {vcc}",
        "vccf vccf 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "* vtune is set from the window block's vmid, the ring's own reference",
        "vtune vtune vmid 0",
        *(f"v{name} {name} 0 0" for name in [*_bits(0, "b"), *_bits(0, "f")]),
        "ven en 0 {vdd}",
        *bias_lines({"i_ring": "ibias", "i_win": "i_win"}),
        "xwin vtune hi lo vmid i_win vdd 0 vwin",
        instance,
        "* next blocks' inputs: one emitter follower per side on every tap",
    ]
    lines += tap_followers()
    lines += [
        "* start-up kick, idle after 50 ps",
        "ikick p1 0 pulse(0 300u 10p 10p 10p 20p 1)",
        # KLU's transient operating point failed here at tt with the bias block on
        # transistors, where the default sparse solver's holds
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"set step = {FIRST_STEP / STEPS_PER_CYCLE:.4g}",
        f"set stop = {CYCLES * FIRST_STOP:.4g}",
    ]
    temperature = None
    for name, coarse, fine, offset, temp in runs:
        if temp != temperature:
            lines.append(f"option temp={temp:g}")
            temperature = temp
        settings = {**_bits(coarse, "b"), **_bits(fine, "f")}
        lines += [f"alter v{pin} dc={vdd if on else 0}" for pin, on in settings.items()]
        lines += [
            f"alter vtune dc={offset}",
            "tran $step $stop 0 $step",
            f"wrdata {name}.txt v(p1) v(n1) v(vtune) v(vmid)",
            "meas tran early when v(p1)=v(n1) rise=2",
            f"meas tran late when v(p1)=v(n1) rise={2 + MEASURED}",
            f"let next_step = (late - early) / {MEASURED} / {STEPS_PER_CYCLE}",
            f"let next_stop = (late - early) / {MEASURED} * {CYCLES}",
            "set step = $&next_step",
            "set stop = $&next_stop",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _ring_run(folder, header, netlist, vdd, name, runs):
    for run_name, *_ in runs:
        (folder / f"{run_name}.txt").unlink(missing_ok=True)
    _simulate(folder, name, ring_deck(runs, header, netlist, vdd))
    result = {}
    for run_name, *_ in runs:
        data = read_wrdata(folder / f"{run_name}.txt", ["p1", "n1", "vtune", "vmid"])
        result[run_name] = (read_frequency(folder / f"{run_name}.txt", ("p1", "n1", "vtune", "vmid"), MEASURED),
                            float(data["vtune"][-1]), float(data["vmid"][-1]))
    return result


def _pwl(name, node, edges, period, volts):
    points = ["0 0"]
    for edge in edges:
        fall = edge + period / 2
        points += [f"{edge:.6e} 0", f"{edge + EDGE:.6e} {volts}", f"{fall:.6e} {volts}", f"{fall + EDGE:.6e} 0"]
    body = "\n".join(f"+ {point}" for point in points)
    return f"{name} {node} 0 pwl(\n{body} )"


def pump_deck(header, netlist, vdd, ref_edges, fb_edges, stop):
    period = 1 / FREF
    lines = [
        "* model fit: detector and pump charge against phase offset",
        f".include {header}",
        f".include {netlist}",
        *_includes(netlist, ("bias", "vwin", "lpf", "pfd", "cp")),
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "vcc vcc 0 {vcc}",
        "ven en 0 {vdd}",
        *bias_lines({"i_cp": "i_cp", "i_win": "i_win"}),
        "* clocks with 50 ps edges through 1 kOhm",
        _pwl("vrs", "rs", ref_edges, period, vdd),
        _pwl("vfs", "fs", fb_edges, period, vdd),
        "xrr rs ref 0 rppd w=1u l=3.6u",
        "xrf fs fb 0 rppd w=1u l=3.6u",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb en pump i_cp vdd 0 cp",
        "* ammeter between pump and filter",
        "vamm pump vctrl 0",
        "xlpf vctrl vtune 0 vmid vdd 0 lpf",
        "xwin vtune hi lo vmid i_win vdd 0 vwin",
        ".ic v(vctrl)=0.575 v(xlpf.z)=0.575 v(vtune)=0.575",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {period / 800:.3e} {stop:.6e} 0 {period / 800:.3e}",
        "wrdata pump.txt i(vamm) v(up) v(dn) v(vmid)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_pump(folder, header, netlist, vdd):
    """Up and down gain (A) from the charge of a late and an early edge, and the reset pulse width."""
    period = 1 / FREF
    start = 2e-9
    errors = [0.0] * 8 + [PROBE_ERROR, 0.0, 0.0, -PROBE_ERROR, 0.0, 0.0]
    ref_edges = [start + k * period for k in range(len(errors))]
    fb_edges = [edge + error for edge, error in zip(ref_edges, errors)]
    stop = ref_edges[-1] + period
    _simulate(folder, "fit_pump", pump_deck(header, netlist, vdd, ref_edges, fb_edges, stop))
    data = read_wrdata(folder / "pump.txt", ["current", "up", "dn", "vmid"])
    windows = [edge - period / 4 for edge in ref_edges]
    charges = cycle_charges(data["time"], data["current"], windows, period)
    late, early = errors.index(PROBE_ERROR), errors.index(-PROBE_ERROR)
    zero_late = (charges[late - 1] + charges[late + 1]) / 2
    zero_early = (charges[early - 1] + charges[early + 1]) / 2
    icp_up = (charges[late] - zero_late) / PROBE_ERROR
    icp_down = (zero_early - charges[early]) / PROBE_ERROR
    # reset pulse: the detector's up and down pulses in the zero-error cycles before the probe
    widths = []
    for signal in ("up", "dn"):
        for rise, fall in pulses(data["time"], data[signal], vdd / 2):
            if ref_edges[4] - period / 4 <= rise < ref_edges[late] - period / 4:
                widths.append(fall - rise)
    if len(widths) < 4:
        raise SimulationOutputError(f"{len(widths)} detector pulses at zero error; expected 8")
    return icp_up, icp_down, float(np.median(widths)), float(data["vmid"][-1])


def divider_deck(header, netlist, vdd, vcc):
    period = 1 / DIVIDER_HZ
    high, low = vcc - 0.05, vcc - 0.45
    lines = [
        "* model fit: divider chain and converter delay at 3.0 GHz, fixed word",
        f".include {header}",
        f".include {netlist}",
        *_includes(netlist, ("div23", "c2cmos")),
        f".include {ROOT}/spice/divchain.sp",
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "vpl pl 0 {vcc}",
        "* 50 uA bias currents from kit resistors: with the bias block the transient stops",
        "* at its start-up transistor (timestep too small at 2 ns, tt)",
        "xrbd vcc i_div 0 rppd w=1u l=130u",
        "xrbc vcc i_cnvd 0 rppd w=1u l=145u",
        "* ring-like clock pair through 500 ohm",
        "* started a quarter period in, so the pair is never balanced at the operating point",
        f"vckp ckps 0 sin({(high + low) / 2} {(high - low) / 2} {DIVIDER_HZ:.6g} 0 0 90)",
        f"vckn ckns 0 sin({(high + low) / 2} {(high - low) / 2} {DIVIDER_HZ:.6g} 0 0 270)",
        "xrckp ckps ckp 0 rppd w=1u l=1.8u",
        "xrckn ckns ckn 0 rppd w=1u l=1.8u",
        "* fixed word as modreg's levels: high at vcc, low 0.37 V under it, through its load resistance",
    ]
    pins = []
    for bit in range(4):
        on = (DIVIDER_WORD >> bit) & 1
        positive, negative = ("pl", "pll") if on else ("pll", "pl")
        pins += [f"w{bit}p", f"w{bit}n"]
        lines += [f"xrw{bit}p {positive} w{bit}p 0 rppd w=1u l=3.6u", f"xrw{bit}n {negative} w{bit}n 0 rppd w=1u l=3.6u"]
    lines += [
        "vpll pll 0 {vcc - 0.37}",
        f"xdiv ckp ckn {' '.join(pins)} divp divn i_div vcc 0 divchain",
        "xcnv divp divn div_clk i_cnvd vcc vdd 0 c2cmos",
        "* the detector's input and wire",
        "xcl div_clk 0 cparasitic c=20f",
        "* trtol=1 and rshunt as in the divider bench: the default lets a step run over a CML edge",
        ".options method=trap trtol=1 rshunt=1e10",
        ".control",
        "set num_threads=1",
        f"tran {DIVIDER_STEP:.4g} {DIVIDER_NS}n 0 {DIVIDER_STEP:.4g}",
        "wrdata divider.txt v(ckp) v(ckn) v(divp) v(divn) v(div_clk)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_divider(folder, header, netlist, vdd, vcc):
    """Delay from the chain's last clock crossing to div_clk at vdd/2, and the count check."""
    _simulate(folder, "fit_divider", divider_deck(header, netlist, vdd, vcc))
    data = read_wrdata(folder / "divider.txt", ["ckp", "ckn", "divp", "divn", "div_clk"])
    time = data["time"]
    clock = data["ckp"] - data["ckn"]
    clock_edges = np.sort(np.concatenate((crossings(time, clock, 0.0, "rising"), crossings(time, clock, 0.0, "falling"))))
    rising_clock = crossings(time, clock, 0.0, "rising")
    output = crossings(time, data["divp"] - data["divn"], 0.0, "rising")
    div_clk = crossings(time, data["div_clk"], vdd / 2, "rising")
    if div_clk.size < 4:
        raise SimulationOutputError(f"div_clk rose {div_clk.size} times in {DIVIDER_NS} ns; the chain did not divide")
    counts = [int(np.sum((rising_clock > a) & (rising_clock <= b))) for a, b in zip(div_clk[-3:-1], div_clk[-2:])]
    if any(count != 16 + DIVIDER_WORD for count in counts):
        raise SimulationOutputError(f"divider counted {counts} for modulus {16 + DIVIDER_WORD}")
    last = div_clk[-1]
    chain_out = output[output < last][-1]
    clock_in = clock_edges[clock_edges < chain_out][-1]
    return float(last - clock_in), float(last - chain_out)


def _temperature_fit(temps, freqs, temp_c):
    """(a1, a2) of f(T) / f(temp_c) - 1 = a1 dT + a2 dT^2, through the three points."""
    temps = np.asarray(temps, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    at_corner = np.interp(temp_c, temps, freqs) if temp_c not in temps else freqs[list(temps).index(temp_c)]
    a2, a1, _ = np.polyfit(temps - temp_c, freqs / at_corner - 1, 2)
    return float(a1), float(a2)


def measure_fit(environment):
    """Every measurement at the corner of `environment` (the sign-off variables); returns a Fit."""
    folder = Path(environment["SIGNOFF_DIR"])
    header = environment["SIGNOFF_HEADER"]
    netlist = environment["SIGNOFF_NETLIST"]
    vdd = float(environment["SIGNOFF_VDD"])
    vcc = float(environment["SIGNOFF_VCC"])
    temp_c = float(environment["SIGNOFF_TEMP"])
    corner = environment.get("SIGNOFF_CORNER", "")
    spiceinit = folder / ".spiceinit"
    shutil.copy(Path(environment["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", spiceinit)
    with open(spiceinit, "a") as handle:
        handle.write("\nset num_threads=1\n")

    def ring(name, runs):
        return _ring_run(folder, header, netlist, vdd, name, runs)

    halves = [[(f"m{code:02d}", code, FINE_MID, 0.0, temp_c) for code in codes]
              for codes in (range(0, BANDS, 2), range(1, BANDS, 2))]
    # at most two ngspice at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        first = [pool.submit(ring, f"fit_ring_{index}", runs) for index, runs in enumerate(halves)]
        pump = pool.submit(measure_pump, folder, header, netlist, vdd)
        divider = pool.submit(measure_divider, folder, header, netlist, vdd, vcc)
        table = {}
        for future in first:
            table.update(future.result())
        band_hz = np.array([table[f"m{code:02d}"][0] for code in range(BANDS)])
        vmid = float(np.mean([table[f"m{code:02d}"][2] for code in range(BANDS)]))
        nearest = np.argsort(np.abs(band_hz - TARGET_HZ))[:GAIN_CODES]
        near = int(nearest[0])
        gain_runs = [(f"g{code:02d}", int(code), FINE_MID, GAIN_STEP_V, temp_c) for code in sorted(nearest)]
        other = [(f"fine{FINE_OTHER}", near, FINE_OTHER, 0.0, temp_c)]
        other += [(f"t{index}", near, FINE_MID, 0.0, temp) for index, temp in enumerate(TEMPERATURES)
                  if temp != temp_c]
        second = [pool.submit(ring, "fit_gain", gain_runs), pool.submit(ring, "fit_other", other)]
        gains = second[0].result()
        others = second[1].result()
        icp_up, icp_down, reset_s, _ = pump.result()
        chain_delay, converter_delay = divider.result()

    # gain in the measured codes; elsewhere scaled as f^2 from the nearest measured code,
    # since the bands differ by capacitance and df/dC goes as f^2
    measured = {}
    for code in sorted(nearest):
        f_low, v_low, _ = gains[f"g{code:02d}"]
        f_mid, v_mid, _ = table[f"m{code:02d}"]
        measured[int(code)] = (f_mid - f_low) / (v_mid - v_low)
    gain = np.empty(BANDS)
    for code in range(BANDS):
        source = min(measured, key=lambda known: abs(known - code))
        gain[code] = measured[source] * (band_hz[code] / band_hz[source]) ** 2
    fine_step = (others[f"fine{FINE_OTHER}"][0] / band_hz[near]) ** (1 / (FINE_OTHER - FINE_MID)) - 1
    temp_freq = {temp_c: band_hz[near]}
    for index, temp in enumerate(TEMPERATURES):
        if temp != temp_c:
            temp_freq[temp] = others[f"t{index}"][0]
    temps = sorted(temp_freq)
    temp_coeff = _temperature_fit(temps, [temp_freq[t] for t in temps], temp_c)

    return Fit(
        corner=corner,
        temp_c=temp_c,
        vdd=vdd,
        band_hz=[float(value) for value in band_hz],
        gain_hz_per_v=[float(value) for value in gain],
        vmid=vmid,
        fine_step=float(fine_step),
        temp_coeff=temp_coeff,
        icp_up=float(icp_up),
        icp_down=float(icp_down),
        reset_s=reset_s,
        divider_delay_s=chain_delay + converter_delay,
        source=f"measured at {corner} on the block schematics",
        notes={"gain_codes": [int(code) for code in sorted(nearest)],
               "temp_hz": {str(t): float(temp_freq[t]) for t in temps},
               "chain_delay_s": chain_delay, "converter_delay_s": converter_delay},
    )
