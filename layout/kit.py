"""What the layout scripts share: the kit's PCells placed one at a time (KLayout's Python module with the
IHP PCell library, copied into gdstk cells), the schematic read by instance name, MOS, rppd and MIM
items with their Metal2 pins, and the figures every script prints (LU.b distance, wide-metal spaces).
Each block's script (coa.py, dac.py, comparator.py) places and wires its own devices.
"""
import argparse
import atexit
import math
import os
import re
import shutil
import sys
import tempfile

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if not os.environ.get("PDK_ROOT"):
    sys.exit("layout: PDK_ROOT is not set")
KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]
import klayout.db as kdb  # noqa: E402

# The kit's PCell library writes each preprocessed PCell module to tempfile.gettempdir()/NAME_pre.py
# under a fixed name, runs it and removes it: two layout builds at once (the sign-off's fault copies
# build theirs side by side) take each other's file away, and the import stops with exit code 1
# (3 of 45 builds, three copies drawing the DAC at once). Each build gets a temporary folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="ppg-layout-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

L = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0), m3=(30, 0),
         v3=(49, 0), m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0), nwell=(31, 0), psd=(14, 0),
         tgo=(44, 0), extb=(111, 0), salb=(28, 0))
LABEL = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}

FMAX = 6.0       # widest MOS finger (um): rows stay about 6 um tall
RMAX = 50.0      # longest rppd segment (um)
GAP = 0.6        # active to active inside a well
WELL_GAP = 4.0   # active to active across n-wells of different nets (NBL.c: 3.2 between the ties' nBuLay)
TIE_GAP = 1.2    # tie active to device active
R_GAP = 0.6      # rppd body to body (their SalBlock, 0.2 um beyond each, merges)
PITCH = 0.5      # Metal3 track pitch (0.2 wide, 0.21 space, vias 0.22 apart)
COLUMN = 0.8     # Metal4 column pitch
SUPPLY = {"n": "VSS", "p": "VDD"}


def snap(x, grid=0.005):
    return round(round(x / grid) * grid, 4)


# ---------------------------------------------------------------- the schematic, by instance name
def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    unit = m[2].lower()
    scale = 1e6 if unit.startswith("meg") else {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}[unit[:1]]
    return float(m[1]) * scale


def read_schematic(path):
    """{name (without X): (model, [nets], {param: value})} of the file's one subcircuit."""
    lines, devices = [], {}
    for line in open(path):
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        at = next(i for i, w in enumerate(words) if "=" in w) if any("=" in w for w in words) else len(words)
        model, nets = words[at - 1], words[1:at - 1]
        params = {k.lower(): value(v) for k, v in (w.split("=", 1) for w in words[at:])}
        devices[words[0][1:]] = (model, nets, params)
    return devices


# ---------------------------------------------------------------- the kit's PCells, one at a time
CELLS = {}


