"""Draws the ring oscillator of spice/ring.sp into build/layout/ring.gds."""
import os
import re
import shutil
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "ring.gds")
USAGE = "usage: ring.py [--out GDS] [--png PNG] [--node]"

# column geometry (um). Four slices are stacked, stage 1 at the top; a slice is one
# stage with its p node block to the right and its n block, mirrored, to the left.
PAIR_OFFSET = 3.6          # npn centres at +-PAIR_OFFSET from the column's axis
STAGE_BASE = 16.0          # tail's active, from the slice's origin
SLICE_PITCH = 32.0
# stage 4 sits above stage 3, so that no tap has to span more than two slices
SLICE_ORDER = (1, 2, 4, 3)
BLOCK_Y = 29.0             # node blocks' lower edge in a slice
STRAP_X = 1.9              # node strap's centre in a node block, over the varactor
RUN_GAP = 0.93             # p's input run lies this far under n's
# Bias and code lines under each node block, bottom up, in the order of the block's
# columns. vss runs between the tail bias lines and vcc, because these lines run
# side by side under every block and a tail gate line beside vcc carries vcc's
# ripple to every tail; vb stays beside vcc, which it is meant to follow. The same
# order holds in the trunks that bring the lines down to the periphery.
BUS = [("ibias", 0.4), ("nbc", 0.4), ("vss", 1.2), ("vcc", 1.2), ("vb", 0.6)] + \
      [("qb%d" % i, 0.4) for i in range(4, -1, -1)] + [("qf%d" % i, 0.4) for i in range(4, -1, -1)]
BUS_SPACE = 0.6
STAGE_LINES = ("ibias", "nbc", "vss", "vcc")
LINE_END = 12.5            # the stage's lines run in to this distance from the axis
# Tap channels between the stage and its blocks: p taps on the right, n on the left,
# each track between two vss shields, so every tap sees the same neighbours.
CHANNEL_X = 16.0           # innermost shield
TRACK_WIDTH, TRACK_SPACE = 0.3, 1.2
# node blocks start this far from the axis, their ties 0.6 um clear of the outer shield
BLOCK_X = CHANNEL_X + 8 * (TRACK_WIDTH + TRACK_SPACE) + TRACK_WIDTH / 2 + 0.6 + 0.6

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


def bundle_lines(bottom):
    """Centre height of every line under a node block, bottom up, and the bundle's top edge."""
    heights, edge = {}, bottom
    for name, width in BUS:
        heights[name] = edge + width / 2
        edge += width + BUS_SPACE
    return heights, edge - BUS_SPACE


def channel():
    """Shield and track centres of the p channel, inner to outer; track k carries tap k + 1."""
    pitch = TRACK_WIDTH + TRACK_SPACE
    shields = [CHANNEL_X + 2 * k * pitch for k in range(5)]
    tracks = [CHANNEL_X + (2 * k + 1) * pitch for k in range(4)]
    return shields, tracks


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


def slice_offsets():
    """Height of each stage's slice in the column, by stage."""
    return {k: (len(SLICE_ORDER) - 1 - SLICE_ORDER.index(k)) * SLICE_PITCH for k in SLICE_ORDER}


def track_spans(offsets, y_strap, runs, dummy_base):
    """Bottom and top of every tap's track, by tap: from its stage's strap to the next
    stage's runs, and for tap 4 on to the dummy's base. Every track is drawn as long as
    the longest, with the extra below it as far as the lowest track reaches and the
    rest above."""
    needed = {}
    for k in (1, 2, 3, 4):
        points = [offsets[k] + y_strap] + [offsets[k % 4 + 1] + y for y in runs]
        if k == 4:
            points.append(dummy_base)
        needed[k] = (min(points) - 0.21, max(points) + 0.21)
    length = max(top - bottom for bottom, top in needed.values())
    low = min(bottom for bottom, _ in needed.values())
    spans = {}
    for k, (_, top) in needed.items():
        bottom = max(top - length, low)
        spans[k] = (bottom, bottom + length)
    return spans


