"""Crossings of the sign-off corners: a corner's header moved to another temperature, supplies or passives."""

import os
import re
import sys
from pathlib import Path

from sscg.spiceio import SimulationOutputError

VARIABLE = "SSCG_CROSSING"

# Each crossing runs on the corner of its MOS process and changes only the
# entries named here; the hbt and diode corners stay with the process.
CROSSINGS = {
    "ss_cold": {"process": "ss", "temp": -40.0, "vdd": 1.14, "vcc": 2.375},
    "ff_hot": {"process": "ff", "temp": 125.0, "vdd": 1.14, "vcc": 2.375},
    "ss_fast_rc": {"process": "ss", "res": "bcs", "cap": "bcs"},
    "ff_slow_rc": {"process": "ff", "res": "wcs", "cap": "wcs"},
}

# a mismatch sample's header names the same sections with _mismatch
PATTERNS = {
    "temp": re.compile(r"^\s*\.temp\s+\S+\s*$", re.I),
    "vdd": re.compile(r"^\s*\.param\s+vdd\s*=\s*\S+\s*$", re.I),
    "vcc": re.compile(r"^\s*\.param\s+vcc\s*=\s*\S+\s*$", re.I),
    "res": re.compile(r"^\s*\.lib\s+\S*cornerRES\.lib\s+res_(wcs|typ|bcs)(_mismatch)?\s*$", re.I),
    "cap": re.compile(r"^\s*\.lib\s+\S*cornerCAP\.lib\s+cap_(wcs|typ|bcs)(_mismatch)?\s*$", re.I),
}
MOS_LINE = re.compile(r"^\s*\.lib\s+\S*cornerMOSlv\.lib\s+mos_(tt|ss|ff|sf|fs)(_mismatch)?\s*$", re.I)


def replacement(key, value, line):
    if key == "temp":
        return f".temp {value:g}"
    if key in ("vdd", "vcc"):
        return f".param {key}={value:g}"
    return re.sub(rf"{key}_(wcs|typ|bcs)(_mismatch)?\s*$", rf"{key}_{value}\2", line.rstrip())


def crossed_header(text, name):
    """The header text moved to crossing `name`; every entry it changes must appear exactly once."""
    if name not in CROSSINGS:
        raise SimulationOutputError(f"unknown crossing {name!r}; known: {', '.join(CROSSINGS)}")
    crossing = CROSSINGS[name]
    changes = {key: value for key, value in crossing.items() if key != "process"}

    lines = text.splitlines()
    processes = [match[1].lower() for match in map(MOS_LINE.match, lines) if match]
    if processes != [crossing["process"]]:
        raise SimulationOutputError(f"crossing {name} needs mos_{crossing['process']} in the header, "
                                    f"found {processes or 'none'}")

    found = {key: 0 for key in changes}
    for index, line in enumerate(lines):
        for key, value in changes.items():
            if PATTERNS[key].match(line):
                lines[index] = replacement(key, value, line)
                found[key] += 1
    wrong = [key for key, count in found.items() if count != 1]
    if wrong:
        raise SimulationOutputError(f"header has no single line for {', '.join(wrong)} of crossing {name}")
    return "\n".join([f"* crossing {name}", *lines]) + "\n"


def crossed_environment(environment, name):
    """The sign-off variables of the crossing; the header is written to SIGNOFF_DIR."""
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_PROCESS"):
        if not environment.get(key):
            raise SimulationOutputError(f"crossing {name} needs {key}")
    if name in CROSSINGS and environment["SIGNOFF_PROCESS"] != CROSSINGS[name]["process"]:
        raise SimulationOutputError(f"crossing {name} needs a {CROSSINGS[name]['process']} corner, "
                                    f"not {environment['SIGNOFF_PROCESS']!r}")

    text = crossed_header(Path(environment["SIGNOFF_HEADER"]).read_text(), name)
    path = Path(environment["SIGNOFF_DIR"]) / f"header_{name}.spice"
    path.write_text(text)

    changed = {"SIGNOFF_HEADER": str(path)}
    for key, value in CROSSINGS[name].items():
        if key != "process":
            changed[f"SIGNOFF_{key.upper()}"] = f"{value:g}" if isinstance(value, float) else value
    return changed


def enter(name=None):
    """Moves this process to the crossing named in SSCG_CROSSING (or `name`); does nothing when neither is set."""
    name = name or os.environ.get(VARIABLE, "")
    if not name:
        return None
    changed = crossed_environment(os.environ, name)
    os.environ.update(changed)
    print(f"# crossing {name}: {', '.join(f'{key} {value}' for key, value in CROSSINGS[name].items())}; "
          f"header {changed['SIGNOFF_HEADER']}")
    sys.stdout.flush()
    return name