def pcell(kind, **params):
    """A gdstk copy of one SG13_dev PCell variant, and its shapes by layer as boxes (um)."""
    key = (kind, tuple(sorted(params.items())))
    if key in CELLS:
        return CELLS[key]
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    variant = layout.create_cell(kind, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"layout: the kit has no PCell {kind}")
    top.insert(kdb.CellInstArray(variant.cell_index(), kdb.Trans()))
    top.flatten(True)
    name = kind + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
    cell, boxes = gdstk.Cell(re.sub(r"[^\w]", "", name)), {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                cell.add(gdstk.Label(shape.text.string, (shape.text.x / 1000, shape.text.y / 1000),
                                     layer=info.layer, texttype=info.datatype))
            else:
                points = [(p.x / 1000, p.y / 1000) for p in shape.polygon.each_point_hull()]
                cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
                b = shape.bbox()
                boxes.setdefault((info.layer, info.datatype), []).append((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
    CELLS[key] = (cell, boxes)
    return CELLS[key]


def um(x):
    return f"{snap(x, 0.001):g}u"


# ---------------------------------------------------------------- drawing primitives
class Drawing:
    def __init__(self, name):
        self.top = gdstk.Cell(name)
        self.pins = []       # (row, x, y, net, direction): a Metal2 drop from (x, y) to the net's track
        self.ties = []       # (row, x0, x1, y, net): tie strips, dropped to the channel below
        self.nplus = []      # N+ active boxes outside n-wells
        self.ptaps = []      # ptap active boxes

    def box(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=L[layer][0], datatype=L[layer][1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y, mirror=False):
        """A reference to cell at (x, y); mirror: reflected about the vertical line through x."""
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=math.pi if mirror else 0, x_reflection=mirror))

    def track(self, y, xs):
        """A Metal3 track at y over the x's (at least 0.6 um of them, M3.d); returns its left end."""
        x0, x1 = min(xs), max(max(xs), min(xs) + 0.6)
        self.box("m3", x0 - 0.3, y - 0.1, x1 + 0.3, y + 0.1)
        return x0 - 0.3

    def drop(self, x, y0, y1, ty):
        """A Metal2 line at x over y0..y1 and its Via2 onto the track at ty."""
        self.box("m2", x - 0.1, y0 - 0.145, x + 0.1, y1 + 0.145)
        self.square("v2", x, ty, 0.19)

    def column(self, x, ys):
        """A Metal4 column at x joining the tracks at the y's."""
        self.box("m4", x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)
        for y in ys:
            self.square("v3", x, y, 0.19)

    def via1(self, x, y):
        """Via1 with a Metal1 pad (0.21 x 0.29) and a Metal2 pad."""
        self.box("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.square("v1", x, y, 0.19)
        self.box("m2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


# ---------------------------------------------------------------- devices as row items
class Mos:
    """One PCell transistor (a whole device, a common-centroid unit or a dummy)."""

    def __init__(self, name, kind, w, l, ng, d, g, s, b):
        ng = max(ng, math.ceil(w / FMAX - 1e-9))
        while round(w / ng * 1000) % 5 and ng < 64:  # fingers on the 5 nm grid
            ng += 1
        self.name, self.kind, self.w, self.l, self.ng = name, kind, w, l, ng
        self.nets, self.body = (d, g, s), b
        self.cell, boxes = pcell("nmosHV" if kind == "n" else "pmosHV", w=um(w), l=um(l), ng=str(ng))
        active = max(boxes[L["activ"]], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.width, self.height = active[2], active[3]
        self.stripes = sorted((b[0] + b[2]) / 2 for b in boxes[L["m1"]])
        self.gates = sorted(b[:3:2] for b in boxes[L["poly"]])

    def draw(self, art, row, x, y, mirror=False, gate_x=None, beside=False):
        """The device with its active from (x, y). mirror: reflected about its own vertical centre
        line (stripe i keeps its net; the source stripe on the right). gate_x: the gate contact's x
        in the unreflected device, where the middle of the middle gate would leave too little Metal2
        space to the stripes' drops. beside: the same found here: where the drops leave no 0.21 um
        either side of a gate pin between them (L = 0.4 um), the contact goes 0.3 um beyond the
        source stripe's side of the active, in the GAP to the next device."""
        at = (lambda u: x + self.width - u) if mirror else (lambda u: x + u)
        art.place(self.cell, at(0), y, mirror)
        d, g, s = self.nets
        wf = self.height
        for i, cx in enumerate(self.stripes):
            art.via1(at(cx), y + wf - 0.15)
            art.pins.append((row, at(cx), y + wf - 0.15, s if i % 2 == 0 else d, False))
        bar = (y + wf + 0.18, y + wf + 0.58)
        mid = sum(self.gates[len(self.gates) // 2]) / 2
        ends = [self.gates[0][0], self.gates[-1][1]]
        if gate_x is not None:
            mid, ends = gate_x, [min(ends[0], gate_x - 0.2), max(ends[1], gate_x + 0.2)]
        elif beside and min(abs(mid - cx) for cx in self.stripes) < 0.41:
            mid, ends[0] = -0.3, -0.45
        art.box("poly", min(map(at, ends)), bar[0], max(map(at, ends)), bar[1])
        gx = at(mid)
        art.square("cont", gx, bar[0] + 0.2, 0.16)
        art.box("m1", gx - 0.13, bar[0] + 0.02, gx + 0.13, bar[0] + 0.38)  # M1.d: 0.09 um2
        art.via1(gx, bar[0] + 0.2)
        art.pins.append((row, gx, bar[0] + 0.2, g, False))
        if self.kind == "n":
            art.nplus.append((x, y, x + self.width, y + wf))


class Res:
    """One rppd segment of a resistor chain; the row joins the chain's segments and drops its two ends."""

    def __init__(self, name, w, l, chain, k, count, nets):
        self.name, self.chain, self.k, self.count, self.nets = name, chain, k, count, nets
        self.cell, _ = pcell("rppd", w=um(w), l=um(l), b="0")  # b = 0: no bends (CntB.h1)
        self.width, self.height, self.l = w, l, l

    def draw(self, art, row, x, y):
        art.place(self.cell, x, y)
        self.at = (x, y)

    def end(self, top):
        """The centre of the segment's top or bottom contact pad."""
        x, y = self.at
        return x + self.width / 2, (y + self.l + 0.28) if top else (y - 0.28)


def chains_in(segments):
    """The row's place of each segment (by id) and its chains, each in order of k."""
    place = {id(s): i for i, s in enumerate(segments)}
    chains = {}
    for s in segments:
        chains.setdefault(s.chain, []).append(s)
    for chain in chains.values():
        chain.sort(key=lambda s: s.k)
    return place, chains


def join_chains(art, row, segments):
    """Segment k ends at its bottom for k even (chains start at a top); links k alternate bottom, top.
    Neighbours are joined on Metal1, others by a Metal2 hop over the two segments between."""
    place, chains = chains_in(segments)
    for chain in chains.values():
        for k in range(len(chain) - 1):
            a, b = chain[k], chain[k + 1]
            top = k % 2 == 1
            (xa, ya), (xb, yb) = a.end(top), b.end(top)
            if abs(place[id(a)] - place[id(b)]) == 1:
                art.box("m1", min(xa, xb), ya - 0.15, max(xa, xb), ya + 0.15)
            else:
                art.via1(xa, ya)
                art.via1(xb, yb)
                art.box("m2", min(xa, xb) - 0.1, ya - 0.145, max(xa, xb) + 0.1, ya + 0.145)
        for s, net in ((chain[0], chain[0].nets[0]), (chain[-1], chain[-1].nets[1])):
            px, py = s.end(True)
            art.via1(px, py)
            art.pins.append((row, px, py, net, False))


class Cap:
    """One cap_cmim. Metal5 bottom-plate tab on the left, TopMetal1 top-plate strap on the right, each
    taken down to Metal2 by a via stack beside the cap: above it, or below it in a flipped row."""

    def __init__(self, name, w, l, top, bottom):
        self.name, self.nets = name, (top, bottom)
        self.cell, boxes = pcell("cmim", w=um(w), l=um(l))
        self.width, self.height, self.w, self.l = w + 1.2, l + 4.6, w, l
        # the PCell's TopMetal1 sits inside the plate by a margin that follows its TopVia1 grid (0.53 um
        # at 12.4 um): the strap reaches at least 0.1 um onto it
        tm1 = boxes[L["tm1"]][0]
        self.tm1_in = max(tm1[1], l - tm1[3])

    def draw(self, art, row, x, y, down=False):
        w, l = self.w, self.l
        x0 = x + 0.6
        cy = y + (4.0 if down else 0.6)  # the cap's own bottom edge
        art.place(self.cell, x0, cy)
        e = (lambda d: cy - d) if down else (lambda d: cy + l + d)  # d um beyond the pin side's plate edge
        span = lambda a, b: (min(e(a), e(b)), max(e(a), e(b)))  # from a to b um past that edge
        y0, y1 = span(-0.1, 2.6)
        art.box("m5", x0 - 0.6, y0, x0 + 1.2, y1)
        self.stack(art, row, x0 + 0.3, e(2.0), self.nets[1], down)
        y0, y1 = span(-max(0.5, self.tm1_in + 0.1), 4.0)
        art.box("tm1", x0 + w - 2.18, y0, x0 + w + 0.02, y1)
        y0, y1 = span(1.5, 4.0)
        art.box("m5", x0 + w - 2.2, y0, x0 + w, y1)
        art.square("tv1", x0 + w - 1.1, e(2.6), 0.42)
        self.stack(art, row, x0 + w - 1.1, e(3.6), self.nets[0], down)

    def pin_x(self):
        return (0.9, self.w - 0.5)

    @staticmethod
    def stack(art, row, px, py, net, down):
        for via, metal in (("v4", "m4"), ("v3", "m3"), ("v2", "m2")):
            art.square(via, px, py, 0.19)
            art.box(metal, px - 0.2, py - 0.2, px + 0.2, py + 0.2)
        art.pins.append((row, px, py, net, down))


def chain(name, nets, p, count):
    """A resistor as an even number of equal rppd segments."""
    l = p["l"] * 1e6
    count = max(count, math.ceil(l / RMAX - 1e-9))
    count += count % 2
    return [Res(f"{name}_{k}", p["w"] * 1e6, snap(l / count, 0.01), name, k, count, nets) for k in range(count)]


def interleave(names, parts):
    """Units of each name in the order A B C D D C B A A B C D ..."""
    count = len(parts[names[0]])
    order = [n for k in range(count) for n in (names if k % 2 == 0 else names[::-1])]
    seen = {n: 0 for n in names}
    out = []
    for n in order:
        out.append(parts[n][seen[n]])
        seen[n] += 1
    return out


# ---------------------------------------------------------------- figures of the drawn shapes
def lu_max(art, step=0.25):
    """Largest distance from any point of an N+ area outside an n-well to its nearest ptap (LU.b: 20 um)."""
    worst = 0.0
    for x0, y0, x1, y1 in art.nplus:
        nx, ny = max(1, math.ceil((x1 - x0) / step)), max(1, math.ceil((y1 - y0) / step))
        for i in range(nx + 1):
            for j in range(ny + 1):
                px, py = x0 + (x1 - x0) * i / nx, y0 + (y1 - y0) * j / ny
                worst = max(worst, min(math.hypot(max(a - px, 0, px - c), max(b - py, 0, py - d)) for a, b, c, d in art.ptaps))
    return worst


def wide_space(region, width, run, probe):
    """Narrowest space (um) beside the parts of a layer wider than width, over a run (projection)
    above run; None if nothing that wide has a neighbour within probe."""
    dbu = 1000
    merged = region.merged()
    wide_edges = (merged.sized(-int(width * dbu / 2)).sized(int(width * dbu / 2)) & merged).edges()
    if wide_edges.is_empty():
        return None
    pairs = merged.space_check(int(probe * dbu), False, kdb.Metrics.Projection, None, int(run * dbu))
    gaps = [p.distance() / dbu for p in pairs.each()
            if not (kdb.Edges(p.first) & wide_edges).is_empty() or not (kdb.Edges(p.second) & wide_edges).is_empty()]
    return min(gaps) if gaps else None


def arguments(doc, cell, *extra):
    """A layout script's command line: --schematic (analog/CELL.sp) and --out (build/gds/CELL.gds),
    and the script's own options, each given as (flag, help)."""
    parser = argparse.ArgumentParser(description=doc.splitlines()[0])
    parser.add_argument("--schematic", default=os.path.join(ROOT, "analog", f"{cell}.sp"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "gds", f"{cell}.gds"))
    for flag, text in extra:
        parser.add_argument(flag, help=text)
    return parser.parse_args()


def figures(path):
    layout = kdb.Layout()
    layout.read(path)
    top = layout.top_cell()

    def region(layer):
        index = layout.find_layer(*layer)
        r = kdb.Region()
        if index is not None:
            r.insert(top.begin_shapes_rec(index))
            r.transform(kdb.ICplxTrans(layout.dbu / 0.001))
        return r

    out = {}
    out["wide_space_m1_um"] = wide_space(region(L["m1"]), 0.3, 1.0, 5.0)
    for n, layer in enumerate(("m2", "m3", "m4", "m5"), 2):
        out[f"wide_space_m{n}_um"] = wide_space(region(L[layer]), 0.39, 1.0, 5.0)
        out[f"wide_space_m{n}_10um_um"] = wide_space(region(L[layer]), 10.0, 10.0, 5.0)
    out["wide_space_tm2_um"] = wide_space(region((134, 0)), 5.0, 50.0, 20.0)
    return out


# ---------------------------------------------------------------- output
def write(art, path):
    """Writes the drawing's top cell and its PCells to a GDS file; returns the cell's width and height."""
    lib = gdstk.Library(art.top.name, unit=1e-6, precision=1e-9)
    lib.add(art.top, *art.top.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    lib.write_gds(path)
    (x0, y0), (x1, y1) = art.top.bounding_box()
    return x1 - x0, y1 - y0


def report(art, path):
    """Prints the figures of a written drawing: lu_max_um and the wide-metal spaces."""
    print(f"lu_max_um = {lu_max(art):.2f}")
    for name, v in figures(path).items():  # none: no line that wide and long has a neighbour within 5 um
        print(f"{name} = {'none' if v is None else f'{v:.3f}'}")
    print(f"wrote {os.path.relpath(path, ROOT)}")
