"""pump_check: pump mismatch, dead zone, dump recovery, detector at 250 MHz, window thresholds, vmid and power."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sscg import crossing  # noqa: E402
from sscg.power import mean_power_mw  # noqa: E402
from sscg.pump import (cycle_charges, dead_zone, mismatch_pct, net_widths,  # noqa: E402
                       recovery_time, settle_time, threshold)
from sscg.spiceio import SimulationOutputError, read_values, read_wrdata  # noqa: E402

CONTROL_VOLTS = [0.35, 0.575, 0.80]
ERRORS_PS = [2, 5, 10, 20, 50]
REFERENCE_HZ = 125e6
FAST_HZ = 250e6
FAST_ERROR_PS = 400
EDGE = 50e-12
RECOVERY_ERROR = 5e-9
RECOVERY_CYCLES = 5
RECOVERY_TOLERANCE = 5e-3
HOLD = 20e-9
BIAS_PINS = ["i_ring", "i_div", "i_mod", "i_psc", "i_buf", "i_cnvd", "i_cnvm", "i_cp", "i_win"]


def bias_lines(netlist):
    """The pump's and comparators' 50 uA: the bias block when the netlist holds it, else kit resistors."""
    if ".subckt bias " in Path(netlist).read_text().lower():
        lines = [f"xbias vddb {' '.join(BIAS_PINS)} vcc vddb 0 bias",
                 "* the other outputs into resistors at about 0.5 V"]
        lines += [f"xrl_{pin} {pin} 0 0 rppd w=1u l=38u" for pin in BIAS_PINS if pin not in ("i_cp", "i_win")]
        return lines
    # 50 uA at tt into a diode near 0.6 V: (2.5 - 0.6) V / 38 kOhm
    return ["xrcp vcc i_cp 0 rppd w=1u l=145u", "xrwin vcc i_win 0 rppd w=1u l=145u"]


def supplies(netlist, ripple=0.0):
    """The rails and the bias; `ripple` puts a sine at the reference frequency on the whole 1.2 V rail."""
    rail = f"sin({{vdd}} {ripple:g} {REFERENCE_HZ:g})" if ripple else "{vdd}"
    return [f"vdd vdd 0 {rail}", f"vddb vddb 0 {rail}", "vcc vcc 0 {vcc}", f"ven en 0 {rail}",
            *bias_lines(netlist)]


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log_path = folder / f"{name}.log"
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    log_text = log_path.read_text(errors="replace")
    if result.returncode != 0 or "error" in log_text.lower().replace("reltol", ""):
        raise SimulationOutputError(f"ngspice failed on {path.name}; see {log_path.name}")
    return log_text


def rail_volts(header):
    """vdd of the corner, from the sign-off environment or the header's .param line."""
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.]+)", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationOutputError(f"{header} sets no vdd")
    return float(match.group(1))


def state_lines(name, sign=""):
    """Output current of one static pump state, averaged over the second half of a held transient.

    ngspice's operating point is not to be trusted here: after a change of
    state it returned source currents that jump between solves with the same
    node voltages (70.2 and 71.4 uA for one state, 84.8 uA with KLU, and
    21 uA for the parked pump at fast against 14 pA solved again). The held
    transient gives one value with either solver.
    """
    return [f"tran {HOLD / 200:.3e} {HOLD:.3e}", f"meas tran m_{name} avg i(vout) from={HOLD / 2:.3e} to={HOLD:.3e}",
            f"let cur = {sign}m_{name}", f'echo "{name} = $&cur"']


