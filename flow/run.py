"""sscg_ctrl through the stock OpenROAD flow of ihp-sg13g2, then its route violations and its slack at slow and fast."""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sscg.flowreport import FlowReportError, corner_slack, route_violations, size  # noqa: E402

FLOW = ROOT / "flow"
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def work_folder():
    """An empty folder, so that every step runs again."""
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / "orfs" if base else ROOT / "build" / "flow"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder.resolve()


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise SystemExit("flow: FLOW_HOME does not hold the OpenROAD flow")
    return Path(home)


def run(command, log, environment=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT,
                                env={**os.environ, **(environment or {})})
    text = Path(log).read_text()
    if result.returncode != 0:
        sys.stderr.write(text[-3000:])
        raise SystemExit(f"flow: {command[0]} stopped with status {result.returncode} (log {log})")
    return text


def main():
    started = time.monotonic()
    work = work_folder()
    home = flow_home()
    platform = home / "platforms" / "ihp-sg13g2"
    results = work / "results" / "ihp-sg13g2" / "sscg_ctrl" / "base"
    final = results / "6_final.odb"

    # the stock flow
    run(["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", *STEPS], work / "flow.log")
    if not final.exists():
        raise SystemExit(f"flow: no {final}")

    # route violations and size
    report = work / "route_drc.rpt"
    report.unlink(missing_ok=True)
    text = run(["openroad", "-no_init", "-exit", str(FLOW / "check.tcl")], work / "check.log",
               {"SSCG_ODB": str(final), "SSCG_DRC": str(report)})
    try:
        if not report.exists():
            raise FlowReportError(f"check_drc wrote no {report}")
        violations = route_violations(report.read_text(), report.name)
        figures = size(text, "check.log")
        slack = {}
        for corner, liberty in LIBERTY.items():
            environment = {"SSCG_CORNER": corner, "SSCG_LIB": str(platform / "lib" / liberty),
                           "SSCG_ODB": str(final), "SSCG_SDC": str(FLOW / "sscg_ctrl.sdc"),
                           "SSCG_RULES": str(platform / "IHP_rcx_patterns.rules"),
                           "SSCG_SPEF": str(work / f"6_final_{corner}.spef")}
            log = work / f"sta_{corner}.log"
            slack[corner] = corner_slack(run(["openroad", "-no_init", "-exit", str(FLOW / "sta.tcl")], log,
                                             environment), corner, log.name)
    except FlowReportError as error:
        raise SystemExit(f"flow: {error}") from None

    children = os.times()
    print(f"cells = {figures['cells']:.0f}")
    print(f"flip_flops = {figures['flip_flops']:.0f}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.0f}")
    print(f"die_area_um2 = {figures['die_area_um2']:.0f}")
    print(f"cpu_s = {time.process_time() + children.children_user + children.children_system:.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    print(f"route_violations = {violations}")
    for corner, (setup, hold) in slack.items():
        print(f"setup_slack_{corner}_ns = {setup:.3f}")
        print(f"hold_slack_{corner}_ns = {hold:.3f}")


if __name__ == "__main__":
    main()
