"""Nets of a subcircuit that a run restarted from a saved state must solve anew, read from its netlist.

A restart holds every node at its saved voltage through the operating point
except the nets that the next run changes. A net that stores nothing of its
own, such as the joint between two segments of a resistor that extraction
split, must follow those nets too, or the operating point holds it at its old
voltage and the changed net settles back towards it after the restart.
"""

import re

from sscg.spiceio import SimulationOutputError

KIT_DEVICES = {"cap_cmim", "rppd", "rsil", "rhigh", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos",
               "sg13_hv_pmos", "npn13g2"}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


def statements(text):
    """Lines of a SPICE netlist in lower case, continuations joined, comments dropped."""
    lines = []
    for line in text.lower().splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if lines:
                lines[-1] += " " + stripped[1:]
            continue
        lines.append(stripped)
    return lines


def subcircuits(text):
    """{name: (ports, body lines)} of every subcircuit that the text defines."""
    found, current = {}, None
    for line in statements(text):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1:
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def flat_devices(text, name):
    """Kit devices of subcircuit `name` with the nets that each joins, through every level the text defines.

    Returns (ports, {device: (model, [nets])}), named as ngspice names them
    below the instance: a device x1.xq1 in an instance x1 of the cell's own
    subcircuit, a net x1.e inside it and a port by the net it is wired to. A
    device's own nodes are then DEVICE.NODE.
    """
    cells = subcircuits(text)
    if name not in cells:
        raise SimulationOutputError(f"the netlist holds no subckt {name}")
    devices = {}

    def expand(cell, path, wiring, depth):
        if depth > 20:
            raise SimulationOutputError(f"subckt {cell} nests too deep")
        ports, body = cells[cell]
        for line in body:
            words = line.split()
            if not words[0].startswith("x"):
                continue
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                continue
            model, nets = plain[-1], plain[:-1]
            local = [wiring.get(net, f"{path}{net}") for net in nets]
            if model in KIT_DEVICES:
                devices[f"{path}{words[0]}"] = (model, local)
            elif model in cells:
                inner = cells[model][0]
                if len(inner) != len(local):
                    raise SimulationOutputError(f"{path}{words[0]} gives {len(local)} nets to {model}'s "
                                                f"{len(inner)} ports")
                expand(model, f"{path}{words[0]}.", dict(zip(inner, local)), depth + 1)
            else:
                raise SimulationOutputError(f"{path}{words[0]} is an instance of {model}, which is neither "
                                            "a kit device nor defined in the netlist")

    ports = cells[name][0]
    expand(name, "", {port: port for port in ports}, 0)
    return ports, devices


class Restart:
    """The nets and device nodes of one subcircuit instance that a restart solves anew.

    `solved` holds the ports whose outer nets the run solves anew, `rails` the
    ports on supply sources, and `named` matches the inner nets that the run
    changes. A MOS whose gate lies on a net of `switched` has its channel nets
    solved anew. Then every group of inner nets joined by devices whose nets
    all lie in the group, on solved nets or on rails is solved anew as well,
    and so are the own nodes of every device on a solved net.
    """

    def __init__(self, ports, devices, solved, rails, named, switched=()):
        unknown = (set(solved) | set(rails)) - set(ports)
        if unknown:
            raise SimulationOutputError(f"no port {', '.join(sorted(unknown))}")
        rails = set(rails)
        nets = {net for _, joined in devices.values() for net in joined}
        anew = set(solved) | {net for net in nets if net not in ports and named.match(net)}
        for model, joined in devices.values():
            if model in MOS and joined[1] in switched:
                anew |= {net for net in (joined[0], joined[2]) if net not in rails}

        # groups of inner nets joined by devices
        free = {net for net in nets if net not in ports and net not in anew}
        group = {net: net for net in free}

        def root(net):
            while group[net] != net:
                group[net] = group[group[net]]
                net = group[net]
            return net

        for _, joined in devices.values():
            inside = [net for net in joined if net in free]
            for net in inside[1:]:
                group[root(net)] = root(inside[0])
        members = {}
        for net in free:
            members.setdefault(root(net), set()).add(net)
        reaches = {key: set() for key in members}
        for _, joined in devices.values():
            inside = {root(net) for net in joined if net in free}
            for key in inside:
                reaches[key] |= set(joined)
        for key, held in members.items():
            if reaches[key] <= held | anew | rails:
                anew |= held

        self.nets = anew
        self.devices = {device for device, (_, joined) in devices.items() if any(net in anew for net in joined)}
        self.ports = set(ports)

    def __contains__(self, node):
        """Whether a node below the instance (`x1.e`, `x26.1`) is solved anew."""
        if node in self.ports:
            return False
        if node in self.nets:
            return True
        cut = node.rfind(".")
        return cut > 0 and node[:cut] in self.devices


# The ring's inner nets that follow vtune and the codes: the varactor bias and
# the code drivers. Its ports vtune, codes and enable are solved anew, and it
# sits on three supplies.
RING_NETS = re.compile(r"^(vb|vt|sa|sb|nd|ns|q[bf][0-4]|xq[bf][0-4][._]\w+)$")
RING_SOLVED = ("vtune", "b0", "b1", "b2", "b3", "b4", "f0", "f1", "f2", "f3", "f4", "en")
RING_RAILS = ("vcc", "vdd", "vss")


def ring_restart(netlist, switched=()):
    """The ring's nets and device nodes that a restart solves anew; `netlist` is flat_devices(text, "ring")."""
    ports, devices = netlist
    return Restart(ports, devices, RING_SOLVED, RING_RAILS, RING_NETS, switched)


def code_lines(old, new, kind="b"):
    """The ring's code lines (qb0 to qb4, or qf0 to qf4 with kind "f") that differ between two codes."""
    return [f"q{kind}{bit}" for bit in range(5) if ((old ^ new) >> bit) & 1]
