"""The `model` bench's two stages, so that other command benches can fit first and go on."""

import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import runs
from model.analysis import crossover
from model.benches import JOBS, cpu_seconds, measure_fit
from model.harness import ROOT, build, logic_sources, run

LOGIC = ROOT / "rtl" / "sscg_ctrl.sv"
# the hot end of the range: drift tracking needs most of the fine bank from a hot start here
HOT_START_CORNERS = ("slow",)


def fit_stage(environment=None):
    """Measures the blocks at the run's corner and fits the model; prints the fit and the loop's margin."""
    environment = os.environ if environment is None else environment
    fit = measure_fit(environment)
    for line in fit.summary():
        print(line)
    frequency, margin = crossover(fit)
    print(f"crossover_mhz = {frequency / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.1f}")
    print(f"# fit: {fit.source}; ngspice cpu {cpu_seconds():.0f} s")
    return fit


def print_budget(fit, environment):
    """rj_ps from the noise budget, when model/budget.py provides rj_ps(fit, environment).

    A pump that charges against the phase error gives no loop to estimate, so no figure.
    """
    if fit.icp <= 0:
        print(f"# rj_ps: no estimate, the pump's gain is {fit.icp * 1e6:.2f} uA (it charges against the phase error)")
        return
    try:
        from model import budget
    except ImportError:
        budget = None
    estimate = getattr(budget, "rj_ps", None)
    if not callable(estimate):
        print("# rj_ps: model/budget.py has no rj_ps(fit, environment), so no figure is printed")
        return
    print(f"rj_ps = {estimate(fit, environment):.3f}")


def _logic(folder):
    if not LOGIC.is_file():
        raise FileNotFoundError(f"{LOGIC} is missing, so the model has no logic to run")
    build_dir = Path(folder) / "logic"
    build(build_dir, logic_sources(sorted((ROOT / "rtl").glob("*.sv"))))
    return build_dir


def _run_cases(build_dir, cases):
    """Cases MODEL_JOBS at a time (one by default), each in its own simulator."""
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(run, case, build_dir, name=name, rebuild=False) for name, case in cases.items()}
        return {name: future.result() for name, future in futures.items()}


def print_ramp(ramp, prefix="ramp"):
    """One ramp's figures; `ramp` comes from runs.ramp_figures."""
    print(f"{prefix}_slips = {ramp['slips']}")
    print(f"{prefix}_lock_flags = {ramp['flags']}")
    print(f"{prefix}_window_exits = {ramp['window_exits']}")
    print(f"{prefix}_locked_at_start = {ramp['locked_at_start']}")
    print(f"{prefix}_fine_steps = {ramp['fine_steps']}")
    print(f"{prefix}_fine_low = {ramp['fine_range'][0]}")
    print(f"{prefix}_fine_high = {ramp['fine_range'][1]}")
    print(f"{prefix}_vtune_low_v = {ramp['vtune_range'][0]:.4f}")
    print(f"{prefix}_vtune_high_v = {ramp['vtune_range'][1]:.4f}")
    gain = ramp["loop_gain"]
    if gain is None:
        print(f"# {prefix}: the loop was never locked over the ramp, so no crossover is taken")
        return
    print(f"{prefix}_kvco_low_mhz_per_v = {gain['kvco'][0] / 1e6:.1f}")
    print(f"{prefix}_kvco_high_mhz_per_v = {gain['kvco'][1] / 1e6:.1f}")
    print(f"{prefix}_crossover_low_mhz = {gain['low'][0] / 1e6:.3f}")
    print(f"{prefix}_crossover_high_mhz = {gain['high'][0] / 1e6:.3f}")
    print(f"{prefix}_margin_low_deg = {min(gain['low'][1], gain['high'][1]):.1f}")


def print_ramps(records, fit):
    """Both ramps' figures; ramp_unlocks takes the worse of the cold-start and the hot-start ramp."""
    ramps = {"ramp": runs.ramp_figures(records["ramp"], fit)}
    if "hot_ramp" in records:
        ramps["hot_ramp"] = runs.ramp_figures(records["hot_ramp"], fit, runs.RAMP_HIGH, runs.RAMP_LOW, back=False)
    for prefix, ramp in ramps.items():
        print(f"{prefix}_{'cold_start_' if prefix == 'ramp' else ''}unlocks = {ramp['unlocks']}")
        print_ramp(ramp, prefix)
    if "hot_ramp" not in ramps:
        print(f"# the hot-start ramp runs at {', '.join(HOT_START_CORNERS)} only")
    print(f"ramp_unlocks = {max(ramp['unlocks'] for ramp in ramps.values())}")


def print_cold_lock(record, fit):
    if "locked_cycle" not in record:
        print("cold_locked = 0")
        print(f"# no cold_lock_us: the loop did not lock within {len(record['locked'])} cycles of the run")
        return
    print("cold_locked = 1")
    print(f"cold_lock_us = {runs.cold_lock_us(record, fit):.2f}")


def print_monitor(record, fit, suffix=""):
    monitor = runs.monitor_figures(record, fit)
    print(f"depth_pct{suffix} = {100 * monitor['true_depth']:.4f}")
    print(f"mean_ghz{suffix} = {monitor['true_hz'] / 1e9:.6f}")
    print(f"monitor_freq_error_pct{suffix} = {monitor['freq_error_pct']:.5f}")
    print(f"monitor_depth_error_pp{suffix} = {monitor['depth_error_pp']:.5f}")
    print(f"# monitor read {monitor['monitor_hz'] / 1e9:.6f} GHz and {100 * monitor['monitor_depth']:.4f} %")
    return monitor


def model_stage(fit, folder, mon_phase=0.0):
    """The model with the logic: cold lock, the temperature ramp and the monitor. Prints their figures."""
    started = time.time()
    build_dir = _logic(folder)
    cases = {"cold": runs.cold_lock_case(fit), "ramp": runs.ramp_case(fit),
             "monitor": runs.monitor_case(fit, mon_phase)}
    if fit.corner in HOT_START_CORNERS:
        cases["hot_ramp"] = runs.hot_ramp_case(fit)
    records = _run_cases(build_dir, cases)
    print_cold_lock(records["cold"], fit)
    print_ramps(records, fit)
    try:
        print_monitor(records["monitor"], fit)
    except ValueError as error:
        # a loop that never settles can leave the monitor without a reading; its rows then lack figures
        print(f"# no monitor figures: {error}")
    print(f"# model runs: {time.time() - started:.0f} s wall")
    return records


def ramp_stage(fit, folder):
    cases = {"ramp": runs.ramp_case(fit)}
    if fit.corner in HOT_START_CORNERS:
        cases["hot_ramp"] = runs.hot_ramp_case(fit)
    print_ramps(_run_cases(_logic(folder), cases), fit)


def bist_stage(fit, folder, phases):
    """The monitor from `phases` starting phases of the prescaler; prints each and the worst."""
    if phases < 1:
        raise ValueError("at least one prescaler phase")
    cases = {f"monitor{index}": runs.monitor_case(fit, index / phases) for index in range(phases)}
    records = _run_cases(_logic(folder), cases)
    worst = {"freq_error_pct": 0.0, "depth_error_pp": 0.0}
    for index in range(phases):
        monitor = print_monitor(records[f"monitor{index}"], fit, suffix=f"_phase{index}")
        for key in worst:
            if abs(monitor[key]) > abs(worst[key]):
                worst[key] = monitor[key]
    print(f"monitor_freq_error_pct = {worst['freq_error_pct']:.5f}")
    print(f"monitor_depth_error_pp = {worst['depth_error_pp']:.5f}")
