"""Draws the ring oscillator of spice/ring.sp into build/layout/ring.gds."""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "ring.gds")
USAGE = "usage: ring.py [--out GDS] [--png PNG] [--node]"

# ring geometry (um)
PAIR_OFFSET = 3.6          # npn centres at +-PAIR_OFFSET from a side's axis
DROP_OFFSET = 0.45         # input drops at +-DROP_OFFSET
STAGE_BASE = 16.0          # tail's active, from the ring's centre
TRACK_GAP = 2.5            # outn's tap track runs this far outside outp's
BLOCK_INNER = 6.0          # node blocks start this far from a side's axis
STRAP_X = 1.9              # node strap's centre in a node block, over the varactor
# loops inner to outer; a bank's lines in the order of their columns, so that every
# gate line reaches its own loop before the loop's corner. vss runs between the tail
# bias lines and vcc, because the loops run beside each other all round the square
# and ibias beside vcc once carried 51 fF of vcc's ripple to every tail's gate; vb
# stays beside vcc, which it is meant to follow.
BUS = [("ibias", 0.4), ("nbc", 0.4), ("vss", 1.2), ("vcc", 1.2), ("vb", 0.6)] + \
      [("qb%d" % i, 0.4) for i in range(4, -1, -1)] + [("qf%d" % i, 0.4) for i in range(4, -1, -1)]
BUS_SPACE = 0.6

# MIM w, l and switch w, ng for bits 4 down to 0
COARSE = [(5.8, 5.8, 9.6, 8), (2.9, 5.8, 4.8, 4), (2.9, 2.9, 2.4, 2), (1.45, 2.9, 1.2, 1), (1.45, 1.45, 0.6, 1)]
FINE = [(4.56, 4.56, 2.4, 2), (2.28, 4.56, 1.2, 1), (2.28, 2.28, 0.6, 1), (1.14, 2.28, 0.3, 1), (1.15, 1.15, 0.15, 1)]  # LSB: 1.15 um, as 1.14 falls under MIM.f's 1.30 um2
TM1_MIN, TM1_SPACE = 1.64, 1.64
CAP_Y = 4.2                # MIM bottom edge in a node block
NODE_BAR = (11.4, 13.2)    # node's TopMetal1 bar in a node block


