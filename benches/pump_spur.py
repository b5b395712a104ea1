"""pump_spur: reference spur at the trimmed band's lock point, with the ring's gain measured in the same run."""

import os
import resource
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from pump_check import REFERENCE_HZ, loop_deck, rail_volts, run  # noqa: E402

from sscg.benchparts import bias_lines  # noqa: E402
from sscg.pump import crossover, cycle_charges, settled_charges, spur_dbc, tone_phasor  # noqa: E402
from sscg.ringfreq import read_frequency  # noqa: E402
from sscg.spiceio import SimulationOutputError, read_wrdata  # noqa: E402

TARGET_HZ = 3.0e9
DIVIDE = 24
# C1, R1, C2, R3, C3 of spice/lpf.sp
FILTER = (80e-12, 6.3e3, 4e-12, 2.5e3, 1e-12)
DESIGN_CURRENT = 65e-6

# ring runs: fixed 5 ps steps serve every band from 2 to 5 GHz
BAND_BITS = 5
FINE_MID = 16
RING_STEP = 5e-12
RING_STOP = 4.5e-9
RING_CYCLES = 5
# the code that the trim keeps at vmid on the extracted ring, where the walk starts
TRIM_START = {"tt": 13, "slow": 5, "fast": 23}
KVCO_GUESS = 500e6
KVCO_STEP = 0.03
LOCK_TRIES = 3

# pump runs
PROBE_ERROR = 50e-12
SETTLE_CYCLES = 8
SETTLED_CYCLES = 4
SETTLED_TOLERANCE = 0.5e-15
PROBE_CYCLES = 3
STEADY_CYCLES = 24
FFT_CYCLES = 16
STEPS = 400
RIPPLE_VOLTS = 10e-3


