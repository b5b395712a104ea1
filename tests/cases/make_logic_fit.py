#!/usr/bin/env python3
"""Writes tests/cases/logic_fit_tt.json, the model fit that the logic bench closes its loops around.

Run from the project's root:

    python3 tests/cases/make_logic_fit.py [--out build/logic_fit]

It runs the model's fit at tt as signoff/sscg.toml has it, on the block schematics and
the ring's extracted layout (signoff sim ... model_fit, after make layout-gds),
takes the fit.json that run leaves, and stores it with where and when it was made.
"""

import argparse
import datetime
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.fit import Fit  # noqa: E402

GENERATOR = "tests/cases/make_logic_fit.py"
CORNER = "tt"
TARGET = ROOT / "tests" / "cases" / f"logic_fit_{CORNER}.json"


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


def run_fit(out):
    """Runs the fit into out; returns the command (without its folder), fit.json and the run's printed lines."""
    command = ["signoff", "sim", "signoff/sscg.toml", "model_fit", "--corner", CORNER]
    result = subprocess.run(command + ["--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    (out / "make_logic_fit.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit(f"the fit run failed (exit {result.returncode}); see {out / 'make_logic_fit.log'}")
    found = sorted(out.glob(f"**/{CORNER}/**/fit.json"))
    if len(found) != 1:
        raise SystemExit(f"expected one fit.json under {out}, found {len(found)}")
    log = found[0].parent / "command.log"
    printed = log.read_text() if log.is_file() else ""
    return " ".join(command), found[0], printed


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/logic_fit", help="folder of the fit run")
    arguments = parser.parse_args(argv)
    out = (ROOT / arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    commit = git("rev-parse", "HEAD")
    dirty = bool(git("status", "--porcelain", "--untracked-files=no", "--", "model", "spice", "sscg",
                     "signoff", "layout"))
    command, path, printed = run_fit(out)
    fit = Fit.from_json(path.read_text())
    if fit.corner != CORNER or not fit.source.startswith("measured"):
        raise SystemExit(f"{path} holds a fit at '{fit.corner}' from '{fit.source}', not one measured at {CORNER}")

    figures = [line for line in printed.splitlines() if line.startswith(("fit_", "crossover_", "phase_margin"))]
    if not figures:
        raise SystemExit(f"the fit run printed no figures beside {path}")
    record = {
        "generated": True,
        "generator": GENERATOR,
        "command": command,
        "commit": commit + (" with local changes to the model, decks or configuration" if dirty else ""),
        "date": datetime.date.today().isoformat(),
        "corner": CORNER,
        "made_from": "schematic, ring extracted" if "extracted layout of ring" in fit.source else "schematic",
        "figures": figures,
        "fit": json.loads(fit.to_json()),
    }
    TARGET.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {TARGET.relative_to(ROOT)} from {path}")
    for line in figures:
        print(line)


if __name__ == "__main__":
    main(sys.argv[1:])