def kit_paths(pdk_root):
    kit = os.path.join(pdk_root or "", "ihp-sg13g2")
    return {"python": os.path.join(kit, "libs.tech", "klayout", "python"),
            "cells": os.path.join(kit, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds"),
            "colours": os.path.join(kit, "libs.tech", "klayout", "tech", "sg13g2.lyp")}


def check_kit(paths):
    for key in ("python", "cells"):
        if not os.path.exists(paths[key]):
            return "ring.py: kit file missing: %s (is PDK_ROOT set to the IHP kit?)" % paths[key]
    return None


def subckt_ports(text, name="ring"):
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ValueError("no .subckt %s" % name)


def bus_radii(inner):
    """Centre radius of every bus loop, inner to outer, and the band's outer edge."""
    radii, edge = {}, inner
    for name, width in BUS:
        radii[name] = edge + width / 2
        edge += width + BUS_SPACE
    return radii, edge - BUS_SPACE


def tm1_pad(width):
    return max(width + 0.12, TM1_MIN)


def fine_unit(width):
    """Offsets in a fine unit from the first MIM's left edge: end of the node's
    TopMetal1, top via centre, second MIM's left edge and the unit's pitch."""
    extra = (tm1_pad(width) - width) / 2
    node_end = width + extra
    link_start = node_end + TM1_SPACE
    via = link_start + 0.82
    second = link_start + 2.03
    link_end = second + width + extra
    return node_end, via, second, link_end + TM1_SPACE + (TM1_MIN - min(f[0] for f in FINE)) / 2


def block_columns():
    """Left MIM edge of every cap column in a node block, and the block's width."""
    x = 5.6                # first coarse column, clear of the varactor's three-finger well
    cols = {}
    for bit, (w, _, sw, _) in enumerate(COARSE):
        cols["c%d" % (4 - bit)] = x
        x += max(w + 1.5, 3.0)
    coarse_end = x - 1.5 + (tm1_pad(COARSE[-1][0]) - COARSE[-1][0]) / 2
    x = coarse_end + TM1_SPACE + (tm1_pad(FINE[0][0]) - FINE[0][0]) / 2
    for bit, (w, _, _, _) in enumerate(FINE):
        cols["f%d" % (4 - bit)] = x
        x += fine_unit(w)[3]
    return cols, x


def tap_heights(y_npn):
    """Heights of the tap wires in a side: the out tracks of p and n, the collector's
    via, and the runs of n and p under the pair to the bases. The tracks swap at each
    corner, and p's run sits lower by the pair's offset less the drop offset, so that
    p and n come out equal in length."""
    inner = y_npn + 5.5
    run_n = y_npn - 1.9
    return {"inner": inner, "outer": inner + TRACK_GAP, "rise": y_npn + 2.5,
            "run_n": run_n, "run_p": run_n - (PAIR_OFFSET - DROP_OFFSET), "base": y_npn - 1.14}


def tap_lengths(y_npn, crossed=False):
    """Drawn length of the p and n wires from one stage's collectors to the next stage's bases."""
    h = tap_heights(y_npn)
    a, e = PAIR_OFFSET, DROP_OFFSET
    run = a - e if crossed else a + e
    p = (h["inner"] - h["rise"]) + (h["outer"] - a) + (h["inner"] + e) + (h["outer"] - h["run_p"]) + run \
        + (h["base"] - h["run_p"])
    n = (h["outer"] - h["rise"]) + (h["inner"] + a) + (h["outer"] - e) + (h["inner"] - h["run_n"]) + run \
        + (h["base"] - h["run_n"])
    return p, n


def option(args, name, default=None):
    if name not in args:
        return default
    if args.index(name) + 1 >= len(args):
        sys.exit(USAGE)
    return args[args.index(name) + 1]


def main(args):
    out = os.path.abspath(option(args, "--out", OUT))
    # an earlier drawing must not outlive a failed one
    if os.path.exists(out):
        os.remove(out)
    paths = kit_paths(os.environ.get("PDK_ROOT", ""))
    problem = check_kit(paths)
    if problem:
        sys.exit(problem)
    sys.path[:0] = [paths["python"], os.path.join(paths["python"], "pycell4klayout-api", "source", "python")]
    try:
        import klayout.db as db
        import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
    except ImportError as error:
        sys.exit("ring.py: cannot load KLayout or the kit's PCell library (%s); run it with $PYTHON_EXE" % error)
    drawing = Drawing(db, paths, out)
    drawing.run(node_only="--node" in args)
    if "--png" in args:
        drawing.picture(option(args, "--png"))


class Drawing:
    LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0),
              "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
              "NWell": (31, 0)}
    METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

    def __init__(self, db, paths, out):
        self.db = db
        self.paths = paths
        self.out = out
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layer = {k: self.layout.layer(*v) for k, v in self.LAYERS.items()}
        self.pcells = {}
        self.strip_log = []
        kit = db.Layout()
        kit.read(paths["cells"])
        if kit.cell("npn13G2") is None:
            sys.exit("ring.py: npn13G2 not found in %s" % paths["cells"])
        self.npn = self.layout.create_cell("npn13G2")
        self.npn.copy_tree(kit.cell("npn13G2"))

    # primitives
    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None or cell.bbox().empty():
                sys.exit("ring.py: the kit's PCell %s %s could not be made" % (name, params))
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, parent, child, x, y, rot=0, mirror=False):
        parent.insert(self.db.DCellInstArray(child.cell_index(), self.db.DCplxTrans(1.0, rot, mirror, x, y)))

    def box(self, cell, layer, x0, y0, x1, y1):
        cell.shapes(self.layer[layer]).insert(self.db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def hwire(self, cell, layer, x0, x1, y, w=0.3):
        self.box(cell, layer, min(x0, x1) - w / 2, y - w / 2, max(x0, x1) + w / 2, y + w / 2)

    def vwire(self, cell, layer, x, y0, y1, w=0.3):
        self.box(cell, layer, x - w / 2, min(y0, y1) - w / 2, x + w / 2, max(y0, y1) + w / 2)

    def stack(self, cell, x, y, bottom, top):
        """Kit via stack from bottom to top, with pads of minimum area on the metals between."""
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}
        if top == "TopMetal1":
            params.update(vt1_columns=1, vt1_rows=1)
        self.place(cell, self.pcell("via_stack", **params), x, y)
        first = 0 if bottom == "GatPoly" else self.METALS.index(bottom)
        for metal in self.METALS[first:self.METALS.index(top) + 1]:
            if metal != "TopMetal1":
                self.box(cell, metal, x - 0.21, y - 0.21, x + 0.21, y + 0.21)

    def label(self, cell, layer, x, y, text):
        cell.shapes(self.layout.layer(self.LAYERS[layer][0], 25)).insert(self.db.DText(text, x, y))

    def shapes_of(self, cell, layer):
        region = self.db.Region(cell.begin_shapes_rec(self.layer[layer])).merged()
        return sorted((p.bbox().to_dtype(self.layout.dbu) for p in region.each()), key=lambda b: b.left)

    # a kit MOS: gate strap above, drains up to a Metal2 bar, sources down to a Metal1 bar
    def mos(self, cell, kind, w, l, ng, x, y):
        name = {"lvn": "nmos", "lvp": "pmos", "hvn": "nmosHV", "hvp": "pmosHV"}[kind]
        dev = self.pcell(name, w="%gu" % w, l="%gu" % l, ng=str(ng))
        self.place(cell, dev, x, y)
        active = self.shapes_of(dev, "Activ")[0]
        strips = [x + (b.left + b.right) / 2 for b in self.shapes_of(dev, "Metal1")]
        gates = [(x + b.left, x + b.right) for b in self.shapes_of(dev, "GatPoly")]
        top = y + active.top
        gx, gy = x - 0.35, top + 0.33
        self.strip_log += strips + [gx]
        self.box(cell, "GatPoly", gx - 0.15, top + 0.08, gates[-1][1], top + 0.5)
        self.stack(cell, gx, gy, "GatPoly", "Metal1")
        dy, sy = top + 0.95, y - 0.5
        drains = strips[1::2]
        for sx in drains:
            self.box(cell, "Metal1", sx - 0.08, top - 0.1, sx + 0.08, dy)
            self.stack(cell, sx, dy, "Metal1", "Metal2")
        for sx in strips[0::2]:
            self.box(cell, "Metal1", sx - 0.08, sy, sx + 0.08, y + 0.1)
        self.hwire(cell, "Metal2", drains[0], drains[-1], dy, 0.3)
        self.hwire(cell, "Metal1", strips[0], strips[-1], sy, 0.3)
        if kind.endswith("p"):
            # bulk tie below the source bar, in the device's well
            gap = 1.0 if kind == "hvp" else 0.8
            self.place(cell, self.pcell("ntap1", w="1u", l="1u"), strips[0] - 0.5, y - gap - 1.0)
            self.vwire(cell, "Metal1", strips[0], sy, y - gap - 0.5, 0.3)
            # the well reaches 1.24 um around the tie, so the buried layer that the rules
            # derive from the well covers the tie's own and leaves no narrow piece
            margin = 0.62 if kind == "hvp" else 0.31
            self.box(cell, "NWell", min(strips[0] - 1.74, x - margin), y - gap - 2.24,
                     max(strips[0] + 1.74, x + active.right + margin), y)
        return {"gate": (gx, gy), "drain": (drains[0], drains[-1], dy), "source": (strips[0], strips[-1], sy),
                "left": x - 0.6, "right": x + active.right, "top": dy + 0.25, "strips": strips}

    def run(self, node_only=False):
        cols, width = block_columns()
        block = self.node_block(cols, width)
        # every stub must land inside its loop's side, at least a micron short of the corner
        offsets = bus_radii(0.0)[0]
        inner = max([45.0] + [BLOCK_INNER + x + 1.0 - offsets[net]
                              for net, points in self.node_pins.items() for x, _ in points])
        self.radii, self.outer = bus_radii(inner)
        if node_only:
            # the node block alone, its ports labelled, to check it against ring_node
            for net, points in self.node_pins.items():
                port = {"q": net[1:]}.get(net[0], net)
                self.label(block, "Metal1" if net != "vb" else "Metal3", points[0][0], points[0][1], port)
            self.label(block, "TopMetal1", 20.0, NODE_BAR[0] + 0.5, "node")
            return self.write(block)
        stage = self.stage()
        side = self.layout.create_cell("ring_side")
        crossed = self.layout.create_cell("ring_side_crossed")
        for cell, cross in ((side, False), (crossed, True)):
            self.side(cell, block, stage, cross)
        top = self.layout.create_cell("ring")
        # stage k on side k, clockwise from the top; stage 1 takes the crossed feedback
        self.place(top, crossed, 0, 0, 0)
        self.place(top, side, 0, 0, 270)
        self.place(top, side, 0, 0, 180)
        self.place(top, side, 0, 0, 90)
        for name, loop_width in BUS:
            r = self.radii[name]
            for y in (-r, r):
                self.hwire(top, "Metal4", -r, r, y, loop_width)
            for x in (-r, r):
                self.vwire(top, "Metal4", x, -r, r, loop_width)
        # the supplies enter on their loops, so the stages' current stays off the radial lines
        for name in ("vcc", "vss"):
            self.label(top, "Metal4", -self.radii[name], 0.0, name)
        self.periphery(top)
        self.write(top)

    def write(self, top):
        os.makedirs(os.path.dirname(self.out), exist_ok=True)
        top.flatten(-1, True)
        options = self.db.SaveLayoutOptions()
        options.add_cell(top.cell_index())
        self.layout.write(self.out, options)
        self.top = top
        print("ring.py: wrote %s (%.0f x %.0f um)" % (self.out, top.dbbox().width(), top.dbbox().height()))

    def picture(self, path):
        import klayout.lay as lay
        view = lay.LayoutView()
        view.load_layout(self.out, True)
        view.max_hier()
        view.load_layer_props(self.paths["colours"])
        view.zoom_fit()
        box = self.top.dbbox()
        view.save_image(path, 1200, int(1200 * box.height() / box.width()) + 20)
        print("ring.py: wrote %s" % path)

    def node_block(self, cols, width):
        """One ring_node for the right half of a side: x from the side's axis outward,
        y from the bus outward. Gate pins are left on Metal3 for the side to bring down."""
        c = self.layout.create_cell("ring_node")
        yc = CAP_Y
        mos_y = 0.9
        pins = {}
        self.hwire(c, "Metal1", 4.0, width - 1.0, 0.2, 0.4)
        for px in range(6, int(width) - 2, 6):
            self.place(c, self.pcell("ptap1", w="0.78u", l="0.78u"), px - 0.39, -0.39)

        def to_plate(m, right_limit):
            x = m["drain"][1] + 0.65
            self.plate_vias.append(x)
            self.hwire(c, "Metal2", m["drain"][1], x, m["drain"][2], 0.3)
            self.stack(c, x, m["drain"][2], "Metal2", "Metal5")
            self.vwire(c, "Metal5", x, m["drain"][2], yc - 0.3, 0.42)
            assert x + 0.21 < right_limit

        self.plate_vias = []

        # coarse bank
        for bit, (w, l, sw, ng) in enumerate(COARSE):
            name = "c%d" % (4 - bit)
            x = cols[name]
            self.place(c, self.pcell("cmim", w="%gu" % w, l="%gu" % l), x, yc)
            m = self.mos(c, "lvn", sw, 0.13, ng, x + 0.05, mos_y)
            pins["qb%d" % (4 - bit)] = [m["gate"]]
            self.vwire(c, "Metal1", m["source"][0], m["source"][2], 0.2, 0.3)
            to_plate(m, x + w + 0.6)
        coarse_right = x + w + (tm1_pad(w) - w) / 2

        # fine bank: each unit's keeper sits under its first MIM, its switch under the second
        for bit, (w, l, sw, ng) in enumerate(FINE):
            x = cols["f%d" % (4 - bit)]
            node_end, via_x, second, _ = fine_unit(w)
            extra = (tm1_pad(w) - w) / 2
            self.place(c, self.pcell("cmim", w="%gu" % w, l="%gu" % l), x, yc)
            self.place(c, self.pcell("cmim", w="%gu" % w, l="%gu" % l), x + second, yc)
            self.box(c, "Metal5", x - 0.6, yc - 0.6, x + via_x + 0.31, yc + max(l, 1.64) + 0.0)
            self.stack(c, x + via_x, yc + 0.82, "Metal5", "TopMetal1")
            self.box(c, "TopMetal1", x + node_end + TM1_SPACE, yc - extra, x + second + w + extra,
                     yc + max(l + extra, TM1_MIN))
            self.box(c, "TopMetal1", x - extra, yc - extra, x + node_end, NODE_BAR[0] + 0.1)
            k = self.mos(c, "lvn", 0.15, 0.13, 1, x + 0.3, mos_y)
            self.vwire(c, "Metal1", k["gate"][0], k["gate"][1], 0.2, 0.3)
            self.vwire(c, "Metal1", k["source"][0], k["source"][2], 0.2, 0.3)
            to_plate(k, x + via_x + 0.31)
            t = self.mos(c, "lvn", sw, 0.13, ng, x + second + 0.1, mos_y)
            pins["qf%d" % (4 - bit)] = [t["gate"]]
            self.vwire(c, "Metal1", t["source"][0], t["source"][2], 0.2, 0.3)
            to_plate(t, x + second + w + 0.6)

        # varactor in its own well: gate on the node, source, drain and well on vb
        v = self.mos(c, "hvp", 21.0, 0.4, 3, 1.0, 3.0)   # 21 um in three 7 um fingers, as spice/ring.sp
        self.stack(c, v["gate"][0], v["gate"][1], "Metal1", "TopMetal1")
        self.stack(c, v["source"][1], v["source"][2], "Metal1", "Metal3")
        self.hwire(c, "Metal2", v["drain"][1], v["drain"][1] + 0.8, v["drain"][2], 0.3)
        self.stack(c, v["drain"][1] + 0.8, v["drain"][2], "Metal2", "Metal3")
        self.vwire(c, "Metal3", v["drain"][1] + 0.8, v["drain"][2], v["source"][2], 0.3)
        self.hwire(c, "Metal3", v["source"][1], v["drain"][1] + 0.8, v["source"][2], 0.3)
        pins["vb"] = [(v["source"][1], v["source"][2])]

        # vss down to its loop where no gate line or plate via is near
        taken = [p[0][0] for p in pins.values()] + self.plate_vias + self.strip_log
        def clearance(x):
            return min(abs(x - t) for t in taken)
        pins["vss"] = [(max((10.0 + 0.1 * k for k in range(60)), key=clearance), 0.2),
                       (max((20.0 + 0.1 * k for k in range(100)), key=clearance), 0.2)]

        # node on TopMetal1: solid over the varactor and the coarse bank, fingers over the fine bank
        self.box(c, "TopMetal1", STRAP_X - 0.82, yc - 0.3, coarse_right, NODE_BAR[1])
        self.box(c, "TopMetal1", STRAP_X - 0.82, NODE_BAR[0], width - 1.0, NODE_BAR[1])
        self.node_pins = pins
        return c

    def stage(self):
        """One CML stage (ring_stage) about x = 0: tail, cascode, the npn pair and its loads.
        Returns the cell; the side draws the taps, the crossing and the bias lines."""
        c = self.layout.create_cell("ring_stage")
        a = PAIR_OFFSET
        tail = self.mos(c, "hvn", 80.0, 1.0, 16, -11.19, STAGE_BASE)
        casc = self.mos(c, "hvn", 40.0, 0.5, 8, -3.67, STAGE_BASE + 7.15)
        # tail drain to cascode source
        self.box(c, "Metal2", -4.4, tail["drain"][2] - 0.21, 4.4, casc["source"][2] + 0.36)
        for sx in casc["strips"][0::2]:
            self.stack(c, sx, casc["source"][2], "Metal1", "Metal2")
        # room under the pair for p's run to its base
        y_npn = casc["top"] + 0.25 + 3.33 + 2.5
        self.y_npn = y_npn
        for x in (-a, a):
            self.place(c, self.npn, x, y_npn)
        # emitters to the cascode's drain
        self.hwire(c, "Metal2", -a, a, y_npn, 0.6)
        self.stack(c, 0.0, y_npn, "Metal1", "Metal2")
        self.vwire(c, "Metal1", 0.0, y_npn, casc["drain"][2], 0.3)
        self.stack(c, 0.0, casc["drain"][2], "Metal1", "Metal2")
        # loads from vcc to the collectors
        y_load = y_npn + 5.0
        for x in (-a, a):
            self.place(c, self.pcell("rppd", w="1u", l="1.8u", b="0", ps="0.18u"), x - 0.5, y_load)
            self.vwire(c, "Metal1", x, y_npn + 1.3, y_load - 0.28, 0.5)
            self.stack(c, x, y_npn + 2.5, "Metal1", "TopMetal1")
        self.hwire(c, "Metal1", -a - 0.3, a + 0.3, y_load + 2.08, 0.3)
        self.stack(c, 0.0, y_load + 2.08, "Metal1", "Metal2")
        self.pins = {"vcc": (0.0, y_load + 2.08), "ibias": tail["gate"], "nbc": casc["gate"]}
        for net in ("ibias", "nbc"):
            self.stack(c, self.pins[net][0], self.pins[net][1], "Metal1", "Metal2")
        # substrate ties: beside the tail and beside the pair
        self.hwire(c, "Metal1", -12.3, 13.0, tail["source"][2], 0.3)
        for x in (-12.3, 12.3):
            self.place(c, self.pcell("ptap1", w="0.78u", l="0.78u"), x - 0.39, tail["source"][2] - 0.39)
        for x in (-7.75, 7.75):
            self.place(c, self.pcell("ptap1", w="0.78u", l="0.78u"), x - 0.39, y_npn - 2.39)
        self.hwire(c, "Metal1", 7.75, 13.0, y_npn - 2.0, 0.3)
        self.hwire(c, "Metal1", -7.75, -7.6, y_npn - 2.0, 0.3)
        self.vwire(c, "Metal1", -7.6, y_npn - 2.0, tail["source"][2], 0.3)
        self.stack(c, 13.0, tail["source"][2], "Metal1", "Metal2")
        self.stack(c, 13.0, y_npn - 2.0, "Metal1", "Metal2")
        self.pins["vss"] = (13.0, tail["source"][2])
        return c

    def side(self, cell, block, stage, crossed):
        """One side of the square: the stage, its taps on to the next side, and its two node
        blocks beyond the bus with p on the right."""
        a, e = PAIR_OFFSET, DROP_OFFSET
        y_npn = self.y_npn
        self.place(cell, stage, 0, 0)
        y = self.outer + 0.8
        self.place(cell, block, BLOCK_INNER, y)
        self.place(cell, block, -BLOCK_INNER, y, 180, True)
        for sign in (1, -1):
            for net, points in self.node_pins.items():
                for px, py in points:
                    x = sign * (BLOCK_INNER + px)
                    if net != "vb":
                        self.stack(cell, x, y + py, "Metal1", "Metal3")
                    self.vwire(cell, "Metal3", x, y + py, self.radii[net])
                    self.stack(cell, x, self.radii[net], "Metal3", "Metal4")
            # the tap's own node: out from the collector, then up well apart from its complement
            # to keep the coupling between the two, which a differential swing doubles, small
            x_strap = sign * (BLOCK_INNER + STRAP_X)
            jog = y_npn + 5.5 + TRACK_GAP + 2.0
            self.box(cell, "TopMetal1", sign * a - 0.82, y_npn + 2.5, sign * a + 0.82, jog + 0.82)
            self.hwire(cell, "TopMetal1", sign * a, x_strap, jog, 1.64)
            self.box(cell, "TopMetal1", x_strap - 0.82, jog, x_strap + 0.82, y + NODE_BAR[1])

        # stage supplies and bias up to their loops
        lines = {"vcc": 0.0, "nbc": -14.0, "ibias": -15.0, "vss": 13.0}
        for net, x in lines.items():
            px, py = self.pins[net]
            width = 1.0 if net in ("vss", "vcc") else 0.3
            self.hwire(cell, "Metal2", px, x, py, 0.3)
            self.vwire(cell, "Metal2", x, py, self.radii[net], width)
            self.stack(cell, x, self.radii[net], "Metal2", "Metal4")

        # taps: out on Metal4 to the next side's corner, where p and n swap tracks, and in
        # on Metal3 from this side's corners; n runs to its base on Metal2 under p's drop
        h = tap_heights(y_npn)
        inner, outer = h["inner"], h["outer"]
        self.vwire(cell, "Metal4", a, h["rise"], inner)
        self.hwire(cell, "Metal4", a, outer, inner)
        self.vwire(cell, "Metal4", -a, h["rise"], outer)
        self.hwire(cell, "Metal4", -a, inner, outer)
        self.stack(cell, -outer, inner, "Metal3", "Metal4")
        self.stack(cell, -inner, outer, "Metal3", "Metal4")
        self.hwire(cell, "Metal3", -outer, -e, inner)
        self.vwire(cell, "Metal3", -e, inner, h["run_n"])
        self.hwire(cell, "Metal3", -inner, e, outer)
        self.vwire(cell, "Metal3", e, outer, h["run_p"])
        # previous p to inp (left) and n to inn (right); stage 1 takes them crossed
        x_p, x_n = (a, -a) if crossed else (-a, a)
        self.hwire(cell, "Metal3", e, x_p, h["run_p"])
        self.stack(cell, x_p, h["run_p"], "Metal1", "Metal3")
        self.vwire(cell, "Metal1", x_p, h["run_p"], h["base"])
        self.stack(cell, -e, h["run_n"], "Metal2", "Metal3")
        self.hwire(cell, "Metal2", -e, x_n, h["run_n"])
        self.stack(cell, x_n, h["run_n"], "Metal1", "Metal2")
        self.vwire(cell, "Metal1", x_n, h["run_n"], h["base"])

    # periphery: devices in a row under a channel of Metal3 tracks, one track a net
    def periphery(self, top):
        self.pins = []
        y0 = -(self.outer + 0.8 + NODE_BAR[1] + 2.0) - 12.0 - 0.7 * 50
        self.row_y = y0
        x = -190.0
        self.hwire(top, "Metal1", x, x + 10.0, y0 - 4.5, 0.5)
        self.rail = (x, y0 - 4.5)
        x = self.cap(top, x + 2.0, y0 + 9.7, 58.0, 58.0, "vq", "vss") + 2.0
        x = self.chain(top, x, y0, 0.5, 19.3, 20, "vdd", "vq") + 2.0
        for name, bits in (("b", "qb"), ("f", "qf")):
            for bit in range(5):
                port, line, inner = "%s%d" % (name, bit), "%s%d" % (bits, bit), "%s%d_a" % (bits, bit)
                x = self.device(top, x, y0, "lvp", 0.5, 0.13, 1, inner, port, "vq")
                x = self.device(top, x, y0, "lvn", 0.3, 0.13, 1, inner, port, "vss")
                x = self.device(top, x, y0, "lvp", 2.0, 0.13, 1, line, inner, "vq")
                x = self.device(top, x, y0, "lvn", 1.0, 0.13, 1, line, inner, "vss") + 1.0
        x += 2.0
        # reference and enable
        x = self.device(top, x, y0, "hvn", 5.0, 1.0, 1, "ibias", "ibias", "vss")
        x = self.device(top, x, y0, "hvn", 5.0, 1.0, 1, "pd", "ibias", "vss")
        x = self.device(top, x, y0, "hvn", 2.0, 0.45, 1, "ibias", "enb", "vss")
        x = self.device(top, x, y0, "lvn", 0.5, 0.13, 1, "enb", "en", "vss")
        x = self.device(top, x, y0, "lvp", 1.0, 0.13, 1, "enb", "en", "vdd") + 1.0
        x = self.device(top, x, y0, "hvp", 20.0, 1.0, 2, "pd", "pd", "vcc")
        x = self.device(top, x, y0, "hvp", 20.0, 1.0, 2, "nbc", "pd", "vcc")
        x = self.device(top, x, y0, "hvp", 40.0, 1.0, 4, "vt", "pd", "vcc")
        x = self.device(top, x, y0, "hvp", 40.0, 1.0, 4, "vb", "pd", "vcc")
        x = self.device(top, x, y0, "hvn", 40.0, 0.5, 4, "nbc", "nbc", "cg")
        x = self.device(top, x, y0, "hvn", 10.0, 1.0, 2, "cg", "cg", "vss")
        x = self.device(top, x, y0, "hvn", 40.0, 0.5, 4, "vb", "nbc", "ns")
        # varactor bias: the pair, its degeneration and its mirror
        x = self.device(top, x, y0, "hvp", 20.0, 0.5, 4, "nd", "vtune", "sa")
        x = self.device(top, x, y0, "hvp", 20.0, 0.5, 4, "vss", "vref", "sb")
        x = self.chain(top, x, y0, 1.0, 1.9, 1, "sa", "vt") + 1.0
        x = self.chain(top, x, y0, 1.0, 1.9, 1, "sb", "vt") + 1.0
        x = self.device(top, x, y0, "lvn", 4.0, 1.0, 1, "nd", "nd", "vss")
        x = self.device(top, x, y0, "lvn", 32.0, 1.0, 4, "ns", "nd", "vss") + 1.0
        x = self.chain(top, x, y0, 4.0, 16.3, 2, "vcc", "vb") + 1.0
        x = self.chain(top, x, y0, 1.0, 19.0, 5, "vb", "vss") + 2.0
        x = self.cap(top, x, y0 + 9.7, 36.0, 36.0, "vb", "vcc") + 2.0
        self.hwire(top, "Metal1", self.rail[0], x, self.rail[1], 0.5)
        for px in range(int(self.rail[0]) + 1, int(x) - 1, 5):
            self.place(top, self.pcell("ptap1", w="0.78u", l="0.78u"), px - 0.39, self.rail[1] - 0.39)
        self.pin("vss", self.rail[0] + 1.0, self.rail[1], "Metal1")
        self.dummies(top)
        self.channel(top, y0 + 12.0)

    def pin(self, net, x, y, layer="Metal2"):
        if layer == "Metal1":
            self.stack(self.top_cell, x, y, "Metal1", "Metal2")
        self.pins.append((net, x, y))

    def clear_of_radials(self, x, width):
        """Keeps the periphery's devices out from under the radial lines to the loops."""
        return 6.5 if x < 6.5 and x + width > -6.5 else x

    def device(self, top, x, y, kind, w, l, ng, drain, gate, source):
        self.top_cell = top
        x = self.clear_of_radials(x, ng * (l + 0.6) + 4.5)
        left = x + (2.3 if kind.endswith("p") else 0.8)
        m = self.mos(top, kind, w, l, ng, left, y)
        self.pin(gate, m["gate"][0], m["gate"][1], "Metal1")
        self.pin(drain, m["drain"][1], m["drain"][2])
        xs = m["right"] + 0.7
        self.hwire(top, "Metal1", m["source"][1], xs, m["source"][2], 0.3)
        self.pin(source, xs, m["source"][2], "Metal1")
        return xs + (2.4 if kind.endswith("p") else 0.9)

    def chain(self, top, x, y, w, l, count, first, last):
        """A resistor as count straight kit segments in series, joined on Metal1."""
        self.top_cell = top
        pitch = w + 1.4
        x = self.clear_of_radials(x, count * pitch + 1.0)
        segment = self.pcell("rppd", w="%gu" % w, l="%gu" % l, b="0", ps="0.18u")
        ends = []
        for k in range(count):
            sx = x + 0.5 + k * pitch
            self.place(top, segment, sx, y)
            ends.append((sx + w / 2, y - 0.28, y + l + 0.28))
        for k in range(count - 1):
            cy = ends[k][2] if k % 2 == 0 else ends[k][1]
            self.hwire(top, "Metal1", ends[k][0], ends[k + 1][0], cy, 0.3)
        self.pin(first, ends[0][0], ends[0][1], "Metal1")
        last_y = ends[-1][2] if count % 2 else ends[-1][1]
        # the far end steps aside, off the first end's climb to the channel
        self.hwire(top, "Metal1", ends[-1][0], ends[-1][0] + w / 2 + 0.6, last_y, 0.3)
        self.pin(last, ends[-1][0] + w / 2 + 0.6, last_y, "Metal1")
        return x + 1.2 + count * pitch

    def cap(self, top, x, y_top, w, l, plate_net, bottom_net):
        """A kit MIM hanging below y_top, its top plate and bottom plate brought up on Metal2."""
        self.top_cell = top
        x = self.clear_of_radials(x, w + 2.0)
        y = y_top - l - 1.6
        self.place(top, self.pcell("cmim", w="%gu" % w, l="%gu" % l), x + 0.6, y)
        pin_y = y + l + 1.41
        xt, xb = x + 2.5, x + 0.6 + w - 1.5
        self.box(top, "TopMetal1", xt - 0.82, y + l - 1.0, xt + 0.82, pin_y + 0.82)
        self.stack(top, xt, pin_y, "Metal2", "TopMetal1")
        self.box(top, "Metal5", xb - 0.3, y + l + 0.3, xb + 0.3, pin_y + 0.21)
        self.stack(top, xb, pin_y, "Metal2", "Metal5")
        self.pin(plate_net, xt, pin_y)
        self.pin(bottom_net, xb, pin_y)
        return x + 1.2 + w

    def dummies(self, top):
        """ring_dummy on the fourth stage's taps, just outside its node blocks, and the
        port labels of the other taps on their node bars."""
        half = self.layout.create_cell("ring_dummy_half")
        y_block = self.outer + 0.8
        bar_outer = -(y_block + NODE_BAR[1])
        xd, yd = bar_outer - 5.5, 16.0
        self.place(half, self.npn, 0, 0)
        self.hwire(half, "Metal1", 0.9, 2.1, -1.14, 0.24)
        self.stack(half, 2.1, -1.14, "Metal1", "TopMetal1")
        self.box(half, "TopMetal1", 1.28, -1.96, bar_outer - xd + 1.0, -0.32)
        self.place(half, self.pcell("rppd", w="0.5u", l="13.5u", b="0", ps="0.18u"), -5.25, -13.78)
        self.stack(half, -5.0, 0.0, "Metal1", "Metal2")
        self.hwire(half, "Metal2", -5.0, 0.0, 0.0, 0.3)
        self.hwire(half, "Metal1", -7.0, -5.0, -14.06, 0.3)
        self.vwire(half, "Metal1", -7.0, -14.06, -2.0, 0.3)
        self.place(half, self.pcell("ptap1", w="0.78u", l="0.78u"), -7.39, -2.39)
        self.hwire(half, "Metal1", 0.9, 4.3, 1.13, 0.24)
        self.stack(half, 4.3, 1.13, "Metal1", "Metal2")
        self.stack(half, -7.0, -14.06, "Metal1", "Metal2")
        for sign in (1, -1):
            self.place(top, half, xd, sign * yd, 0, sign < 0)
            self.pins.append(("vcc", xd + 4.3, sign * (yd + 1.13)))
            self.pins.append(("vss", xd - 7.0, sign * (yd - 14.06)))
        # tap ports on the node bars of stages 1 to 3
        for stage, angle in ((1, 0), (2, 270), (3, 180)):
            turn = self.db.DCplxTrans(1.0, angle, False, 0, 0)
            for sign, name in ((1, "p"), (-1, "n")):
                point = turn * self.db.DPoint(sign * (BLOCK_INNER + 20.0), y_block + sum(NODE_BAR) / 2)
                self.label(top, "TopMetal1", point.x, point.y, "%s%d" % (name, stage))

    def channel(self, top, y):
        """One Metal3 track a net; each pin climbs to its track on Metal2. Nets with a loop
        go on up to it on Metal2 through the gap between the bottom side's node blocks."""
        nets = sorted({net for net, _, _ in self.pins})
        looped = [name for name, _ in BUS]
        radial = {net: -4.9 + 0.7 * k for k, net in enumerate(looped)}
        ports = subckt_ports(open(os.path.join(ROOT, "spice", "ring.sp")).read())
        for k, net in enumerate(nets):
            ty = y + 0.7 * k
            xs = [px for n, px, _ in self.pins if n == net]
            if net in radial:
                xs.append(radial[net])
                self.stack(top, radial[net], ty, "Metal2", "Metal3")
                self.vwire(top, "Metal2", radial[net], ty, -self.radii[net])
                self.stack(top, radial[net], -self.radii[net], "Metal2", "Metal4")
            self.hwire(top, "Metal3", min(xs), max(xs), ty, 0.3)
            for n, px, py in self.pins:
                if n == net:
                    self.vwire(top, "Metal2", px, py, ty, 0.3)
                    self.stack(top, px, ty, "Metal2", "Metal3")
            if net in ports and net not in ("vcc", "vss"):
                self.label(top, "Metal3", min(xs), ty, net)
        self.channel_top = y + 0.7 * len(nets)


if __name__ == "__main__":
    main(sys.argv[1:])
