"""Short block benches at the run's corner that give the model's parameters."""

import dataclasses
import os
import re
import resource
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model.fit import BANDS, FINE_MID, FREF, TARGET_HZ, Fit
from sscg.benchparts import bias_lines, tap_followers
from sscg.lockcheck import filter_capacitors
from sscg.pump import cycle_charges, pulses
from sscg.ringfreq import read_frequency
from sscg.settle import core_subckt
from sscg.spiceio import SimulationOutputError, read_wrdata
from sscg.timing import crossings

ROOT = Path(__file__).resolve().parent.parent

# ring: every code at vmid, then the tuning curve at these levels of vtune and at vmid
# in each band that band search keeps at -40 C, the corner's temperature and 125 C. On a
# sweep of band 16 at tt 25 mV apart, a spline through these levels gave 617.1 MHz/V at
# the lock point, one through every level of the sweep 618.1, and pump_spur 617.8.
CURVE_LEVELS = (0.35, 0.40, 0.45, 0.50, 0.65, 0.70, 0.75, 0.80)
# a level this close to vmid gives way to it, so that no two points crowd the spline
LEVEL_GAP_V = 0.025
# A curve run reads its frequency over its last 8 of 12 periods: over 3 periods the
# cycle-to-cycle scatter of about 0.5 MHz left some 30 MHz/V of noise in the local gain.
CURVE_CYCLES = 12.0
CURVE_MEASURED = 8
# measured vtune of one level may differ between bands by no more than this
LEVEL_SPREAD_V = 1e-3
FINE_OTHER = 20
TEMPERATURES = (-40.0, 27.0, 125.0)
STEPS_PER_CYCLE = 50
CYCLES = 7.0
# The kicked ring is within 0.01 % of its frequency from its third cycle on. Trap at 50
# steps a cycle reads the frequency about 0.2 % lower than at 150, so every run that a
# curve or a ratio compares takes its step from a period within a few percent of its own.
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

# ngspice runs at a time: one, so that a CI run of signoff with -j 7 keeps to its
# cores; MODEL_JOBS=2 runs two side by side when the machine is otherwise idle
JOBS = int(os.environ.get("MODEL_JOBS", "1"))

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


def ring_deck(runs, header, netlist, vdd, period=None, cycles=CYCLES, measured=MEASURED):
    """Ring, bias and window block; runs is a list of (name, coarse, fine, vtune offset from vmid, temperature).

    Every run lasts `cycles` periods and takes its step from the period of
    the run before it, over its last `measured` periods. The first takes it
    from `period` when the ring's period is known, else from a guess of
    9 GHz with the stop at 3 GHz.
    """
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
        f"set step = {(period or FIRST_STEP) / STEPS_PER_CYCLE:.4g}",
        f"set stop = {cycles * (period or FIRST_STOP):.4g}",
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
            f"wrdata {name}.txt v(p1) v(n1) v(vtune) v(vmid) v(xwin.vl) v(i_win)",
            "meas tran early when v(p1)=v(n1) rise=2",
            f"meas tran late when v(p1)=v(n1) rise={2 + measured}",
            f"let next_step = (late - early) / {measured} / {STEPS_PER_CYCLE}",
            f"let next_stop = (late - early) / {measured} * {cycles}",
            "set step = $&next_step",
            "set stop = $&next_stop",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _ring_run(folder, header, netlist, vdd, name, runs, period=None, cycles=CYCLES, measured=MEASURED):
    for run_name, *_ in runs:
        (folder / f"{run_name}.txt").unlink(missing_ok=True)
    _simulate(folder, name, ring_deck(runs, header, netlist, vdd, period, cycles, measured))
    result = {}
    for run_name, *_ in runs:
        names = ["p1", "n1", "vtune", "vmid", "window_low", "window_high"]
        data = read_wrdata(folder / f"{run_name}.txt", names)
        result[run_name] = (read_frequency(folder / f"{run_name}.txt", names, measured),
                            *(float(data[name][-1]) for name in names[2:]))
    return result


def _pwl(name, node, edges, period, volts):
    points = ["0 0"]
    for edge in edges:
        fall = edge + period / 2
        points += [f"{edge:.6e} 0", f"{edge + EDGE:.6e} {volts}", f"{fall:.6e} {volts}", f"{fall + EDGE:.6e} 0"]
    body = "\n".join(f"+ {point}" for point in points)
    return f"{name} {node} 0 pwl(\n{body} )"


