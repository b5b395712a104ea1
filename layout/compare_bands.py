"""Print ring_bands' figures for the schematic and the extracted ring side by side.

    python3 layout/compare_bands.py CORNER SCHEMATIC.log EXTRACTED.log

Each log is the command.log of a `signoff sim ... ring_bands` run, where the
bench prints its figures one a line. Every figure in FIGURES
must appear exactly once as `name = number` in each log; a missing, repeated or
unreadable figure stops the script with exit status 1.
"""
import re
import sys

FIGURES = [
    ("low_ghz", "lowest frequency, GHz"),
    ("high_ghz", "highest frequency, GHz"),
    ("overlap_pct", "smallest band overlap, %"),
    ("step_max_pct", "largest coarse step, %"),
    ("kvco_mhz_per_v", "Kvco at 3.0 GHz, MHz/V"),
    ("top_ghz", "top of the ring, GHz"),
    ("fine_lsb_pct", "fine LSB, %"),
    ("power_mw", "ring power, mW"),
]

LINE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")


def read_figures(text, source):
    """The figures of FIGURES in text, as floats; raises ValueError naming source."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in dict(FIGURES):
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{source}: {name} is printed more than once")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{source}: {name} = {value!r} is not a number") from None
    missing = [name for name, _ in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{source}: no line for {', '.join(missing)}")
    return found


def table(corner, schematic, extracted):
    """Rows of text: each figure, its schematic and extracted value, and the change."""
    rows = [f"ring_bands at {corner}: the schematic, which carries no wiring, against the extracted layout",
            f"{'figure':34s} {'schematic':>10s} {'extracted':>10s} {'change':>8s}"]
    for name, about in FIGURES:
        before, after = schematic[name], extracted[name]
        change = f"{100 * (after - before) / before:+.1f} %" if before else "n/a"
        rows.append(f"{about:34s} {before:10.4g} {after:10.4g} {change:>8s}")
    return rows


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 1
    corner, paths = argv[1], argv[2:]
    try:
        logs = []
        for path in paths:
            with open(path) as handle:
                logs.append(read_figures(handle.read(), path))
    except (OSError, ValueError) as error:
        print(f"compare_bands: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(corner, *logs)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