def ring_deck(header, netlist, code, offset, output):
    lines = [f"* pump_spur: ring at coarse code {code}, vtune {offset * 1e3:+.1f} mV from vmid",
             f".include {header}", f".include {netlist}", "",
             "vcc vcc 0 {vcc}", "vccf vccf 0 {vcc}", "vdd vdd 0 {vdd}", "ven en 0 {vdd}",
             f"vtune vtune vmid {offset:.5f}"]
    lines += [f"vb{bit} b{bit} 0 {'{vdd}' if (code >> bit) & 1 else 0}" for bit in range(BAND_BITS)]
    lines += [f"vf{bit} f{bit} 0 {'{vdd}' if (FINE_MID >> bit) & 1 else 0}" for bit in range(BAND_BITS)]
    lines += ["", *bias_lines({"i_ring": "ibias", "i_win": "i_win"}), "",
              "* vmid of the window block is the ring's reference, as in the top",
              "xwin vtune hi lo vmid i_win vdd 0 vwin",
              "xring vtune vmid b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 en p1 n1 p2 n2 p3 n3 ibias vcc vdd 0 ring", "",
              "* next blocks' inputs: one emitter follower per side on every tap, 200 uA"]
    for tap in (1, 2, 3):
        for side in "pn":
            lines += [f"xqf{side}{tap} vccf {side}{tap} ef{side}{tap} 0 npn13G2 Nx=1",
                      f"xrf{side}{tap} ef{side}{tap} 0 0 rppd w=0.5u l=13.5u"]
    lines += ["", "* start-up kick, idle after 50 ps", "ikick p1 0 pulse(0 300u 10p 10p 10p 20p 1)", "",
              # no klu: its operating point of the bias block failed at tt where the sparse solver's holds
              ".options method=trap", ".control", "set num_threads=1",
              f"tran {RING_STEP:.3e} {RING_STOP:.3e} 0 {RING_STEP:.3e}",
              f"wrdata {output} v(p1) v(n1) v(vmid)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Ring:
    """The ring with its bias and window block, one transient a setting."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.runs = 0
        self.vmid = None

    def frequency(self, code, offset):
        name = f"ring_{code:02d}_{round(offset * 1e4):+05d}"
        run(self.folder, name, ring_deck(self.header, self.netlist, code, offset, f"{name}.txt"))
        self.runs += 1
        self.vmid = float(read_wrdata(self.folder / f"{name}.txt", ["p1", "n1", "vmid"])["vmid"][-1])
        return read_frequency(self.folder / f"{name}.txt", ("p1", "n1", "vmid"), RING_CYCLES)

    def trim(self, start):
        """Coarse code whose frequency at vmid is nearest TARGET_HZ; the bands fall as the code rises.

        The walk from `start` finds the slowest code that still reaches the
        target, as a binary search over all codes would, in two runs when
        `start` is that code.
        """
        at_vmid = {}
        top = 2 ** BAND_BITS - 1

        def measure(code):
            if code not in at_vmid:
                at_vmid[code] = self.frequency(code, 0.0)
                print(f"# code {code:2d} at vmid: {at_vmid[code] / 1e9:.4f} GHz")
            return at_vmid[code]

        low = start
        if measure(low) >= TARGET_HZ:
            while low < top and measure(low + 1) >= TARGET_HZ:
                low += 1
        else:
            while low > 0 and measure(low) < TARGET_HZ:
                low -= 1
        candidates = {low, min(low + 1, top)}
        code = min(candidates, key=lambda c: abs(measure(c) - TARGET_HZ))
        return code, measure(code)

    def lock_point(self, code, at_vmid):
        """Offset from vmid at which the band runs at TARGET_HZ, and df/dvtune there."""
        estimate = (TARGET_HZ - at_vmid) / KVCO_GUESS
        for _ in range(LOCK_TRIES):
            below = self.frequency(code, estimate - KVCO_STEP)
            above = self.frequency(code, estimate + KVCO_STEP)
            kvco = (above - below) / (2 * KVCO_STEP)
            if kvco <= 0:
                raise SimulationOutputError(f"df/dvtune is {kvco / 1e6:.0f} MHz/V at code {code}")
            offset = estimate - KVCO_STEP + (TARGET_HZ - below) / kvco
            print(f"# code {code}: {below / 1e9:.4f} and {above / 1e9:.4f} GHz at "
                  f"{(estimate - KVCO_STEP) * 1e3:+.1f} and {(estimate + KVCO_STEP) * 1e3:+.1f} mV from vmid")
            if abs(offset - estimate) <= KVCO_STEP:
                return offset, kvco
            estimate = offset
        raise SimulationOutputError(f"no lock point within {LOCK_TRIES} tries in code {code}")


def lock_offset(folder, header, netlist, vdd, volts):
    """Phase error at which the pump's net charge per cycle is zero, and the charge gain."""
    period = 1 / REFERENCE_HZ
    start = 2e-9
    errors = [0.0] * SETTLE_CYCLES + [PROBE_ERROR] * PROBE_CYCLES
    ref_edges = [start + k * period for k in range(len(errors))]
    fb_edges = [edge + error for edge, error in zip(ref_edges, errors)]
    text = loop_deck(header, netlist, ref_edges, fb_edges, period, ref_edges[-1] + period, vdd,
                     "spur_probe.txt", ["i(vamm)"], volts, STEPS)
    run(folder, "spur_probe", text)
    data = read_wrdata(folder / "spur_probe.txt", ["current"])
    charges = cycle_charges(data["time"], data["current"], [edge - period / 4 for edge in ref_edges], period)
    print("# zero-error charge a cycle (fC): "
          + " ".join(f"{q * 1e15:+.2f}" for q in charges[:SETTLE_CYCLES]))
    offset = settled_charges(charges[SETTLE_CYCLES - SETTLED_CYCLES:SETTLE_CYCLES], SETTLED_TOLERANCE)
    gain = (charges[SETTLE_CYCLES + 1:].mean() - offset) / PROBE_ERROR
    if not 0.5 * DESIGN_CURRENT < gain < 1.5 * DESIGN_CURRENT:
        raise SimulationOutputError(f"the probe gives {gain * 1e6:.1f} uA of pump current")
    return -offset / gain, gain


def steady(folder, header, netlist, vdd, volts, offset, ripple, name):
    """Phasor of vtune - vmid at the reference frequency, held at the lock offset."""
    period = 1 / REFERENCE_HZ
    start = 2e-9
    ref_edges = [start + k * period for k in range(STEADY_CYCLES)]
    fb_edges = [edge + offset for edge in ref_edges]
    text = loop_deck(header, netlist, ref_edges, fb_edges, period, ref_edges[-1] + period, vdd,
                     f"{name}.txt", ["v(vtune)", "v(vctrl)", "v(vmid)"], volts, STEPS, ripple)
    run(folder, name, text)
    data = read_wrdata(folder / f"{name}.txt", ["vtune", "vctrl", "vmid"])
    tune = tone_phasor(data["time"], data["vtune"] - data["vmid"], REFERENCE_HZ, FFT_CYCLES)
    control = tone_phasor(data["time"], data["vctrl"], REFERENCE_HZ, FFT_CYCLES)
    return tune, control


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    vdd = rail_volts(header)

    # trimmed band and its lock point
    ring = Ring(folder, header, netlist)
    code, at_vmid = ring.trim(TRIM_START.get(os.environ.get("SIGNOFF_CORNER", "tt"), TRIM_START["tt"]))
    lock, kvco = ring.lock_point(code, at_vmid)
    volts = ring.vmid + lock
    print(f"# band {code}: {at_vmid / 1e9:.4f} GHz at vmid {ring.vmid:.4f} V; "
          f"{TARGET_HZ / 1e9:.1f} GHz at vtune {volts:.4f} V ({ring.runs} ring runs)")

    offset, gain = lock_offset(folder, header, netlist, vdd, volts)
    print(f"# lock offset {offset * 1e12:+.2f} ps, pump gain {gain * 1e6:.2f} uA")
    tune, control = steady(folder, header, netlist, vdd, volts, offset, 0.0, "spur_steady")
    rippled, _ = steady(folder, header, netlist, vdd, volts, offset, RIPPLE_VOLTS, "spur_vdd")
    # the supply's phase to the reference is unknown, so its share adds at its worst
    supply = abs(rippled - tune)
    unity, margin = crossover(gain, kvco, DIVIDE, FILTER)

    print(f"band_code = {code}")
    print(f"lock_vtune_v = {volts:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"icp_ua = {gain * 1e6:.2f}")
    print(f"crossover_mhz = {unity / 1e6:.3f}")
    print(f"margin_deg = {margin:.1f}")
    print(f"static_offset_ps = {offset * 1e12:.3f}")
    print(f"ripple_vtune_uv = {abs(tune) * 1e6:.3f}")
    print(f"ripple_vctrl_uv = {abs(control) * 1e6:.3f}")
    print(f"spur_dbc = {spur_dbc(abs(tune), kvco, REFERENCE_HZ):.2f}")
    print(f"# 10 mV at 125 MHz on vdd alone: {supply * 1e6:.3f} uV on vtune - vmid, "
          f"{spur_dbc(supply, kvco, REFERENCE_HZ):.2f} dBc")
    print(f"vdd_spur_dbc = {spur_dbc(abs(tune) + supply, kvco, REFERENCE_HZ):.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationOutputError, KeyError, OSError, ValueError) as error:
        print(f"pump_spur failed: {error}", file=sys.stderr)
        sys.exit(1)
