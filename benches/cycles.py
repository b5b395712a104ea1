#!/usr/bin/env python3
"""Ten reference cycles of the whole transistor loop, started in lock with a small phase error."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop as whole  # noqa: E402

from sscg import lockcheck  # noqa: E402
from sscg.spiceio import SimulationOutputError, read_raw, read_values, read_wrdata  # noqa: E402

# N = 23.75: after the modulator's three reset words the modulus changes every
# cycle (26 21 26 22 25 23 24), and the words 5 to 10 flip every bit of P.
N_INT = 23
FRACTION = 0.75
MODULUS = N_INT + FRACTION
CYCLES = 10
PHASE_ERROR_S = 250e-12

# Coarse codes near 23.75 x 125 MHz at vmid on the extracted ring (runs loop4 and
# cycles4). The bench measures the loaded ring and walks from there, a probe run
# for each band it passes.
PRESET_BANDS = {"tt": 13, "slow": 5, "fast": 23}

MODULATOR = """`timescale 1ns / 1ps

module cycles_mash #(parameter int N_INT = 23, parameter int FRAC = 0) (
    input  logic       ref_clk,
    input  logic       rst_n,
    output logic [3:0] p
);
    mash111 modulator (.clk(ref_clk), .rst_n(rst_n), .n_int(5'(N_INT)), .frac(24'(FRAC)), .p(p));
endmodule

module cycles_sequence #(parameter int N_INT = 23, parameter int FRAC = 0);
    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] p;
    int         cycles;

    cycles_mash #(.N_INT(N_INT), .FRAC(FRAC)) modulator (.ref_clk(ref_clk), .rst_n(rst_n), .p(p));

    always #4 ref_clk = ~ref_clk;

    // as rtl/mash_sequence.sv: reset ends 1 ns after a rising edge
    initial begin
        if (!$value$plusargs("cycles=%d", cycles))
            cycles = 100;
        repeat (2) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        repeat (cycles) begin
            $display("%0d", int'(p) + 16);
            @(posedge ref_clk);
            #1;
        end
        $finish;
    end
endmodule
"""


def build_modulator(run):
    """Co-simulation and sequence images of mash111 at N = MODULUS, compiled into the run folder."""
    source = run / "cycles_mash.sv"
    source.write_text(MODULATOR)
    word = round(FRACTION * 2**24)
    images = {}
    for top, image in (("cycles_mash", "cycles_mash.vvp"), ("cycles_sequence", "cycles_sequence.vvp")):
        command = ["iverilog", "-g2012", "-Wall", "-o", image, "-s", top,
                   f"-P{top}.N_INT={N_INT}", f"-P{top}.FRAC={word}", source.name, str(ROOT / "rtl" / "mash111.sv")]
        result = subprocess.run(command, cwd=run, capture_output=True, text=True)
        if result.returncode != 0:
            raise SimulationOutputError(f"iverilog for {top} failed: {result.stderr.strip()}")
        images[top] = run / image
    return images


def ten_cycles(loop, run, images, cells, band, v_lock, start_raw, preset):
    """The closed run of ten reference cycles from the running ring; returns its figures."""
    probes = lockcheck.capacitor_probes(lockcheck.filter_capacitors(Path(cells).read_text()))

    # the reference placed so that the divider leads by the phase error
    counts = whole.vvp_sequence(run, CYCLES, images["cycles_sequence"], reset_modulus=N_INT)
    offset = whole.pattern_offset(counts, MODULUS, CYCLES)
    folder, log = loop.closed(band, v_lock, start_raw, preset, offset, cycles=CYCLES,
                              phase_error=PHASE_ERROR_S, probes=probes, short=True)
    first = read_values(log, ["first_reference_s"])["first_reference_s"]
    waves = read_wrdata(folder / "waves.txt", whole.WAVES)
    closed = waves["time"] >= first - 2e-9
    waves = {name: values[closed] for name, values in waves.items()}
    cycles = lockcheck.divider_cycles(waves, loop.vdd, whole.WORD_LATENCY)

    # net charge over the comparisons after the pump is enabled, 1 ns past the first edge
    period = 1 / whole.FREF
    reference = cycles["reference"][:CYCLES]
    inside = (reference > first + period / 2) & (reference < first + (CYCLES - 0.5) * period)
    if np.count_nonzero(inside) < CYCLES - 2:
        raise SimulationOutputError(f"{np.count_nonzero(inside)} reference edges inside the charge window")
    mean_error = float(np.mean(cycles["errors"][:CYCLES][inside]))
    currents = read_wrdata(folder / "probes.txt", probes)
    charge = lockcheck.net_charge(currents["time"], [currents[probe] for probe in probes],
                                  first + period / 2, first + (CYCLES - 0.5) * period)
    return {
        "count_errors": int(np.sum(cycles["counts"] != cycles["commanded"])),
        "correction_ok": lockcheck.correction_ok(mean_error, charge),
        "counted_cycles": int(cycles["counts"].size),
        "p_bits_flipped": lockcheck.flipped_bits(cycles["commanded"]),
        "mean_phase_error_ps": mean_error * 1e12,
        "net_charge_fc": charge * 1e15,
        "counts": cycles["counts"],
        "commanded": cycles["commanded"],
        "errors": cycles["errors"][:CYCLES],
    }


def report(figures, loop):
    for name in ("count_errors", "correction_ok", "counted_cycles", "p_bits_flipped"):
        print(f"{name} = {figures[name]}")
    print(f"mean_phase_error_ps = {figures['mean_phase_error_ps']:.1f}")
    print(f"net_charge_fc = {figures['net_charge_fc']:.2f}")
    print(f"timepoints = {loop.timepoints}")
    print(f"cpu_s = {loop.cpu:.0f}")
    print(f"retries = {loop.retries}")
    print(f"# moduli counted   {' '.join(str(value) for value in figures['counts'])}")
    print(f"# moduli commanded {' '.join(str(value) for value in figures['commanded'])}")
    print(f"# phase errors (ps) {' '.join(f'{value * 1e12:.0f}' for value in figures['errors'])}")
    for line in loop.account():
        print(line)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcc = float(os.environ["SIGNOFF_VCC"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    preset = PRESET_BANDS.get(corner, PRESET_BANDS["tt"])
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")

    try:
        images = build_modulator(run)
        loop = whole.Loop(run, header, cells, vdd, vcc, modulus=MODULUS, image=images["cycles_mash"].name)

        # the bias's operating point and a wake run, the ring started at vmid, and
        # the lock point of the loaded ring
        raw = loop.quiet_start(preset, 0.575)
        names, table = read_raw(raw)
        vmid = float(table[-1, names.index("v(xtop.vmid)")])
        start_raw, f_preset = loop.start(preset, vmid, raw)
        search = whole.lock_search(loop, preset, vmid, start_raw, f_preset, neighbours=False)
        band, bands, v_lock, gain, (v_step, f_step) = search

        figures = ten_cycles(loop, run, images, cells, band, v_lock, start_raw, preset)
    except SimulationOutputError as error:
        print(f"cycles: {error}", file=sys.stderr)
        return 1

    report(figures, loop)
    print(f"band = {band}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"vtune_preset_v = {v_lock:.4f}")
    for code, measured in sorted(bands.items()):
        print(f"# band {code} at vmid ({vmid:.4f} V): {measured / 1e9:.5f} GHz")
    print(f"# band {band} at {v_step:.4f} V: {f_step / 1e9:.5f} GHz")
    return 0 if figures["p_bits_flipped"] == 4 else 1


if __name__ == "__main__":
    sys.exit(main())
