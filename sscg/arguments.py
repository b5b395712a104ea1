"""Checks of the make targets' arguments and environment, run before any simulation starts."""

import os
import re
import subprocess
import sys
from pathlib import Path

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# RIPPLE is bounded by the rail's own 5 % tolerance. FM is bounded below because
# ring_psr simulates one whole ripple period of the ring, so 1 MHz is already a
# microsecond of transient, and above by the top of the band.
RIPPLE_RANGE = (0.0, 0.125)
FREQUENCY_RANGE = (1e6, 3.2e9)


class ArgumentError(ValueError):
    pass


def spice_number(text, unit):
    """The value of a SPICE number such as 10m, 10meg or 1e7, with an optional unit."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?(" + unit + ")?",
                         text.strip().lower())
    if not match:
        raise ArgumentError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def check_ripple(text):
    low, high = RIPPLE_RANGE
    try:
        value = spice_number(text, "v")
    except ArgumentError as error:
        raise ArgumentError(f"RIPPLE={error}; give volts on vcc as a SPICE number, for example 10m or 0.01") from None
    if not low < value <= high:
        raise ArgumentError(f"RIPPLE={text} is {value:g} V; it must be above 0 and at most 125 mV (10m is the row's)")


def check_frequency(text):
    low, high = FREQUENCY_RANGE
    try:
        value = spice_number(text, "hz")
    except ArgumentError as error:
        raise ArgumentError(f"FM={error}; give hertz as a SPICE number, for example 10e6 or 10meg") from None
    if not low <= value <= high:
        hint = " (M is milli in SPICE; write meg)" if re.search(r"\dm(?!eg)", text.lower()) else ""
        raise ArgumentError(f"FM={text} is {value:g} Hz{hint}; it must lie from 1 MHz to 3.2 GHz (10e6 is the row's)")


def check_count(name, text):
    if not re.fullmatch(r"[1-9]\d*", text.strip()):
        raise ArgumentError(f"{name}='{text}' must be a whole number of at least 1")


def check_kit(environment=os.environ):
    root = environment.get("PDK_ROOT", "")
    if not root:
        raise ArgumentError("PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2")
    if not (Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise ArgumentError(f"PDK_ROOT={root} holds no ihp-sg13g2 kit (ihp-sg13g2/libs.tech/ngspice/.spiceinit)")


def check_python(environment=os.environ):
    python = environment.get("PYTHON_EXE", "")
    if not python:
        raise ArgumentError("PYTHON_EXE is not set; set it to a Python that imports klayout")
    try:
        result = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, timeout=60)
    except OSError as error:
        raise ArgumentError(f"PYTHON_EXE={python} does not run ({error.strerror})") from None
    if result.returncode != 0:
        raise ArgumentError(f"PYTHON_EXE={python} cannot import klayout; set it to a Python that can")


def check(argv, environment=os.environ):
    kind, values = (argv[0], argv[1:]) if argv else ("", [])
    checks = {"ripple": (1, check_ripple), "frequency": (1, check_frequency),
              "count": (2, check_count), "kit": (0, lambda: check_kit(environment)),
              "python": (0, lambda: check_python(environment))}
    if kind not in checks or len(values) != checks[kind][0]:
        raise ArgumentError(f"usage: arguments.py {{{','.join(checks)}}} VALUE...; got {' '.join(argv) or 'nothing'}")
    checks[kind][1](*values)


def main(argv):
    try:
        check(argv[1:])
    except ArgumentError as error:
        print(error, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
