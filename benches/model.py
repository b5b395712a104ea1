#!/usr/bin/env python3
"""Phase-domain model at the run's corner: block benches, fit, then the model with the logic.

With an argument it runs one part only: fit, ramp (the temperature ramp) or bist
(the monitor over $PHASES prescaler phases).
"""

import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.bench import bist_stage, fit_stage, model_stage, print_budget, ramp_stage  # noqa: E402
from sscg.spiceio import SimulationOutputError  # noqa: E402

STAGES = ("all", "fit", "ramp", "bist")


def main(argv):
    stage = argv[1] if len(argv) > 1 else "all"
    if stage not in STAGES:
        raise ValueError(f"unknown part '{stage}'; valid: {' '.join(STAGES)}")
    start = time.process_time()
    folder = Path(os.environ["SIGNOFF_DIR"])
    fit = fit_stage()
    (folder / "fit.json").write_text(fit.to_json())
    if stage == "all":
        print_budget(fit, os.environ)
        model_stage(fit, folder)
    elif stage == "ramp":
        ramp_stage(fit, folder)
    elif stage == "bist":
        bist_stage(fit, folder, int(os.environ.get("PHASES", "8")))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - start + children.ru_utime + children.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (SimulationOutputError, KeyError, OSError, ValueError, RuntimeError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
