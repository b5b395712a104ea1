"""Writes spice/ring.sp as the CDL netlist that the kit's KLayout LVS deck compares.

    python3 layout/cdl.py spice/ring.sp build/layout/ring.cdl

ngspice calls the kit's devices as subcircuits (x lines). The deck reads only
element lines as devices, so each kit device becomes an M, Q, R or C line, as
xschem writes its LVS netlists. Our own subcircuit calls stay x lines.
"""
import sys

LETTERS = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "sg13_hv_nmos": "M", "sg13_hv_pmos": "M",
           "npn13G2": "Q", "rppd": "R", "rsil": "R", "rhigh": "R", "cap_cmim": "C"}
PINS = {"M": 4, "Q": 4, "R": 3, "C": 2}
# the kit's npn13G2 has one emitter size, which its symbol writes out for LVS
NPN_EMITTER = "we=0.07u le=0.9u"


def logical_lines(text):
    """(first line number, line) for each line with its + continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


def convert(text, source="netlist"):
    """The CDL text of text; raises ValueError naming source for a line it can't place."""
    out, subckts, ends = [], set(), 0
    for number, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt":
            subckts.add(words[1])
        elif head == ".ends":
            ends += 1
        if head.startswith("."):
            if head not in (".subckt", ".ends", ".end", ".global"):
                raise ValueError(f"{source}:{number}: {words[0]} has no place in a CDL netlist")
            out.append(line)
            continue
        if head[0] != "x":
            raise ValueError(f"{source}:{number}: element {words[0]} is neither a kit device nor a subcircuit call")
        names = [k for k, w in enumerate(words) if "=" not in w]
        model = words[names[-1]]
        letter = LETTERS.get(model)
        if letter is None:
            out.append(line)
            continue
        pins = words[1:names[-1]]
        if len(pins) != PINS[letter]:
            raise ValueError(f"{source}:{number}: {model} needs {PINS[letter]} pins, {words[0]} has {len(pins)}")
        params = words[names[-1] + 1:]
        if letter == "Q":
            params = [NPN_EMITTER] + params
        out.append(" ".join([letter + words[0][1:]] + pins + [model] + params))
    if not subckts or ends != len(subckts):
        raise ValueError(f"{source}: {len(subckts)} .subckt lines against {ends} .ends")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 1
    try:
        with open(argv[1]) as handle:
            text = convert(handle.read(), argv[1])
        with open(argv[2], "w") as handle:
            handle.write(f"* {argv[1]} for the kit's LVS deck, written by layout/cdl.py\n" + text)
    except (OSError, ValueError) as error:
        print(f"cdl: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
