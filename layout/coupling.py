"""Prints the extracted wiring capacitance from the ring's bias lines to vcc.

    python3 layout/coupling.py build/extracted/ring.spice

Only the wiring capacitors (C elements) of the extraction count. The varactor
bias filter xcb is a MIM device from vb to vcc, and is left out.
"""
import re
import sys

NETS = ["ibias", "nbc", "vb"]
SUPPLY = "vcc"
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?", re.IGNORECASE)


def farads(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"{text!r} is not a capacitance")
    return float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)


def coupling(text, source, nets=NETS, supply=SUPPLY):
    """Capacitance in farads from each of nets to supply; raises ValueError naming source."""
    lines, starts = [], []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
            starts.append(number)
    words = [line.split() for line in lines]
    if not any(w and w[0].lower() == ".subckt" for w in words) or not any(w and w[0].lower() == ".ends" for w in words):
        raise ValueError(f"{source}: no .subckt ... .ends")
    seen = set()
    total = dict.fromkeys(nets, 0.0)
    for line, number, w in zip(lines, starts, words):
        if not w or w[0][0] in "*.":
            seen.update(w[2:] if w and w[0].lower() == ".subckt" else [])
            continue
        seen.update(w[1:])
        if w[0][0] not in "cC":
            continue
        if len(w) < 4:
            raise ValueError(f"{source}:{number}: capacitor line too short: {line!r}")
        try:
            value = farads(w[3])
        except ValueError as error:
            raise ValueError(f"{source}:{number}: {error}") from None
        if value <= 0:
            raise ValueError(f"{source}:{number}: capacitance {w[3]} is not positive")
        for net in nets:
            if {w[1], w[2]} == {net, supply}:
                total[net] += value
    missing = [net for net in nets + [supply] if net not in seen]
    if missing:
        raise ValueError(f"{source}: no net {', '.join(missing)}")
    return total


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 1
    try:
        with open(argv[1]) as handle:
            total = coupling(handle.read(), argv[1])
    except (OSError, ValueError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    print(f"extracted wiring capacitance to {SUPPLY} ({argv[1]}):")
    for net, value in total.items():
        print(f"  {net:6s} {value * 1e15:8.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
