"""bias_check: output current, supply rejection, compliance, off current, start-up and power of bias."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sscg import crossing  # noqa: E402
from sscg.bias_measure import (compliance_pct, dc_slope_pct_per_v, psr_pct_per_v,  # noqa: E402
                               settle_time, startup_passed)
from sscg.spiceio import SimulationOutputError, read_values, read_wrdata  # noqa: E402

PINS = ["i_ring", "i_div", "i_mod", "i_psc", "i_buf", "i_cnvd", "i_cnvm", "i_cp", "i_win"]
LOW_RAIL_PINS = ["i_cp", "i_win"]
RING_PIN_VOLTS = 0.8
SETTLE_TOLERANCE = 0.02
STARTUP_OFF_VOLTS = 0.2

# supply orders: (name, vcc ramp start, vdd and en ramp start)
SLOW_ORDERS = [("vdd_first", 2e-6, 0.0), ("vcc_first", 0.0, 2e-6), ("together", 0.0, 0.0)]
FAST_ORDERS = [("vdd_first", 50e-9, 0.0), ("vcc_first", 0.0, 50e-9), ("together", 0.0, 0.0)]

# 1 us ramps, timed from the start of the last one
SLOW = {"ramp": 1e-6, "stop": 8e-6, "step": "1n", "ceiling": "2n", "limit": 5e-6}

# power-on of the whole chip: 2 ns ramps, timed from the end of the last one.
# With a 1 ns ceiling, three of five dice stopped on "timestep too small" at the
# fast corner 13 ns after vcc came up behind en.
FAST = {"ramp": 2e-9, "stop": 2e-6, "step": "0.2n", "ceiling": "0.5n", "limit": 150e-9}


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationOutputError(f"environment lacks {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def vcc_volts(header):
    """vcc of the corner, from the sign-off environment or the header's .param line."""
    if os.environ.get("SIGNOFF_VCC"):
        return float(os.environ["SIGNOFF_VCC"])
    for line in Path(header).read_text().splitlines():
        words = line.lower().replace("=", " ").split()
        if len(words) == 3 and words[:2] == [".param", "vcc"]:
            return float(words[2])
    raise SimulationOutputError(f"{header}: no vcc parameter")


def loads():
    """Each output into its next stage's input: a diode-connected npn, or an lv nmos on the 1.2 V blocks.

    A 0 V source in series reads each current. i_ring goes to a fixed 0.8 V instead.
    """
    lines = [f"vring ring 0 {RING_PIN_VOLTS}"]
    for node in PINS[1:]:
        lines.append(f"vm_{node} {node} d_{node} 0")
        if node in LOW_RAIL_PINS:
            lines.append(f"xl_{node} d_{node} d_{node} 0 0 sg13_lv_nmos w=2u l=1u ng=1 "
                         "as=0.68p ad=0.68p ps=4.68u pd=4.68u")
        else:
            lines.append(f"xl_{node} d_{node} d_{node} 0 0 npn13G2 Nx=1")
    return lines


def instance():
    return f"xbias en ring {' '.join(PINS[1:])} vcc vdd 0 bias"


def static_deck(header, netlist, vcc):
    ammeters = [f"vm_{pin}" for pin in PINS[1:]]
    off_lines = [f'echo "off_{pin} = $&i({meter})"' for pin, meter in zip(PINS[1:], ammeters)]
    return "\n".join([
        "* bias_check static: operating point, supply rejection, compliance, off current",
        f".include {header}",
        f".include {netlist}",
        "vcc vcc 0 {vcc} ac 1",
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        instance(),
        *loads(),
        ".control",
        "set num_threads=1",
        "op",
        'echo "i_dc = $&i(vring)"',
        'echo "i_win_dc = $&i(vm_i_win)"',
        "let power = -(i(vcc)*v(vcc) + i(vdd)*v(vdd))",
        'echo "power_w = $&power"',
        # Small-signal .ac with 1 V on vcc: the ripple current is then dI per volt, and the
        # sweep ends at 10 MHz, so its last point is the figure and its maximum the worst below.
        "ac dec 10 10 10e6",
        "let ripple = abs(i(vring))",
        "let ripple_last = ripple[length(ripple)-1]",
        "let ripple_max = vecmax(ripple)",
        'echo "ripple_10mhz = $&ripple_last"',
        'echo "ripple_max = $&ripple_max"',
        "let win_ripple = abs(i(vm_i_win))",
        "let win_ripple_last = win_ripple[length(win_ripple)-1]",
        "let win_ripple_max = vecmax(win_ripple)",
        'echo "win_ripple_10mhz = $&win_ripple_last"',
        'echo "win_ripple_max = $&win_ripple_max"',
        # i_win over the vcc tolerance, for the window levels made from it
        f"dc vcc {0.95 * vcc:.4f} {1.05 * vcc:.4f} {0.05 * vcc:.4f}",
        "let win_low = i(vm_i_win)[0]",
        "let win_high = i(vm_i_win)[2]",
        'echo "win_low = $&win_low"',
        'echo "win_high = $&win_high"',
        f"dc vring 0.4 {vcc - 0.7:.4f} 0.05",
        "let swept = i(vring)",
        "let swept_min = vecmin(swept)",
        "let swept_max = vecmax(swept)",
        'echo "swept_min = $&swept_min"',
        'echo "swept_max = $&swept_max"',
        "alter ven dc=0",
        "op",
        'echo "off_i_ring = $&i(vring)"',
        *off_lines,
        ".endc",
        ".end",
        "",
    ])


