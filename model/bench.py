"""The `model` bench's two stages, so that other command benches can fit first and go on."""

import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import runs
from model.analysis import crossover
from model.benches import cpu_seconds, measure_fit
from model.harness import ROOT, build, logic_sources, run

LOGIC = ROOT / "rtl" / "sscg_ctrl.sv"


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
    """rj_ps from the noise budget, when model/budget.py provides rj_ps(fit, environment)."""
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
    """Cases side by side, two at a time, each in its own simulator."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, case, build_dir, name=name, rebuild=False) for name, case in cases.items()}
        return {name: future.result() for name, future in futures.items()}


def print_ramp(record, fit):
    ramp = runs.ramp_figures(record, fit)
    print(f"ramp_unlocks = {max(ramp['slips'], ramp['flags'])}")
    print(f"ramp_slips = {ramp['slips']}")
    print(f"ramp_lock_flags = {ramp['flags']}")
    print(f"ramp_fine_steps = {ramp['fine_steps']}")
    print(f"# ramp: fine codes {ramp['fine_range'][0]} to {ramp['fine_range'][1]}, "
          f"vtune {ramp['vtune_range'][0]:.3f} to {ramp['vtune_range'][1]:.3f} V")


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
    records = _run_cases(build_dir, cases)
    print(f"cold_lock_us = {runs.cold_lock_us(records['cold'], fit):.2f}")
    print_ramp(records["ramp"], fit)
    print_monitor(records["monitor"], fit)
    print(f"# model runs: {time.time() - started:.0f} s wall")
    return records


def ramp_stage(fit, folder):
    records = _run_cases(_logic(folder), {"ramp": runs.ramp_case(fit)})
    print_ramp(records["ramp"], fit)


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
