"""bias_check: output current, supply rejection, compliance, off current, start-up and power of bias."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sscg.bias_measure import compliance_pct, psr_pct_per_v, settle_time  # noqa: E402
from sscg.spiceio import SimulationOutputError, read_values, read_wrdata  # noqa: E402

PINS = ["i_ring", "i_div", "i_mod", "i_psc", "i_buf", "i_cnvd", "i_cnvm", "i_cp", "i_win"]
LOW_RAIL_PINS = ["i_cp", "i_win"]
RING_PIN_VOLTS = 0.8
SETTLE_TOLERANCE = 0.02
STARTUP_LIMIT = 5e-6
STARTUP_OFF_VOLTS = 0.2
# supply orders: (name, vcc ramp start, vdd and en ramp start), ramps of 1 us
ORDERS = [("vdd_first", 2e-6, 0.0), ("vcc_first", 0.0, 2e-6), ("together", 0.0, 0.0)]
RAMP = 1e-6
STOP = 8e-6
# power-on of the whole chip: 2 ns ramps, the same orders 50 ns apart
FAST_ORDERS = [("vdd_first", 50e-9, 0.0), ("vcc_first", 0.0, 50e-9), ("together", 0.0, 0.0)]
FAST_RAMP = 2e-9
FAST_STOP = 2e-6
FAST_LIMIT = 150e-9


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


def loads(suffix):
    """Each output into its next stage's input: a diode-connected npn, or an lv nmos on the 1.2 V blocks.

    A 0 V source in series reads each current. i_ring goes to a fixed 0.8 V instead.
    """
    lines = [f"vring{suffix} ring{suffix} 0 {RING_PIN_VOLTS}"]
    for pin in PINS[1:]:
        node = f"{pin}{suffix}"
        lines.append(f"vm_{node} {node} d_{node} 0")
        if pin in LOW_RAIL_PINS:
            lines.append(f"xl_{node} d_{node} d_{node} 0 0 sg13_lv_nmos w=2u l=1u ng=1 "
                         "as=0.68p ad=0.68p ps=4.68u pd=4.68u")
        else:
            lines.append(f"xl_{node} d_{node} d_{node} 0 0 npn13G2 Nx=1")
    return lines


def instance(suffix, en, vcc, vdd):
    pins = [f"ring{suffix}"] + [f"{pin}{suffix}" for pin in PINS[1:]]
    return f"xbias{suffix} {en} {' '.join(pins)} {vcc} {vdd} 0 bias"


def static_deck(env, vcc):
    ammeters = [f"vm_{pin}" for pin in PINS[1:]]
    off_lines = [f'echo "off_{pin} = $&i({meter})"' for pin, meter in zip(PINS[1:], ammeters)]
    return "\n".join([
        "* bias_check static: operating point, supply rejection, compliance, off current",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        "vcc vcc 0 {vcc} ac 1",
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        instance("", "en", "vcc", "vdd"),
        *loads(""),
        ".control",
        "set num_threads=1",
        "op",
        'echo "i_dc = $&i(vring)"',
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


def startup_deck(env, orders, ramp, stop, step, ceiling):
    lines = ["* bias_check start-up from each supply order",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    for index, (name, vcc_start, vdd_start) in enumerate(orders):
        suffix = f"_{index}"
        lines += [
            f"* {name}",
            f"vcc{suffix} vcc{suffix} 0 pwl({ramp_points(vcc_start, ramp, '{vcc}')})",
            f"vdd{suffix} vdd{suffix} 0 pwl({ramp_points(vdd_start, ramp, '{vdd}')})",
            f"ven{suffix} en{suffix} 0 pwl({ramp_points(vdd_start, ramp, '{vdd}')})",
            instance(suffix, f"en{suffix}", f"vcc{suffix}", f"vdd{suffix}"),
            *loads(suffix),
        ]
    probes = []
    for index in range(len(orders)):
        probes += [f"i(vring_{index})", f"v(xbias_{index}.su)"]
    lines += [
        ".control",
        "set num_threads=1",
        f"tran {step} {stop} 0 {ceiling}",
        f"wrdata startup.dat {' '.join(probes)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), probes


def ramp_points(start, ramp, level):
    if start > 0:
        return f"0 0 {start} 0 {start + ramp} {level}"
    return f"0 0 {ramp} {level}"


def startup_times(data, orders, ramp, i_dc):
    """Worst settling of i_ring after the last supply is up, and the highest start-up node at the end."""
    times = []
    gate_volts = []
    for index, (_, vcc_start, vdd_start) in enumerate(orders):
        settled = settle_time(data["time"], data[f"i(vring_{index})"], i_dc, SETTLE_TOLERANCE)
        times.append(settled - max(vcc_start, vdd_start) - ramp)
        gate_volts.append(data[f"v(xbias_{index}.su)"][-1])
    return max(times), max(gate_volts)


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
    vcc = vcc_volts(env["SIGNOFF_HEADER"])

    names = ["i_dc", "power_w", "ripple_10mhz", "ripple_max", "swept_min", "swept_max"]
    names += [f"off_{pin}" for pin in PINS]
    values = read_values(run(folder, "static", static_deck(env, vcc)), names)
    i_dc = values["i_dc"]

    # A 2 ns ceiling on the step: with 10 ns trap stopped on the npn's thermal node
    # while vcc ramped.
    text, probes = startup_deck(env, ORDERS, RAMP, STOP, "1n", "2n")
    run(folder, "startup", text)
    slow, slow_gate = startup_times(read_wrdata(folder / "startup.dat", probes), ORDERS, RAMP, i_dc)
    slow += RAMP

    text, probes = startup_deck(env, FAST_ORDERS, FAST_RAMP, FAST_STOP, "0.2n", "1n")
    run(folder, "startup_fast", text)
    fast, fast_gate = startup_times(read_wrdata(folder / "startup.dat", probes), FAST_ORDERS, FAST_RAMP, i_dc)

    gate = max(slow_gate, fast_gate)
    startup_ok = int(gate < STARTUP_OFF_VOLTS and slow <= STARTUP_LIMIT and fast <= FAST_LIMIT)

    figures = {
        "i_out_ua": i_dc * 1e6,
        "psr_pct_per_v": psr_pct_per_v(values["ripple_10mhz"], i_dc),
        "psr_max_pct_per_v": psr_pct_per_v(values["ripple_max"], i_dc),
        "compliance_pct": compliance_pct([values["swept_min"], values["swept_max"]], i_dc),
        "i_off_ua": max(abs(values[f"off_{pin}"]) for pin in PINS) * 1e6,
        "startup_ok": startup_ok,
        "startup_us": slow * 1e6 if math.isfinite(slow) else 999.0,
        "startup_fast_ns": fast * 1e9 if math.isfinite(fast) else 99999.0,
        "startup_gate_v": gate,
        "power_mw": values["power_w"] * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationOutputError, ValueError) as error:
        print(f"bias_check: {error}", file=sys.stderr)
        sys.exit(1)
