"""Logic bench: the Icarus reset test and the cocotb cases of sscg_ctrl around the model.

The cases close their loops around the fit measured at tt in tests/cases/logic_fit_tt.json.

Prints unknown_outputs (output bits ever unknown after reset) and failures
(missed checks of the cocotb cases, and cases that stopped without a verdict).
"""

import json
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The project root goes first, and this folder out: benches/model.py would shadow the model
# package wherever the root was already on the path behind it. The runner hands this path to
# the simulator as PYTHONPATH.
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path
                            if Path(entry or ".").resolve() not in (ROOT, ROOT / "benches")]

CASES = "tests.logic.cases"


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def reset_test(folder):
    build = folder / "reset"
    result = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "reset", f"BUILD={build}"],
                            capture_output=True, text=True)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    if len(found) != 1:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise SystemExit("the reset test printed no unknown_outputs")
    return int(found[0])


def sources():
    result = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "sources"],
                            capture_output=True, text=True, check=True)
    names = result.stdout.split()
    if not names:
        raise SystemExit("rtl/Makefile lists no sources")
    return [ROOT / "rtl" / name for name in names]


def cocotb_cases(folder, testcase=None):
    from cocotb_tools.runner import get_runner

    runner = get_runner("verilator")
    build = folder / "verilator"
    runner.build(sources=sources(), hdl_toplevel="sscg_ctrl", build_dir=build,
                 timescale=("1ns", "1ps"), log_file=folder / "build.log")
    checks = folder / "checks.jsonl"
    checks.unlink(missing_ok=True)
    checks.touch()
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    environment = {"LOGIC_CHECKS": str(checks)}
    runner.test(test_module=CASES, hdl_toplevel="sscg_ctrl", build_dir=build, test_dir=folder,
                results_xml=str(results), extra_env=environment, testcase=testcase,
                log_file=folder / "cases.log")
    return read_results(checks, results)


def read_results(checks, results):
    if not results.exists():
        raise SystemExit("the cocotb run left no results.xml")
    records = [json.loads(line) for line in checks.read_text().splitlines() if line.strip()]
    misses = [r for r in records if not r["passed"]]
    cases = ElementTree.parse(results).getroot().iter("testcase")
    stopped = []
    for case in cases:
        failed = case.find("failure") is not None or case.find("error") is not None
        name = case.get("name")
        if failed and not any(r["case"] == name for r in misses):
            stopped.append(name)
    for record in records:
        print(f"# {'pass' if record['passed'] else 'MISS'} {record['case']}.{record['check']}: {record['detail']}")
    for name in stopped:
        print(f"# MISS {name}: stopped without a verdict (see cases.log)")
    return len(records), len(misses) + len(stopped)


def fixture():
    """The measured fit the cases close their loops around; a missing or garbled one stops the bench."""
    from tests.logic.fixture import FixtureError, describe, load_fit
    try:
        fit = load_fit()
    except FixtureError as error:
        raise SystemExit(f"logic bench: {error}") from None
    print(f"# fit: {describe()}")
    print(f"# fit: {fit.icp * 1e6:.1f} uA, {fit.kvco() / 1e6:.0f} MHz/V in band {fit.nearest_band()}, "
          f"{fit.temp_coeff[0] * 1e6:.0f} ppm/K")


def main():
    folder = work_folder()
    start = time.process_time()
    fixture()
    unknown = reset_test(folder)
    testcase = sys.argv[1:] or None
    checked, failures = cocotb_cases(folder, testcase)
    children = os.times()
    cpu = time.process_time() - start + children.children_user + children.children_system
    print(f"checks = {checked}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