def pump_deck(header, netlist, vdd, ref_edges, fb_edges, stop, top_text, capacitors):
    """The top's own bias, pfd, cp, lpf and vwin, as wired there; the filter's charge from its capacitors."""
    period = 1 / FREF
    probes = [f"@c.xcore.xlpf.{name}.c1[i]" for name in capacitors]
    lines = [
        "* model fit: detector and pump charge against phase offset, on the top's own instances",
        f".include {header}",
        f".include {netlist}",
        *_includes(netlist, ("bias", "vwin", "lpf", "pfd", "cp")),
        "vdd vdd 0 {vdd}",
        "vcc vcc 0 {vcc}",
        *core_subckt(top_text),
        "* clocks with 50 ps edges through 1 kOhm",
        _pwl("vrs", "rs", ref_edges, period, vdd),
        _pwl("vfs", "fs", fb_edges, period, vdd),
        "xrr rs ref 0 rppd w=1u l=3.6u",
        "xrf fs fb 0 rppd w=1u l=3.6u",
        "* enables from vdd and the preset off, each through a kit resistor",
        "xrbe vdd bias_en 0 rppd w=0.5u l=2u",
        "xrcp vdd cp_en 0 rppd w=0.5u l=2u",
        "xrpre 0 preset 0 rppd w=0.5u l=2u",
        "xcore ref fb bias_en cp_en preset hi lo vtune vcc vdd 0 settle_core",
        "xchi hi 0 cparasitic c=5f",
        "xclo lo 0 cparasitic c=5f",
        ".ic v(xcore.vctrl)=0.575 v(xcore.xlpf.z)=0.575 v(vtune)=0.575",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        f"save v(xcore.up) v(xcore.dn) v(xcore.vmid) {' '.join(probes)}",
        f"tran {period / 800:.3e} {stop:.6e} 0 {period / 800:.3e}",
        f"wrdata pump.txt v(xcore.up) v(xcore.dn) v(xcore.vmid) {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pump_gains(charges, errors, probe_error=PROBE_ERROR):
    """Up and down gain (A) from the charge of the late and early probe cycles against their neighbours.

    A late divider edge must add charge and an early one remove it, so a pump
    wired the wrong way round gives two negative gains.
    """
    charges = np.asarray(charges, dtype=float)
    errors = list(errors)
    if charges.size != len(errors) or not np.all(np.isfinite(charges)):
        raise SimulationOutputError("one finite charge a cycle is needed")
    late, early = errors.index(probe_error), errors.index(-probe_error)
    if not (0 < late < len(errors) - 1 and 0 < early < len(errors) - 1):
        raise SimulationOutputError("each probe cycle needs a zero-error cycle on either side")
    zero_late = (charges[late - 1] + charges[late + 1]) / 2
    zero_early = (charges[early - 1] + charges[early + 1]) / 2
    return (charges[late] - zero_late) / probe_error, (zero_early - charges[early]) / probe_error


def measure_pump(folder, header, netlist, vdd, top_text=None):
    """Up and down gain (A) from the charge of a late and an early edge, and the reset pulse width."""
    period = 1 / FREF
    start = 2e-9
    errors = [0.0] * 8 + [PROBE_ERROR, 0.0, 0.0, -PROBE_ERROR, 0.0, 0.0]
    ref_edges = [start + k * period for k in range(len(errors))]
    fb_edges = [edge + error for edge, error in zip(ref_edges, errors)]
    stop = ref_edges[-1] + period
    top_text = (ROOT / "spice" / "sscg_top.sp").read_text() if top_text is None else top_text
    capacitors = filter_capacitors(_lpf_text(netlist))
    probes = [f"c{index}" for index in range(len(capacitors))]
    _simulate(folder, "fit_pump", pump_deck(header, netlist, vdd, ref_edges, fb_edges, stop, top_text, capacitors))
    data = read_wrdata(folder / "pump.txt", ["up", "dn", "vmid", *probes])
    current = np.sum([data[name] for name in probes], axis=0)
    windows = [edge - period / 4 for edge in ref_edges]
    charges = cycle_charges(data["time"], current, windows, period)
    icp_up, icp_down = pump_gains(charges, errors)
    late = errors.index(PROBE_ERROR)
    # reset pulse: the detector's up and down pulses in the zero-error cycles before the probe
    widths = []
    for signal in ("up", "dn"):
        for rise, fall in pulses(data["time"], data[signal], vdd / 2):
            if ref_edges[4] - period / 4 <= rise < ref_edges[late] - period / 4:
                widths.append(fall - rise)
    if len(widths) < 4:
        raise SimulationOutputError(f"{len(widths)} detector pulses at zero error; expected 8")
    return icp_up, icp_down, float(np.median(widths)), float(data["vmid"][-1])


def _lpf_text(netlist):
    """The netlist that holds the filter: the run's own, else spice/lpf.sp."""
    text = Path(netlist).read_text()
    if re.search(r"^\.subckt\s+lpf\s", text, re.MULTILINE | re.IGNORECASE):
        return text
    return (ROOT / "spice" / "lpf.sp").read_text()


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
        ".options method=trap trtol=1 rshunt=1e10 klu",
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


def tuning_curves(levels, vmid):
    """Common vtune levels and each band's frequencies from the curve runs.

    `levels` maps band to {offset from vmid: (frequency, measured vtune)},
    one of them 0 (vmid). The measured vtune of one offset
    must agree between bands within LEVEL_SPREAD_V.
    """
    if not levels:
        raise SimulationOutputError("no tuning curve was measured")
    offsets = sorted({offset for runs in levels.values() for offset in runs})
    tune_v, tune_hz = [], {}
    for offset in offsets:
        measured = [runs[offset][1] for runs in levels.values() if offset in runs]
        if len(measured) != len(levels):
            raise SimulationOutputError(f"offset {offset:+.3f} V is missing in a band")
        if max(measured) - min(measured) > LEVEL_SPREAD_V:
            raise SimulationOutputError(f"vtune at offset {offset:+.3f} V spreads by "
                                        f"{(max(measured) - min(measured)) * 1e3:.2f} mV between bands")
        tune_v.append(float(np.mean(measured)))
    for band, runs in levels.items():
        tune_hz[str(band)] = [float(runs[offset][0]) for offset in offsets]
    if not tune_v[0] < vmid < tune_v[-1]:
        raise SimulationOutputError(f"the curve's levels {tune_v[0]:.3f} to {tune_v[-1]:.3f} V miss vmid {vmid:.3f} V")
    return tune_v, tune_hz


def band_gains(band_hz, fit):
    """Gain at vmid in every band: the curve's slope where measured, else the nearest curve's scaled as f^2.

    The bands differ by capacitance, and df/dC goes as f^2.
    """
    gains = []
    for band in range(BANDS):
        source = fit.shape_band(band)
        gains.append(fit.curve_slope(source) * (band_hz[band] / band_hz[source]) ** 2)
    return gains


def bands_used(band_hz, temp_coeff, temp_c, temps, target_hz=TARGET_HZ):
    """The band nearest the target at vmid at each temperature, as band search keeps it there."""
    band_hz = np.asarray(band_hz, dtype=float)
    a1, a2 = temp_coeff
    used = set()
    for temp in temps:
        delta = temp - temp_c
        used.add(int(np.argmin(np.abs(band_hz * (1 + a1 * delta + a2 * delta * delta) - target_hz))))
    return sorted(used)


def curve_offsets(vmid, levels=CURVE_LEVELS):
    """Offsets from vmid of the curve's runs: every level, and vmid in place of a level next to it."""
    if not levels[0] < vmid < levels[-1]:
        raise SimulationOutputError(f"vmid {vmid:.4f} V lies outside the curve's levels")
    return sorted([round(level - vmid, 6) for level in levels if abs(level - vmid) >= LEVEL_GAP_V] + [0.0])


def _curve_runs(band, temp_c, vmid):
    return [(f"v{band:02d}_{index}", band, FINE_MID, offset, temp_c)
            for index, offset in enumerate(curve_offsets(vmid))]


def extracted_cells(netlist):
    """Cells that the sign-off netlist carries from an extracted layout.

    Sign-off opens the netlist with comment lines, one a cell, and marks an
    extracted one as "* NAME, extracted by TOOL".
    """
    path = Path(netlist)
    if not path.is_file():
        raise SimulationOutputError(f"{path}: the cells' netlist is missing")
    cells = []
    for line in path.read_text().splitlines():
        if not line.startswith("*"):
            if line.strip():
                break
            continue
        name, _, rest = line[1:].strip().partition(",")
        if rest.strip().startswith("extracted by"):
            cells.append(name.strip())
    return cells


def fit_source(netlist):
    """What the fit was measured on, for its printed source line."""
    extracted = extracted_cells(netlist)
    if not extracted:
        return "the block schematics"
    return f"the block schematics with the extracted layout of {', '.join(extracted)}"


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

    def ring(name, runs, period=None, cycles=CYCLES, measured=MEASURED):
        return _ring_run(folder, header, netlist, vdd, name, runs, period, cycles, measured)

    def curves(pool, bands):
        """Each band's curve runs, split in two decks so that two ngspice can share them."""
        jobs = []
        for band in bands:
            runs = _curve_runs(band, temp_c, vmid)
            half = len(runs) // 2
            period = 1 / band_hz[band]
            jobs += [pool.submit(ring, f"fit_curve_{band:02d}{part}", chunk, period, CURVE_CYCLES, CURVE_MEASURED)
                     for part, chunk in (("a", runs[:half]), ("b", runs[half:]))]
        found = {}
        for job in jobs:
            found.update(job.result())
        return {band: {offset: found[name][:2] for name, _, _, offset, _ in _curve_runs(band, temp_c, vmid)}
                for band in bands}

    halves = [[(f"m{code:02d}", code, FINE_MID, 0.0, temp_c) for code in codes]
              for codes in (range(0, BANDS, 2), range(1, BANDS, 2))]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        first = [pool.submit(ring, f"fit_ring_{index}", runs) for index, runs in enumerate(halves)]
        pump = pool.submit(measure_pump, folder, header, netlist, vdd)
        divider = pool.submit(measure_divider, folder, header, netlist, vdd, vcc)
        table = {}
        for future in first:
            table.update(future.result())
        band_hz = np.array([table[f"m{code:02d}"][0] for code in range(BANDS)])
        vmid = float(np.mean([table[f"m{code:02d}"][2] for code in range(BANDS)]))
        # the window comparators' thresholds: the ladder's levels either side of vmid
        window = [float(np.mean([table[f"m{code:02d}"][index] for code in range(BANDS)])) for index in (3, 4)]
        near = int(np.argmin(np.abs(band_hz - TARGET_HZ)))

        # the band nearest the target first, beside the fine step and the temperatures, which
        # are taken against a run of their own deck at the corner's temperature
        other = [("reference", near, FINE_MID, 0.0, temp_c), (f"fine{FINE_OTHER}", near, FINE_OTHER, 0.0, temp_c)]
        other += [(f"t{index}", near, FINE_MID, 0.0, temp) for index, temp in enumerate(TEMPERATURES)
                  if temp != temp_c]
        others_job = pool.submit(ring, "fit_other", other, 1 / band_hz[near])
        levels = curves(pool, [near])
        others = others_job.result()
        reference = others["reference"][0]
        temp_freq = {temp_c: band_hz[near]}
        for index, temp in enumerate(TEMPERATURES):
            if temp != temp_c:
                temp_freq[temp] = others[f"t{index}"][0] * band_hz[near] / reference
        temps = sorted(temp_freq)
        temp_coeff = _temperature_fit(temps, [temp_freq[t] for t in temps], temp_c)

        # then the bands that band search keeps at the ends of the temperature range
        used = bands_used(band_hz, temp_coeff, temp_c, temps)
        levels.update(curves(pool, [band for band in used if band != near]))
        icp_up, icp_down, reset_s, _ = pump.result()
        chain_delay, converter_delay = divider.result()

    tune_v, tune_hz = tuning_curves(levels, vmid)
    fine_step = (others[f"fine{FINE_OTHER}"][0] / reference) ** (1 / (FINE_OTHER - FINE_MID)) - 1

    fit = Fit(
        corner=corner,
        temp_c=temp_c,
        vdd=vdd,
        band_hz=[float(value) for value in band_hz],
        gain_hz_per_v=[1.0] * BANDS,
        vmid=vmid,
        fine_step=float(fine_step),
        temp_coeff=temp_coeff,
        icp_up=float(icp_up),
        icp_down=float(icp_down),
        reset_s=reset_s,
        divider_delay_s=chain_delay + converter_delay,
        vwin_lo=window[0],
        vwin_hi=window[1],
        source=f"measured at {corner} on {fit_source(netlist)}",
        notes={"curve_bands": sorted(levels),
               "temp_hz": {str(t): float(temp_freq[t]) for t in temps},
               "chain_delay_s": chain_delay, "converter_delay_s": converter_delay},
        tune_v=tune_v,
        tune_hz=tune_hz,
    )
    return dataclasses.replace(fit, gain_hz_per_v=band_gains(fit.band_hz, fit))
