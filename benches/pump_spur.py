"""pump_spur: reference spur from the ripple on vtune at the pump's static lock offset."""

import os
import resource
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from pump_check import REFERENCE_HZ, loop_deck, rail_volts, run  # noqa: E402

from sscg.pump import cycle_charges, spur_dbc, tone_amplitude  # noqa: E402
from sscg.spiceio import SimulationOutputError, read_wrdata  # noqa: E402

LOCK_VOLTS = 0.575
PROBE_ERROR = 50e-12
STEADY_CYCLES = 40
FFT_CYCLES = 24


def lock_offset(folder, header, netlist, vdd):
    """Phase error at which the pump's net charge per cycle is zero."""
    period = 1 / REFERENCE_HZ
    start = 2e-9
    errors = [0.0] * 6 + [PROBE_ERROR] * 3
    ref_edges = [start + k * period for k in range(len(errors))]
    fb_edges = [edge + error for edge, error in zip(ref_edges, errors)]
    text = loop_deck(header, netlist, ref_edges, fb_edges, period, ref_edges[-1] + period, vdd,
                     "spur_probe.txt", ["i(vamm)"], LOCK_VOLTS)
    run(folder, "spur_probe", text)
    data = read_wrdata(folder / "spur_probe.txt", ["current"])
    charges = cycle_charges(data["time"], data["current"], [edge - period / 4 for edge in ref_edges], period)
    offset = charges[3:6].mean()
    gain = (charges[7:9].mean() - offset) / PROBE_ERROR
    if gain <= 0:
        raise SimulationOutputError("the pump's charge does not grow with the phase error")
    return -offset / gain, gain


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    vdd = rail_volts(header)
    kvco = float(os.environ.get("KVCO_MHZ_PER_V", "400"))

    offset, gain = lock_offset(folder, header, netlist, vdd)
    print(f"# lock offset {offset * 1e12:+.2f} ps, pump gain {gain * 1e6:.2f} uA")

    period = 1 / REFERENCE_HZ
    start = 2e-9
    ref_edges = [start + k * period for k in range(STEADY_CYCLES)]
    fb_edges = [edge + offset for edge in ref_edges]
    text = loop_deck(header, netlist, ref_edges, fb_edges, period, ref_edges[-1] + period, vdd,
                     "spur_steady.txt", ["v(vtune)", "v(vctrl)"], LOCK_VOLTS)
    run(folder, "spur_steady", text)
    data = read_wrdata(folder / "spur_steady.txt", ["vtune", "vctrl"])
    ripple = tone_amplitude(data["time"], data["vtune"], REFERENCE_HZ, FFT_CYCLES)
    ripple_ctrl = tone_amplitude(data["time"], data["vctrl"], REFERENCE_HZ, FFT_CYCLES)

    source = "KVCO_MHZ_PER_V" if "KVCO_MHZ_PER_V" in os.environ else "the default, not yet from ring_bands"
    print(f"# Kvco {kvco:g} MHz/V from {source}")
    print(f"static_offset_ps = {offset * 1e12:.3f}")
    print(f"ripple_vtune_uv = {ripple * 1e6:.3f}")
    print(f"ripple_vctrl_uv = {ripple_ctrl * 1e6:.3f}")
    print(f"kvco_mhz_per_v = {kvco:g}")
    print(f"spur_dbc = {spur_dbc(ripple, kvco * 1e6, REFERENCE_HZ):.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice cpu {usage.ru_utime + usage.ru_stime:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (SimulationOutputError, KeyError, OSError, ValueError) as error:
        print(f"pump_spur failed: {error}", file=sys.stderr)
        sys.exit(1)