def run_heights(y_npn):
    """Heights in a slice of the base bars and of the p and n input runs under the pair."""
    run_n = y_npn - 1.9
    return {"base": y_npn - 1.14, "run_n": run_n, "run_p": run_n - RUN_GAP}


def run_ends(crossed=False):
    """Inner end of the p and n runs and the x where each climbs to its base. Each run
    starts at the channel's outer track whichever track it takes, and n's runs on past
    its base by RUN_GAP, so that both come out as long as p's. Stage 1 takes the
    previous stage's outputs crossed, each to the base on its own side."""
    a = PAIR_OFFSET
    ends = {"p": -a, "n": a + RUN_GAP}
    climbs = {"p": a, "n": -a} if crossed else {"p": -a, "n": a}
    return ends, climbs


def run_lengths(y_npn, crossed=False):
    """Drawn length of the p and n input runs, from the outer track to the base."""
    h = run_heights(y_npn)
    outer = channel()[1][-1]
    ends, _ = run_ends(crossed)
    p = (outer - ends["p"]) + (h["base"] - h["run_p"])
    n = (outer + ends["n"]) + (h["base"] - h["run_n"])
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
    # The kit's PCell library writes and deletes fixed names in the temporary
    # folder while it loads, so two drawings at once (a fault's build beside
    # another) break each other. Each drawing gets a folder of its own.
    tempfile.tempdir = tempfile.mkdtemp(prefix="ring_pcells_")
    try:
        try:
            import klayout.db as db
            import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
        except ImportError as error:
            sys.exit("ring.py: cannot load KLayout or the kit's PCell library (%s); run it with $PYTHON_EXE" % error)
        drawing = Drawing(db, paths, out)
        drawing.run(node_only="--node" in args)
        if "--png" in args:
            drawing.picture(option(args, "--png"))
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)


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
        if node_only:
            # the node block alone, its ports labelled, to check it against ring_node
            for net, points in self.node_pins.items():
                port = {"q": net[1:]}.get(net[0], net)
                self.label(block, "Metal1" if net != "vb" else "Metal3", points[0][0], points[0][1], port)
            self.label(block, "TopMetal1", 20.0, NODE_BAR[0] + 0.5, "node")
            return self.write(block)
        stage = self.stage()
        self.lines, bundle_top = bundle_lines(0.0)
        # the bundle's top line stays clear of the block's ties
        self.bundle_bottom = BLOCK_Y - 0.42 - BUS_SPACE - bundle_top
        self.lines = {name: y + self.bundle_bottom for name, y in self.lines.items()}
        trunk_x = BLOCK_X + width + 1.0
        self.trunk = {}
        for name, line_width in BUS:
            self.trunk[name] = trunk_x + line_width / 2
            trunk_x += line_width + BUS_SPACE
        top = self.layout.create_cell("ring")
        self.offsets = slice_offsets()
        for k in range(1, 5):
            cell = self.layout.create_cell("ring_slice%d" % k)
            self.slice(cell, block, stage, k)
            self.place(top, cell, 0, self.offsets[k])
        self.block_shield(top, self.offsets[SLICE_ORDER[0]] + SLICE_PITCH)
        self.dummies(top)

        # tap tracks, each between two vss shields that run the whole channel
        shields, tracks = channel()
        h = run_heights(self.y_npn)
        spans = track_spans(self.offsets, self.y_npn + 2.5, (h["run_p"], h["run_n"]), self.dummy_base)
        low, high = min(b for b, _ in spans.values()), max(t for _, t in spans.values())
        for sign in (1, -1):
            for k, (bottom, top_end) in spans.items():
                self.vwire(top, "Metal3", sign * tracks[k - 1], bottom, top_end, TRACK_WIDTH)
            for x in shields:
                self.vwire(top, "Metal3", sign * x, low, high, TRACK_WIDTH)

        # trunks: from the dummies' supply lines or the top slice's lines down past the lowest
        bottom_slice = SLICE_ORDER[-1]
        self.trunk_bottom = self.offsets[bottom_slice] + self.bundle_bottom - BUS_SPACE - 1.0
        for name, line_width in BUS:
            high = self.dummy_lines.get(name, self.offsets[SLICE_ORDER[0]] + self.lines[name])
            for sign in (1, -1):
                self.vwire(top, "Metal3", sign * self.trunk[name], self.trunk_bottom, high, line_width)
        # the supplies enter on the left trunk
        for name in ("vcc", "vss"):
            self.label(top, "Metal3", -self.trunk[name], self.offsets[SLICE_ORDER[0]] + self.lines[name], name)
        self.periphery(top)
        self.write(top)

    def write(self, top):
        os.makedirs(os.path.dirname(self.out), exist_ok=True)
        top.flatten(-1, True)
        # The tie cells carry a text (sub! or well) that makes the kit's LVS deck extract
        # them as tap devices; without it they are plain ties, as signoff and the
        # schematic take them.
        texts = top.shapes(self.layout.layer(63, 0))
        for shape in list(texts.each()):
            if shape.is_text() and shape.text_string.lower() in ("sub!", "well"):
                texts.erase(shape)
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
        Returns the cell; the slice draws the taps and the bias lines."""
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
        self.stage_pins = {"vcc": (0.0, y_load + 2.08), "ibias": tail["gate"], "nbc": casc["gate"]}
        for net in ("ibias", "nbc"):
            self.stack(c, self.stage_pins[net][0], self.stage_pins[net][1], "Metal1", "Metal2")
        # substrate ties: beside the tail and beside the pair
        self.hwire(c, "Metal1", -12.3, 13.0, tail["source"][2], 0.3)
        for x in (-12.3, 12.3):
            self.place(c, self.pcell("ptap1", w="0.78u", l="0.78u"), x - 0.39, tail["source"][2] - 0.39)
        for x in (-7.75, 7.75):
            self.place(c, self.pcell("ptap1", w="0.78u", l="0.78u"), x - 0.39, y_npn - 2.39)
        self.hwire(c, "Metal1", 7.75, 13.0, y_npn - 2.0, 0.3)
        self.vwire(c, "Metal1", 13.0, y_npn - 2.0, tail["source"][2], 0.3)
        self.hwire(c, "Metal1", -7.75, -7.6, y_npn - 2.0, 0.3)
        self.vwire(c, "Metal1", -7.6, y_npn - 2.0, tail["source"][2], 0.3)
        self.stack(c, 13.0, tail["source"][2], "Metal1", "Metal2")
        self.stage_pins["vss"] = (13.0, tail["source"][2])
        return c

    def block_shield(self, cell, y):
        """A vss line under a slice's bundle, which keeps the node bars of the slice below
        off its bias lines; above the top slice it gives that slice's node bars the same."""
        y_shield = y + self.bundle_bottom - BUS_SPACE - 0.2
        for sign in (1, -1):
            self.hwire(cell, "Metal4", sign * (BLOCK_X - 0.6), sign * self.trunk["vss"], y_shield, 0.4)
            self.stack(cell, sign * self.trunk["vss"], y_shield, "Metal3", "Metal4")

    def slice(self, cell, block, stage, k):
        """Slice k: its stage, both node blocks, the lines under the blocks, the straps from
        the collectors to the blocks and the inputs from the previous stage's tracks."""
        a = PAIR_OFFSET
        lines = self.lines
        shields, tracks = channel()
        self.place(cell, stage, 0, 0)
        self.place(cell, block, BLOCK_X, BLOCK_Y)
        self.place(cell, block, -BLOCK_X, BLOCK_Y, 180, True)

        # lines under the blocks out to the trunks; the stage's own cross both channels
        for name, width in BUS:
            inner = LINE_END if name in STAGE_LINES else BLOCK_X - 0.6
            for sign in (1, -1):
                self.hwire(cell, "Metal4", sign * inner, sign * self.trunk[name], lines[name], width)
                self.stack(cell, sign * self.trunk[name], lines[name], "Metal3", "Metal4")
        self.block_shield(cell, 0.0)
        for sign in (1, -1):
            for net, points in self.node_pins.items():
                for px, py in points:
                    x = sign * (BLOCK_X + px)
                    if net != "vb":
                        self.stack(cell, x, BLOCK_Y + py, "Metal1", "Metal3")
                    self.vwire(cell, "Metal3", x, BLOCK_Y + py, lines[net])
                    self.stack(cell, x, lines[net], "Metal3", "Metal4")
            for x in shields:
                self.stack(cell, sign * x, lines["vss"], "Metal3", "Metal4")

        # stage bias from the left, its supplies from the right
        for net, x in (("ibias", -14.0), ("nbc", -15.0)):
            px, py = self.stage_pins[net]
            self.hwire(cell, "Metal2", px, x, py)
            self.vwire(cell, "Metal2", x, py, lines[net])
            self.stack(cell, x, lines[net], "Metal2", "Metal4")
        px, py = self.stage_pins["vss"]
        self.vwire(cell, "Metal2", px, py, lines["vss"])
        self.stack(cell, px, lines["vss"], "Metal2", "Metal4")
        px, py = self.stage_pins["vcc"]
        self.stack(cell, px, py, "Metal2", "Metal4")
        self.hwire(cell, "Metal4", px, 14.2, py, 1.0)
        self.vwire(cell, "Metal4", 14.2, lines["vcc"], py, 1.0)

        # straps: each collector out on TopMetal1 over the channel to its block's node,
        # dropping to its own track on the way
        y_strap = self.y_npn + 2.5
        for sign in (1, -1):
            self.hwire(cell, "TopMetal1", sign * a, sign * (BLOCK_X + STRAP_X), y_strap, 1.64)
            self.stack(cell, sign * tracks[k - 1], y_strap, "Metal3", "TopMetal1")

        # inputs from the previous stage's tracks, on Metal2 under the pair
        h = run_heights(self.y_npn)
        ends, climbs = run_ends(crossed=k == 1)
        previous = tracks[(k - 2) % 4]
        for sign, tap in ((1, "p"), (-1, "n")):
            run = h["run_" + tap]
            self.hwire(cell, "Metal2", sign * tracks[-1], ends[tap], run)
            self.stack(cell, sign * previous, run, "Metal2", "Metal3")
            self.stack(cell, climbs[tap], run, "Metal1", "Metal2")
            self.vwire(cell, "Metal1", climbs[tap], run, h["base"])

    # periphery: devices in a row under a channel of Metal3 tracks, one track a net
    def periphery(self, top):
        self.pins = []
        y0 = self.trunk_bottom - 2.0 - 12.0 - 0.7 * 50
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
        x = self.chain(top, x, y0, 0.5, 19.3, 5, "pd", "pt") + 2.0
        x = self.cap(top, x, y0 + 9.7, 74.0, 74.0, "pt", "vcc") + 2.0
        x = self.device(top, x, y0, "hvp", 40.0, 1.0, 4, "vt", "pt", "vcc")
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
        self.channel(top, y0 + 12.0)

    def pin(self, net, x, y, layer="Metal2"):
        if layer == "Metal1":
            self.stack(self.top_cell, x, y, "Metal1", "Metal2")
        self.pins.append((net, x, y))

    def clear_of_radials(self, x, width):
        """Keeps the periphery's devices out from under the risers to the trunks."""
        low, high = min(self.trunk.values()) - 1.5, max(self.trunk.values()) + 1.5
        for start, end in ((-high, -low), (low, high)):
            if x < end and x + width > start:
                x = end
        return x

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
        """ring_dummy on the fourth stage's taps: a half above each channel in the npn's own
        orientation, its base on the tap's track, fed by two supply lines from the trunks.
        Also the port labels of taps 1 to 3 on their node bars."""
        half = self.layout.create_cell("ring_dummy_half")
        self.place(half, self.npn, 0, 0)
        # emitter up to its resistor, whose far end is tied to vss
        self.vwire(half, "Metal2", 0.0, 0.0, 4.5)
        self.stack(half, 0.0, 4.5, "Metal1", "Metal2")
        self.place(half, self.pcell("rppd", w="0.5u", l="13.5u", b="0", ps="0.18u"), -0.25, 4.78)
        self.hwire(half, "Metal1", -2.0, 0.0, 18.56, 0.3)
        self.vwire(half, "Metal1", -2.0, 16.56, 18.56, 0.3)
        self.place(half, self.pcell("ptap1", w="0.78u", l="0.78u"), -2.39, 16.17)
        self.stack(half, -2.0, 18.56, "Metal1", "Metal2")
        self.vwire(half, "Metal2", -2.0, 18.56, 20.0)
        self.stack(half, -2.0, 20.0, "Metal2", "Metal4")
        # collector up to vcc
        self.hwire(half, "Metal1", 0.9, 2.0, 1.13, 0.24)
        self.stack(half, 2.0, 1.13, "Metal1", "Metal2")
        self.vwire(half, "Metal2", 2.0, 1.13, 21.8)
        self.stack(half, 2.0, 21.8, "Metal2", "Metal4")

        _, tracks = channel()
        xd = (tracks[0] + tracks[-1]) / 2
        yd = self.offsets[SLICE_ORDER[0]] + self.y_npn + 2.5 + 0.82 + 0.5 + 3.33
        self.dummy_lines = {"vss": yd + 20.0, "vcc": yd + 21.8}
        self.dummy_base = yd - 1.14
        for sign in (1, -1):
            self.place(top, half, sign * xd, yd)
            self.hwire(top, "Metal1", sign * (xd + 0.9), sign * tracks[-1], yd - 1.14, 0.24)
            self.stack(top, sign * tracks[-1], yd - 1.14, "Metal1", "Metal3")
            for name, x in (("vss", -2.0), ("vcc", 2.0)):
                self.hwire(top, "Metal4", sign * xd + x, sign * self.trunk[name], self.dummy_lines[name], 1.2)
                self.stack(top, sign * self.trunk[name], self.dummy_lines[name], "Metal3", "Metal4")
        # tap ports on the node bars of stages 1 to 3
        for stage in (1, 2, 3):
            for sign, name in ((1, "p"), (-1, "n")):
                y = self.offsets[stage] + BLOCK_Y + sum(NODE_BAR) / 2
                self.label(top, "TopMetal1", sign * (BLOCK_X + 20.0), y, "%s%d" % (name, stage))

    def channel(self, top, y):
        """One Metal3 track a net; each pin climbs to its track on Metal2. Nets with a trunk
        go on up to both of its trunks on Metal2."""
        nets = sorted({net for net, _, _ in self.pins} | set(self.trunk))
        ports = subckt_ports(open(os.path.join(ROOT, "spice", "ring.sp")).read())
        for k, net in enumerate(nets):
            ty = y + 0.7 * k
            xs = [px for n, px, _ in self.pins if n == net]
            if net in self.trunk:
                for x in (-self.trunk[net], self.trunk[net]):
                    xs.append(x)
                    self.stack(top, x, ty, "Metal2", "Metal3")
                    self.vwire(top, "Metal2", x, ty, self.trunk_bottom)
                    self.stack(top, x, self.trunk_bottom, "Metal2", "Metal3")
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
