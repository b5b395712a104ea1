#!/usr/bin/env python3
"""Whole transistor loop: preset codes and vtune, a 1 ns phase error, run until settled."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sscg import phase, power  # noqa: E402
from sscg.spiceio import SimulationOutputError, read_values, read_wrdata  # noqa: E402

FREF = 125e6
N_INT, FRACTION = 23, 0.94
MODULUS = N_INT + FRACTION
TARGET_HZ = MODULUS * FREF

# Preset codes: the band nearest 3.0 GHz at vmid (band search of ring_psr at tt) and the fine bank at mid code
BAND = 16
FINE = 16

# Filter preset: the lock point of band 16, fine 16 at tt, from the ring's frequency at vmid
# (3.019 GHz, ring_psr) and its gain (+457 MHz/V, ring_bands)
PRESET_V = 0.517

# The loop run starts at power-on: both supplies ramp from zero in 2 ns, so the operating
# point is trivial and the bias starts as it does on silicon (about 130 ns). The balanced
# ring needs a kick once the bias is up. The modulator is held in reset (modulus 23) and
# the pump parked until STOP_NS, so the divider edges are periodic there and the first
# reference edge can be placed 1 ns after one of them.
KICK_NS = 150.0
STOP_NS = 190.0
PHASE_ERROR_NS = 1.0
CYCLES = 136
WINDOW = 32

# modreg captures the word on a rising edge of div_clk, and the chain applies it to the
# cycle that starts on the next rising edge
WORD_LATENCY = 1
STEPS_PER_CYCLE = 20

WAVES = ("ref", "div", "vco", "word", "vtune")
RAILS = ("ivcc", "ivdd")


def bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def controls():
    lines = []
    for index, level in enumerate(bits(BAND)):
        lines.append(f"xrb{index} {'vdd' if level else '0'} b{index} 0 rppd w=0.5u l=2u")
    for index, level in enumerate(bits(FINE)):
        lines.append(f"xrf{index} {'vdd' if level else '0'} f{index} 0 rppd w=0.5u l=2u")
    lines += [
        "xren vdd ring_en 0 rppd w=0.5u l=2u",
        "xrbe vdd bias_en 0 rppd w=0.5u l=2u",
        "xrpre 0 preset 0 rppd w=0.5u l=2u",
    ]
    return lines


def output_load():
    """Post-divider input on clk_out: 100 fF a side and the data pair of a CML latch."""
    return [
        "xcop clk_outp 0 cap_cmim w=8.12u l=8.12u",
        "xcon clk_outn 0 cap_cmim w=8.12u l=8.12u",
        "xqlp latn clk_outp latt 0 npn13G2 Nx=1",
        "xqln latp clk_outn latt 0 npn13G2 Nx=1",
        "xrlp vcc latp 0 rppd w=0.5u l=1.69u",
        "xrln vcc latn 0 rppd w=0.5u l=1.69u",
        "xrlt latt 0 0 rppd w=0.5u l=8u",
    ]


def loop_deck(header, netlist, vdd, vcc, vvp, preset):
    """The whole loop from power-on, closed at the stop."""
    period = 1 / FREF
    tmax = 1 / (STEPS_PER_CYCLE * TARGET_HZ)
    stop = STOP_NS * 1e-9
    tstop = stop + 12e-9 + CYCLES * period

    lines = [
        "* loop: whole transistor loop from preset codes with a 1 ns phase error",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/divchain.sp",
        f".include {ROOT}/spice/logic_drivers.sp",
        f".include {ROOT}/spice/sscg_top.sp",
        "",
        f"vvcc vcc 0 pwl(0 0 2n {vcc})",
        f"vvdd vdd 0 pwl(0 0 2n {vdd})",
        "",
        "* reference through its source resistance; moved at the stop",
        f"vrefsrc refsrc 0 pulse(0 {vdd} 0.5n 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})",
        "xrref refsrc ref 0 rppd w=0.5u l=1u",
        "xcref ref 0 cparasitic c=10f",
        "",
        "* control levels from the logic, each through a kit resistor",
        *controls(),
        f"vcpsrc cpsrc 0 pulse(0 {vdd} 1 30p 30p 1 2)",
        "xrcp cpsrc cp_en 0 rppd w=0.5u l=2u",
        f"vrstsrc rstsrc 0 pulse(0 {vdd} 1 30p 30p 1 2)",
        "",
        "* modulator in co-simulation, word through the logic's output drivers",
        f".model loop_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p",
        f".model loop_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=30p t_fall=30p",
        f'.model loop_mash d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p',
        "aclocks [ref rstsrc] [ref_d rst_d] loop_in",
        "amash [ref_d rst_d] [p3 p2 p1 p0] loop_mash",
        "aword [p3 p2 p1 p0] [q3 q2 q1 q0] loop_out",
        "xdrv0 q0 d0 vdd 0 logic_out",
        "xdrv1 q1 d1 vdd 0 logic_out",
        "xdrv2 q2 d2 vdd 0 logic_out",
        "xdrv3 q3 d3 vdd 0 logic_out",
        "",
        "xtop ref div_clk mon_clk d0 d1 d2 d3 b0 b1 b2 b3 b4 f0 f1 f2 f3 f4",
        "+ bias_en ring_en cp_en preset hi lo clk_outp clk_outn vcc vdd 0 sscg_top",
        "",
        "* loads: post-divider input on clk_out, the logic's inputs on mon_clk and the window outputs",
        *output_load(),
        "xcmon mon_clk 0 cparasitic c=10f",
        "xchi hi 0 cparasitic c=5f",
        "xclo lo 0 cparasitic c=5f",
        "",
        "* the balanced ring needs a kick once the bias is up; the source carries no current after it",
        f"ikick xtop.tap1p 0 pulse(0 300u {KICK_NS}n 10p 10p 50p 1)",
        "",
        "* filter preset at the lock point, held through the power-on while the pump is parked",
        f".ic v(xtop.vctrl)={preset:.5f} v(xtop.xlpf.z)={preset:.5f} v(xtop.vtune)={preset:.5f}",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "save v(ref) v(div_clk) v(xtop.tap2p) v(xtop.tap2n) v(d0) v(d1) v(d2) v(d3) v(xtop.vtune) i(vvcc) i(vvdd)",
        f"stop when time > {stop:.6g}",
        f"tran 1p {tstop:.6g} 0 {tmax:.4g}",
        "",
        "* next divider edge from the last two before the stop",
        f"meas tran div_a when v(div_clk)={vdd / 2} rise=1 from={stop - 17e-9:.6g}",
        f"meas tran div_b when v(div_clk)={vdd / 2} rise=2 from={stop - 17e-9:.6g}",
        "let div_period = div_b - div_a",
        f"let skip = ceil(({stop:.6g} + 0.5n - {PHASE_ERROR_NS}n - div_b) / div_period)",
        f"let ref_first = div_b + skip * div_period + {PHASE_ERROR_NS}n",
        "let cp_on = ref_first + 1n",
        "let rst_off = ref_first + 1n",
        "echo pre_div_period_s = $&div_period",
        "echo first_reference_s = $&ref_first",
        f"alter @vrefsrc[pulse] = [ 0 {vdd} $&ref_first 30p 30p {period / 2 - 30e-12:.6g} {period:.6g} ]",
        f"alter @vcpsrc[pulse] = [ 0 {vdd} $&cp_on 30p 30p 1 2 ]",
        f"alter @vrstsrc[pulse] = [ 0 {vdd} $&rst_off 30p 30p 1 2 ]",
        "delete all",
        "resume",
        "",
        f"let word = (v(d0) + 2 * v(d1) + 4 * v(d2) + 8 * v(d3)) / {vdd}",
        "let vco = v(xtop.tap2p) - v(xtop.tap2n)",
        "wrdata waves.txt v(ref) v(div_clk) vco word v(xtop.vtune)",
        "wrdata rails.txt i(vvcc) i(vvdd)",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ngspice(run, deck, name):
    (run / f"{name}.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(run / f"{name}.log", "w") as output:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, env=env,
                                stdout=output, stderr=subprocess.STDOUT)
    log = (run / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationOutputError(f"ngspice run {name} failed; see {run / (name + '.log')}")
    return log


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcc = float(os.environ["SIGNOFF_VCC"])
    vvp = ROOT / "build" / "rtl" / "mash_cosim.vvp"
    if not vvp.is_file():
        print(f"loop: {vvp} is missing; run make build first", file=sys.stderr)
        return 1
    shutil.copy(vvp, run / "mash_cosim.vvp")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")

    try:
        log = ngspice(run, loop_deck(header, netlist, vdd, vcc, "mash_cosim.vvp", PRESET_V), "loop")
        printed = read_values(log, ["first_reference_s", "pre_div_period_s"])
        waves = read_wrdata(run / "waves.txt", WAVES)
        closed = waves["time"] >= printed["first_reference_s"] - 2e-9
        waves = {name: values[closed] for name, values in waves.items()}
        rails = read_wrdata(run / "rails.txt", RAILS)
        figures = phase.analyse(waves, MODULUS, vdd, window=WINDOW, latency=WORD_LATENCY)
        cpu = re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", log)
        if not cpu:
            raise SimulationOutputError("log lacks the analysis time")
    except SimulationOutputError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    start = figures["times"][-WINDOW - 1]
    stop = figures["times"][-1]
    power_mw = power.mean_power_mw(rails["time"], [rails["ivcc"], rails["ivdd"]], [vcc, vdd], start, stop)

    print(f"locked = {int(figures['locked'])}")
    print(f"power_mw = {power_mw:.2f}")
    print(f"settle_us = {figures['settling_time'] * 1e6:.3f}")
    print(f"static_phase_ps = {figures['static_phase_error'] * 1e12:.1f}")
    print(f"initial_phase_ps = {figures['initial_phase_error'] * 1e12:.1f}")
    print(f"count_errors = {figures['count_errors']}")
    print(f"reference_cycles = {figures['cycles']}")
    print(f"vtune_preset_v = {PRESET_V:.4f}")
    print(f"vtune_v = {figures['vtune_final']:.4f}")
    print(f"timepoints = {int(rails['time'].size)}")
    print(f"cpu_s = {float(cpu[-1]):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