def dc_deck(header, netlist, vdd):
    lines = ["* pump_check: pump currents, window thresholds and vmid", f".include {header}",
             f".include {netlist}", "", *supplies(netlist), "",
             "* pump with its output held, steered by static levels",
             "vup up 0 0", "vupb upb 0 0", "vdn dn 0 0", "vdnb dnb 0 0", "vout out 0 0.575",
             "xcp up upb dn dnb en out i_cp vdd 0 cp", "",
             "* comparators, with the filter's preset gate on vmid",
             "vtn vt 0 0.575", "xwin vt hi lo vmid i_win vdd 0 vwin",
             "xlpf out lpft 0 vmid vdd 0 lpf", "",
             ".control", "set num_threads=1", "op", "let vmid_op = v(vmid)", 'echo "vmid = $&vmid_op"',
             # the sweep goes first: started after the held transients it found the comparators stuck
             "dc vtn 0.3 0.9 1m", "wrdata window.txt v(hi) v(lo)", "alter vtn dc = 0.575"]
    for index, volts in enumerate(CONTROL_VOLTS):
        lines += [f"alter vout dc = {volts}",
                  f"alter vup dc = {vdd}", "alter vupb dc = 0", "alter vdn dc = 0", f"alter vdnb dc = {vdd}",
                  *state_lines(f"iup_{index}"),
                  "alter vup dc = 0", f"alter vupb dc = {vdd}", f"alter vdn dc = {vdd}", "alter vdnb dc = 0",
                  *state_lines(f"idn_{index}", "-")]
    lines += ["alter ven dc = 0", "alter vout dc = 0.575",
              f"alter vup dc = {vdd}", "alter vupb dc = 0", "alter vdn dc = 0", f"alter vdnb dc = {vdd}",
              *state_lines("parked_up"),
              "alter vup dc = 0", f"alter vupb dc = {vdd}", f"alter vdn dc = {vdd}", "alter vdnb dc = 0",
              *state_lines("parked_dn"), f"alter ven dc = {vdd}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pwl(name, node, edges, period, volts):
    """Clock source with a rising edge at each time in `edges`, high for half a period.

    An edge moved close to the next one (a long phase error) gets a shorter
    high time, so that it falls at least a quarter period before the next rise.
    """
    points = ["0 0"]
    for edge, following in zip(edges, [*edges[1:], edges[-1] + period]):
        fall = min(edge + period / 2, following - period / 4)
        if fall <= edge + 2 * EDGE:
            raise ValueError(f"clock edges at {edge:g} and {following:g} s are too close")
        points += [f"{edge:.6e} 0", f"{edge + EDGE:.6e} {volts}",
                   f"{fall:.6e} {volts}", f"{fall + EDGE:.6e} 0"]
    body = "\n".join(f"+ {point}" for point in points)
    return f"{name} {node} 0 pwl(\n{body} )"


def loop_deck(header, netlist, ref_edges, fb_edges, period, stop, vdd, output, signals, start_volts=0.575,
              steps=800, ripple=0.0):
    lines = [f"* pump_check: detector, pump and filter at {1e-6 / period:.0f} MHz", f".include {header}",
             f".include {netlist}", "", *supplies(netlist, ripple), "",
             "* clocks with 50 ps edges through 1 kOhm",
             pwl("vrs", "rs", ref_edges, period, vdd), pwl("vfs", "fs", fb_edges, period, vdd),
             "xrr rs ref 0 rppd w=1u l=3.6u", "xrf fs fb 0 rppd w=1u l=3.6u", "",
             "xpfd ref fb up upb dn dnb vdd 0 pfd",
             "xcp up upb dn dnb en pump i_cp vdd 0 cp",
             "* ammeter between pump and filter",
             "vamm pump vctrl 0",
             "xlpf vctrl vtune 0 vmid vdd 0 lpf",
             "xwin vtune hi lo vmid i_win vdd 0 vwin", "",
             f".ic v(vctrl)={start_volts} v(xlpf.z)={start_volts} v(vtune)={start_volts}",
             ".options method=trap",
             ".control", "set num_threads=1",
             f"tran {period / steps:.3e} {stop:.6e} 0 {period / steps:.3e}",
             f"wrdata {output} {' '.join(signals)}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_dc(folder, header, netlist, vdd):
    log = run(folder, "pump_dc", dc_deck(header, netlist, vdd))
    names = ["parked_up", "parked_dn"]
    names += [f"{kind}_{i}" for i in range(len(CONTROL_VOLTS)) for kind in ("iup", "idn")]
    values = read_values(log, ["vmid", *names])
    up = [values[f"iup_{i}"] for i in range(len(CONTROL_VOLTS))]
    down = [values[f"idn_{i}"] for i in range(len(CONTROL_VOLTS))]
    window = read_wrdata(folder / "window.txt", ["hi", "lo"])
    high = threshold(window["time"], window["hi"], vdd / 2, "rising")
    low = threshold(window["time"], window["lo"], vdd / 2, "falling")
    parked = max(abs(values["parked_up"]), abs(values["parked_dn"]))
    return up, down, values["vmid"], high, low, parked


def measure_dead_zone(folder, header, netlist, vdd, pump_current):
    period = 1 / REFERENCE_HZ
    start = 2e-9
    # each error of either sign sits between cycles at zero error, which give its own offset
    errors = [0.0] * 6
    for error in ERRORS_PS:
        errors += [error * 1e-12, 0.0, -error * 1e-12, 0.0]
    sweep = len(errors)
    # then one long pulse of each sign, each followed by cycles at zero error
    pulses = []
    for error in (RECOVERY_ERROR, -RECOVERY_ERROR):
        pulses.append(len(errors) + 1)
        errors += [0.0, error] + [0.0] * RECOVERY_CYCLES
    ref_edges = [start + k * period for k in range(len(errors))]
    fb_edges = [edge + error for edge, error in zip(ref_edges, errors)]
    stop = ref_edges[-1] + period
    text = loop_deck(header, netlist, ref_edges, fb_edges, period, stop, vdd, "pump_125.txt",
                     ["i(vamm)", "i(vdd)", "v(xcp.dump)", "v(vctrl)"])
    run(folder, "pump_125", text)
    data = read_wrdata(folder / "pump_125.txt", ["current", "supply", "dump", "vctrl"])
    windows = [edge - period / 4 for edge in ref_edges]
    charges = cycle_charges(data["time"], data["current"], windows, period)
    swept, net = [], []
    for index in [k for k, error in enumerate(errors[:sweep]) if error != 0]:
        offset = (charges[index - 1] + charges[index + 1]) / 2
        swept.append(errors[index])
        net.append(charges[index] - offset)
        print(f"# error {errors[index] * 1e12:+6.1f} ps: net charge {net[-1] * 1e15:+8.3f} fC")
    zone = dead_zone(swept, net, 0.0, pump_current)
    power = mean_power_mw(data["time"], [data["supply"]], [vdd], windows[4], windows[sweep - 1] + period)

    # recovery from the later of the pulse's two edges, against the dump's offset in the cycle before
    recoveries = []
    for index in pulses:
        first = min(ref_edges[index], fb_edges[index])
        later = max(ref_edges[index], fb_edges[index])
        quiet = (first - period / 2, first - 0.1e-9)
        stop = ref_edges[index] + RECOVERY_CYCLES * period
        recovery = recovery_time(data["time"], data["dump"], data["vctrl"], quiet, later, stop, RECOVERY_TOLERANCE)
        shown = data["dump"] - data["vctrl"]
        inside = (data["time"] >= first) & (data["time"] < later + period)
        print(f"# pulse {errors[index] * 1e9:+.0f} ns: dump moves {1e3 * (shown[inside].max() - shown[inside].min()):.1f}"
              f" mV, back within {RECOVERY_TOLERANCE * 1e3:.0f} mV after {recovery * 1e9:.2f} ns")
        recoveries.append(recovery)
    return zone, power, max(recoveries)


def measure_fast(folder, header, netlist, vdd):
    period = 1 / FAST_HZ
    start = 2e-9
    cycles = 24
    errors = [FAST_ERROR_PS * 1e-12] * (cycles // 2) + [-FAST_ERROR_PS * 1e-12] * (cycles // 2)
    ref_edges = [start + k * period for k in range(cycles)]
    fb_edges = [edge + error for edge, error in zip(ref_edges, errors)]
    stop = ref_edges[-1] + period
    text = loop_deck(header, netlist, ref_edges, fb_edges, period, stop, vdd, "pump_250.txt",
                     ["v(up)", "v(dn)", "v(upb)", "v(dnb)"], steps=400)
    run(folder, "pump_250", text)
    data = read_wrdata(folder / "pump_250.txt", ["up", "dn", "upb", "dnb"])
    level = vdd / 2
    edges = [min(r, f) for r, f in zip(ref_edges, fb_edges)]
    widths = net_widths(data["time"], data["up"], data["dn"], level, edges, period)
    complements = net_widths(data["time"], vdd - data["upb"], vdd - data["dnb"], level, edges, period)
    good = True
    # the flops power up in either state and need two cycles to clear it, and the sign change gets one
    for index in [k for k in range(cycles) if k not in (0, 1, 2, cycles // 2)]:
        for width in (widths[index], complements[index]):
            if width is None or abs(width - errors[index]) > 0.4 * abs(errors[index]):
                good = False
    shown = " ".join("miss" if w is None else f"{w * 1e12:.0f}" for w in widths)
    print(f"# 250 MHz up-down widths (ps): {shown}")
    return int(good)


def measure_preset(folder, header, netlist, vdd):
    """Time for the preset gate to bring the filter from 0 V to within 1 % of vmid."""
    start = 100e-9
    lines = ["* pump_check: filter preset from 0 V", f".include {header}", f".include {netlist}", "",
             *supplies(netlist), "",
             f"vpr pr 0 pwl(0 0 {start:.3e} 0 {start + EDGE:.3e} {vdd})",
             "xlpf vctrl vtune pr vmid vdd 0 lpf",
             "xwin vtune hi lo vmid i_win vdd 0 vwin", "",
             ".ic v(vctrl)=0 v(xlpf.z)=0 v(vtune)=0",
             ".control", "set num_threads=1", "tran 5n 12u", "wrdata pump_preset.txt v(xlpf.z) v(vmid)",
             ".endc", ".end"]
    run(folder, "pump_preset", "\n".join(lines) + "\n")
    data = read_wrdata(folder / "pump_preset.txt", ["zero", "vmid"])
    target = float(data["vmid"][-1])
    return settle_time(data["time"], data["zero"], target, 0.01 * target, start)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    crossing.enter()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")

    vdd = rail_volts(header)
    up, down, vmid, high, low, parked = measure_dc(folder, header, netlist, vdd)
    for volts, current_up, current_down in zip(CONTROL_VOLTS, up, down):
        print(f"# vctrl {volts:.3f} V: Iup {current_up * 1e6:.2f} uA, Idn {current_down * 1e6:.2f} uA")
    middle = CONTROL_VOLTS.index(0.575)
    pump_current = (up[middle] + down[middle]) / 2
    print(f"mismatch_pct = {mismatch_pct(up, down):.3f}")
    print(f"icp_ua = {pump_current * 1e6:.2f}")
    print(f"parked_na = {parked * 1e9:.3f}")

    zone, power, recovery = measure_dead_zone(folder, header, netlist, vdd, pump_current)
    print(f"dead_zone_ps = {zone * 1e12:g}")
    print(f"dump_recovery_ns = {recovery * 1e9:.3f}")
    print(f"pfd_fmax_ok = {measure_fast(folder, header, netlist, vdd)}")
    print(f"vwin_hi_v = {high:.4f}")
    print(f"vwin_lo_v = {low:.4f}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"preset_us = {measure_preset(folder, header, netlist, vdd) * 1e6:.3f}")
    print(f"power_mw = {power:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice cpu {usage.ru_utime + usage.ru_stime:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (SimulationOutputError, KeyError, OSError, ValueError) as error:
        print(f"pump_check failed: {error}", file=sys.stderr)
        sys.exit(1)