def startup_deck(header, netlist, order, timing):
    """One die and one supply order; the operating point first gives this die's own current."""
    name, vcc_start, vdd_start = order
    ramp = timing["ramp"]
    return "\n".join([
        f"* bias_check start-up, {name}",
        f".include {header}",
        f".include {netlist}",
        f"vcc vcc 0 dc {{vcc}} pwl({ramp_points(vcc_start, ramp, '{vcc}')})",
        f"vdd vdd 0 dc {{vdd}} pwl({ramp_points(vdd_start, ramp, '{vdd}')})",
        f"ven en 0 dc {{vdd}} pwl({ramp_points(vdd_start, ramp, '{vdd}')})",
        instance(),
        *loads(),
        ".control",
        "set num_threads=1",
        "op",
        'echo "i_own = $&i(vring)"',
        f"tran {timing['step']} {timing['stop']} 0 {timing['ceiling']}",
        f"wrdata {name}.dat i(vring) v(xbias.su)",
        ".endc",
        ".end",
        "",
    ])


def ramp_points(start, ramp, level):
    if start > 0:
        return f"0 0 {start} 0 {start + ramp} {level}"
    return f"0 0 {ramp} {level}"


def startup_case(folder, header, netlist, order, timing, label):
    """Start-up time of one supply order, from the end (2 ns ramps) or start (1 us) of the last ramp."""
    name, vcc_start, vdd_start = order
    log = run(folder, f"{label}_{name}", startup_deck(header, netlist, order, timing))
    own = read_values(log, ["i_own"])["i_own"]
    data = read_wrdata(folder / f"{name}.dat", ["i(vring)", "v(xbias.su)"])
    settled = settle_time(data["time"], data["i(vring)"], own, SETTLE_TOLERANCE)
    last = max(vcc_start, vdd_start)
    elapsed = settled - last if label == "slow" else settled - last - timing["ramp"]
    return elapsed, float(data["v(xbias.su)"][-1]), own


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log_path = folder / f"{name}.log"
    environment_vars = dict(os.environ, PDK=os.environ.get("PDK", "ihp-sg13g2"))
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment_vars)
    text = log_path.read_text(errors="replace")
    lowered = text.lower()
    if result.returncode != 0 or "error" in lowered or "aborted" in lowered:
        raise SimulationOutputError(f"ngspice failed on {path.name}; see {log_path.name}")
    return text


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")

    # BIAS_CROSSING is the older name of SSCG_CROSSING for this bench
    crossing.enter(os.environ.get("BIAS_CROSSING") or None)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = env["SIGNOFF_NETLIST"]
    vcc = vcc_volts(header)

    names = ["i_dc", "i_win_dc", "power_w", "ripple_10mhz", "ripple_max", "win_ripple_10mhz",
             "win_ripple_max", "win_low", "win_high", "swept_min", "swept_max"]
    names += [f"off_{pin}" for pin in PINS]
    values = read_values(run(folder, "static", static_deck(header, netlist, vcc)), names)
    i_dc = values["i_dc"]
    i_win = values["i_win_dc"]

    figures = {
        "i_out_ua": i_dc * 1e6,
        "psr_pct_per_v": psr_pct_per_v(values["ripple_10mhz"], i_dc),
        "psr_max_pct_per_v": psr_pct_per_v(values["ripple_max"], i_dc),
        "compliance_pct": compliance_pct([values["swept_min"], values["swept_max"]], i_dc),
        "i_off_ua": max(abs(values[f"off_{pin}"]) for pin in PINS) * 1e6,
        "i_win_ua": i_win * 1e6,
        "i_win_psr_pct_per_v": psr_pct_per_v(values["win_ripple_10mhz"], i_win),
        "i_win_psr_max_pct_per_v": psr_pct_per_v(values["win_ripple_max"], i_win),
        "i_win_dc_pct_per_v": dc_slope_pct_per_v([0.95 * vcc, 1.05 * vcc],
                                                 [values["win_low"], values["win_high"]]),
    }

    # Each order is its own deck with one instance, so every order sees the
    # same die as the static deck (a deck draws its mismatch instance by instance).
    cases = []
    for label, orders, timing in [("slow", SLOW_ORDERS, SLOW), ("fast", FAST_ORDERS, FAST)]:
        for order in orders:
            elapsed, gate, own = startup_case(folder, header, netlist, order, timing, label)
            cases.append((elapsed, gate, timing["limit"]))
            scale = 1e6 if label == "slow" else 1e9
            unit = "us" if label == "slow" else "ns"
            key = f"startup_{label}_{unit}_{order[0]}"
            figures[key] = elapsed * scale if math.isfinite(elapsed) else 99999.0
            if abs(own - i_dc) > 1e-3 * i_dc:
                raise SimulationOutputError(f"start-up deck {order[0]} holds another die: "
                                            f"{own * 1e6:.3f} uA against {i_dc * 1e6:.3f} uA")

    slow_times = [figures[f"startup_slow_us_{order[0]}"] for order in SLOW_ORDERS]
    fast_times = [figures[f"startup_fast_ns_{order[0]}"] for order in FAST_ORDERS]
    figures["startup_us"] = max(slow_times)
    figures["startup_fast_ns"] = max(fast_times)
    figures["startup_gate_v"] = max(gate for _, gate, _ in cases)
    figures["startup_ok"] = int(startup_passed(cases, STARTUP_OFF_VOLTS))
    figures["power_mw"] = values["power_w"] * 1e3

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationOutputError, ValueError) as error:
        print(f"bias_check: {error}", file=sys.stderr)
        sys.exit(1)
