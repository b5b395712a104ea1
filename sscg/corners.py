"""Corner names of the sign-off configuration, for the make targets."""

import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "sscg.limits.toml"


def corner_names(limits=LIMITS):
    with open(limits, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle).get("corner", [])]


def main(argv):
    names = corner_names()
    if len(argv) != 2 or argv[1] not in names:
        given = argv[1] if len(argv) > 1 else ""
        print(f"unknown corner '{given}'; valid corners: {' '.join(names)}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
