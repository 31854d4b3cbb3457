"""COA core layout: IHP SG13G2 PCells placed in rows and wired by hand-assigned tracks (gdstk).

Every size is read from analog/coa.sp by instance name. The cell is a stack of rows (the table ROWS),
bottom up: C_Z and bypass caps, the Z block (mirrors, X stage, floating pairs), the output pairs, the
Z block's rppd resistors, the bias, more bypass caps.
Above each row lies its channel: one Metal3 track for each net that the row (or the ties of the row
above) touches. Device terminals drop to their tracks on Metal2; a net found in several channels
gets one Metal4 column joining its tracks. Ties run under each row (ptap1; ntap1 in each n-well).

    $PYTHON_EXE layout/coa.py [--out build/gds/coa.gds]

Prints the area, lu_max_um (largest distance from N+ outside an n-well to a ptap; LU.b allows 20 um)
and wide_space_*_um, the narrowest space beside a wide line: Metal1 lines over 0.3 um wide (0.22 um
required), Metal2 to Metal5 over 0.39 um (0.24; _10um: width and run over 10 um, 0.6), TopMetal2
over 5 um with a 50 um run (5). "none": no such line has a neighbour within 5 um (20 um on TopMetal2).
"""
import argparse
import math
import os
import re
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if not os.environ.get("PDK_ROOT"):
    sys.exit("layout/coa.py: PDK_ROOT is not set")
KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]
import klayout.db as kdb  # noqa: E402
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
PORTS = "VDD VSS X Y OUTP OUTN VBN VBNC VBP VBPC".split()


def snap(x, grid=0.005):
    return round(round(x / grid) * grid, 4)


# ---------------------------------------------------------------- the schematic, by instance name
def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    unit = m[2].lower()
    scale = 1e6 if unit.startswith("meg") else {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}[unit[:1]]
    return float(m[1]) * scale


def read_schematic(path):
    """{name (without X): (model, [nets], {param: value})} of the subcircuit coa."""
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
        raise SystemExit(f"layout/coa.py: the kit has no PCell {kind}")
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


# ---------------------------------------------------------------- drawing helpers
class Drawing:
    def __init__(self):
        self.top = gdstk.Cell("coa")
        self.pins = []       # (row, x, y, net, direction): a Metal2 drop from (x, y) to the net's track
        self.ties = []       # (row, x0, x1, y, net): tie strips, dropped to the channel below
        self.nplus = []      # N+ active boxes outside n-wells
        self.ptaps = []      # ptap active boxes

    def box(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=L[layer][0], datatype=L[layer][1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))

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

    def draw(self, art, row, x, y):
        art.place(self.cell, x, y)
        d, g, s = self.nets
        wf = self.height
        for i, cx in enumerate(self.stripes):
            art.via1(x + cx, y + wf - 0.15)
            art.pins.append((row, x + cx, y + wf - 0.15, s if i % 2 == 0 else d, False))
        bar = (y + wf + 0.18, y + wf + 0.58)
        art.box("poly", x + self.gates[0][0], bar[0], x + self.gates[-1][1], bar[1])
        gx = x + sum(self.gates[len(self.gates) // 2]) / 2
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


def join_chains(art, row, segments):
    """Segment k ends at its bottom for k even (chains start at a top); links k alternate bottom, top.
    Neighbours are joined on Metal1, others by a Metal2 hop over the two segments between."""
    place = {id(s): i for i, s in enumerate(segments)}
    chains = {}
    for s in segments:
        chains.setdefault(s.chain, []).append(s)
    for chain in chains.values():
        chain.sort(key=lambda s: s.k)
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


# ---------------------------------------------------------------- placement table (hand-made)
# Rows bottom up. A name places that instance; ("cc", [names], units) splits each device into units
# in an ABCD DCBA order (dummies at both ends for transistors; for resistors, units are segments);
# "|" starts a new n-well (PMOS) or leaves a gap. Caps in the top row hang below their channel.
ROWS = [
    # C_Z (both halves, and the ZP-ZN cap of review R-10) and the PMOS mirror's bypass caps, right under the Z block
    ("c", ["CZP", "CZN", "CZZ", "CBP1", "CBP2"]),
    # Z block, NMOS: mirror pair and its cascodes interdigitated, half copy, floating NMOS, X stage
    ("n", [("cc", ["MZN1", "MZN2"], 2), "|", ("cc", ["MZN1C", "MZN2C"], 2), "|", "MZN3", "|", "MFN1", "MFN2", "|",
           "MNX", "|", "MNB"]),
    # Z block, PMOS: as above; MFP1 (well ZP), MFP2 (well GP2), MPX (well X), MPA (well A) in wells of their own
    ("p", [("cc", ["MZP1", "MZP2"], 2), "|", ("cc", ["MZP1C", "MZP2C"], 2), "MZP3", "|", "MFP1", "|", "MFP2", "|",
           "MPX", "|", "MPA"]),
    # output NMOS: M14 M16 M18 M20 common-centroid, cascodes and M16's current limiter beside; W's sink
    # (short W), cascode-gate diodes, replica stack
    ("n", [("cc", ["M14", "M16", "M18", "M20"], 2), "|", "M14C", "M20C", "ML16", "|", "MNB2C", "MNB2", "|", "MCNZ", "MCNO",
           "|", "MRFN", "MR14"]),
    # output PMOS: M13 M15 M17 M19 common-centroid, cascodes and M15's current limiter beside; GP2's
    # source (short GP2), cascode-gate diodes, replica (MRFP in well rp0)
    ("p", [("cc", ["M13", "M15", "M17", "M19"], 2), "M13C", "M19C", "ML15", "|", "MPT2", "MCPZ", "MCPO", "MR13", "|",
           "MRFP"]),
    # Z block, degeneration resistors: each matched pair interleaved segment by segment
    ("r", [("cc", ["RZP1", "RZP2"], 0), "|", "RZP3a", "RZP3b"]),
    ("r", [("cc", ["RZN1", "RZN2"], 0), "|", "RZN3a", "RZN3b"]),
    # NMOS bias: VBN units and their cascodes
    ("n", ["MBN1", "MBN1C", "MBN2", "MBN2C", "MBN3", "MBN3C", "MBN4", "MBN4C", "MNSB", "MNSBC"]),
    # PMOS bias: VPB diode and its copies
    ("p", ["MBP1", "MBP2", "MBP3", "MBP4", "MPSA"]),
    # the NMOS mirror's bypass caps and the half copy's, hung below the top channel
    ("c", ["CBN1", "CBN2", "CBP3", "CBN3"]),
]
MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p", "rppd": "r", "cap_cmim": "c"}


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


def items_of(entry, devices, used):
    """Row items for one table entry: a list of Mos/Res/Cap, in order."""
    def mos(name, scale=1.0, unit=None):
        model, nets, p = devices[name]
        tag = name if unit is None else f"{name}_u{unit}"
        ng = max(1, round(p.get("ng", 1) * scale))
        return Mos(tag, MODELS[model], snap(p["w"] * 1e6 * scale), p["l"] * 1e6, ng, *nets)

    if isinstance(entry, str):
        if entry not in devices:
            return []
        used.add(entry)
        model, nets, p = devices[entry]
        kind = MODELS.get(model)
        if kind in "np":
            return [mos(entry)]
        if kind == "r":
            return chain(entry, nets, p, 2)
        if kind == "c":
            return [Cap(entry, p["w"] * 1e6, p["l"] * 1e6, *nets)]
        raise SystemExit(f"layout/coa.py: no drawing for {entry} ({model})")
    _, names, units = entry
    names = [n for n in names if n in devices]
    if not names:
        return []
    used.update(names)
    if MODELS[devices[names[0]][0]] == "r":
        count = max(len(chain(n, devices[n][1], devices[n][2], 2)) for n in names)
        return interleave(names, {n: chain(n, devices[n][1], devices[n][2], count) for n in names})
    out = interleave(names, {n: [mos(n, 1.0 / units, u) for u in range(units)] for n in names})
    rail = SUPPLY[out[0].kind]
    dummy = lambda like, tag: Mos(tag, like.kind, like.w, like.l, like.ng, rail, rail, rail, rail)
    return [dummy(out[0], f"{names[0]}_dl")] + out + [dummy(out[-1], f"{names[0]}_dr")]


def build(devices):
    used, rows = set(), []
    for kind, entries in ROWS:
        groups = [[]]
        for entry in entries:
            if entry == "|":
                groups.append([])
            else:
                groups[-1] += items_of(entry, devices, used)
        rows.append([kind, [g for g in groups if g]])
    for name, (model, nets, p) in devices.items():
        if name not in used:  # not in the table: the first row of its kind
            kind = MODELS.get(model)
            row = next((r for r in rows if r[0] == kind), None)
            if row is None:
                raise SystemExit(f"layout/coa.py: no row for {name} ({model})")
            row[1].append(items_of(name, devices, used))
    return rows


# ---------------------------------------------------------------- placement and wiring
def draw(devices):
    art = Drawing()
    rows = build(devices)
    last = len(rows) - 1
    tie_nets = [set() if kind in "rc" else {"VSS"} if kind == "n" else {i.body for g in groups for i in g}
                for kind, groups in rows] + [set()]
    y, channels, widths = 0.0, [], []
    for r, (kind, groups) in enumerate(rows):
        x = 0.0
        if kind in "np":
            tie_y, dev_y = y, y + 1.0 + TIE_GAP
            tall = max(i.height for g in groups for i in g)
            row_top = dev_y + tall + 0.58 + 0.4
            for group in groups:
                body = {i.body for i in group}
                gx0 = x
                for item in group:
                    item.draw(art, r, x, dev_y)
                    x += item.width + GAP
                gx1 = x - GAP
                if kind == "p":
                    if len(body) != 1:
                        raise SystemExit(f"layout/coa.py: one n-well holds bodies {sorted(body)}")
                    tap, _ = pcell("ntap1", w=um(gx1 - gx0), l="1u")
                    art.place(tap, gx0, tie_y)
                    art.box("nwell", gx0 - 0.7, tie_y - 0.7, gx1 + 0.7, dev_y + tall + 0.9)
                    art.box("psd", gx0 - 0.2, dev_y - 0.4, gx1 + 0.2, dev_y + tall + 0.7)
                    art.ties.append((r, gx0, gx1, tie_y + 0.5, body.pop()))
                    x += WELL_GAP - GAP
                else:
                    x += 1.5
            x1 = x - (WELL_GAP if kind == "p" else 1.5)
            if kind == "n":
                tap, _ = pcell("ptap1", w=um(x1), l="1u")
                art.place(tap, 0, tie_y)
                art.ties.append((r, 0, x1, tie_y + 0.5, "VSS"))
                art.ptaps.append((0, tie_y, x1, tie_y + 1.0))
            art.box("tgo", -0.8, tie_y - 0.5, x1 + 0.8, dev_y + tall + 0.8)
        elif kind == "r":
            base = y + 1.0
            tall = max(i.height for g in groups for i in g)
            for group in groups:
                for item in group:
                    item.draw(art, r, x, base)
                    x += item.width + R_GAP
                x += 1.0
                join_chains(art, r, group)
            x1 = x - R_GAP - 1.0
            for group in groups:  # one pSD, EXTBlock and SalBlock over each group: no slivers between bodies
                gx0, gx1 = group[0].at[0], group[-1].at[0] + group[-1].width
                for layer, grow, y0, y1 in (("psd", 0.18, -0.61, 0.61), ("extb", 0.18, -0.61, 0.61), ("salb", 0.2, 0, 0)):
                    art.box(layer, gx0 - grow, base + y0, gx1 + grow, base + max(i.l for i in group) + y1)
            row_top = base + tall + 0.43 + 0.6
        else:
            down = r == last and r > 0
            below = [p[1] for p in art.pins if p[0] == r - 1] if down else []
            for group in groups:
                for item in group:
                    while down and any(abs(x + px - b) < 0.6 for px in item.pin_x() for b in below):
                        x += 0.1
                    item.draw(art, r, x, y, down)
                    x += item.width + 3.0
            x1 = x - 3.0
            row_top = y + max((i.height for g in groups for i in g), default=0) + 0.6
        widths.append(x1)
        channels.append(row_top)
        if r < last:
            nets = ({p[3] for p in art.pins if p[0] == r} | tie_nets[r + 1]
                    | {i.nets[k] for g in rows[r + 1][1] for i in g if r + 1 == last and rows[r + 1][0] == "c" for k in (0, 1)}
                    | (set(PORTS) if r == last - 1 else set()))
            y = row_top + 0.4 + PITCH * (len(nets) + 1) + 0.6
    return art, rows, channels, widths


def wire(art, rows, channels):
    """Tracks per channel (nets in order of first use from the left), Metal2 drops, Metal4 columns."""
    n_rows = len(rows)
    last_channel = n_rows - 1 if rows[-1][0] != "c" else n_rows - 2
    ups = {r: [p for p in art.pins if p[0] == r and not p[4]] for r in range(n_rows)}
    downs = {r: [p for p in art.pins if p[0] == r + 1 and p[4]] for r in range(n_rows)}
    # Tie drops, one every 10 um of strip. Nets dropped from above get the channel's top tracks, one
    # track clear of the rest, so a tie drop need only keep clear of rising drops of those nets.
    tie_nets = {r: {t[4] for t in art.ties if t[0] == r + 1} | {p[3] for p in downs[r]} for r in range(n_rows)}
    for r, x0, x1, ty, net in art.ties:
        if r == 0:
            continue
        below, x = [p[1] for p in ups[r - 1] if p[3] in tie_nets[r - 1] and p[3] != net], x0 + 0.6
        while x < x1 - 0.3:
            c = x
            while any(abs(c - b) < 0.6 for b in below) and c < x1 - 0.3:
                c += 0.1
            if c < x1 - 0.3:
                art.via1(c, ty)
                downs[r - 1].append((r, c, ty, net, True))
            x = c + 10.0
    tracks, extent = {}, {}
    for r in range(last_channel + 1):
        order = []
        for p in sorted(ups[r], key=lambda p: p[1]):
            if p[3] not in order and p[3] not in tie_nets[r]:
                order.append(p[3])
        if r == last_channel:
            order += [p for p in PORTS if not any(p in t for t in tracks.values()) and p not in order and p not in tie_nets[r]]
        order += [None] + sorted(tie_nets[r])
        tracks[r] = {net: channels[r] + 0.4 + PITCH * i for i, net in enumerate(order) if net}
    # columns: one per net found in several channels, near its pins
    where = {}
    for r, t in tracks.items():
        for net in t:
            where.setdefault(net, []).append(r)
    taken, columns = set(), {}
    for net in sorted(where, key=lambda n: (-len(where[n]), n)):
        if len(where[net]) < 2:
            continue
        xs = [p[1] for p in art.pins if p[3] == net] or [1.0]
        want = max(1, round(sum(xs) / len(xs) / COLUMN))
        slot = min((s for s in range(1, 2000) if s not in taken), key=lambda s: abs(s - want))
        taken.add(slot)
        columns[net] = slot * COLUMN
    for r in tracks:
        for net, ty in tracks[r].items():
            xs = [p[1] for p in ups[r] + downs[r] if p[3] == net] + ([columns[net]] if net in columns else [])
            xs = xs or [0.5, 2.5]
            if max(xs) - min(xs) < 0.6:  # M3.d: 0.144 um2
                xs.append(min(xs) + 0.6)
            art.box("m3", min(xs) - 0.3, ty - 0.1, max(xs) + 0.3, ty + 0.1)
            extent[(r, net)] = min(xs) - 0.3
        for _, px, py, net, _ in ups[r] + downs[r]:
            ty = tracks[r][net]
            art.box("m2", px - 0.1, min(py, ty) - 0.145, px + 0.1, max(py, ty) + 0.145)
            art.square("v2", px, ty, 0.19)
    for net, x in columns.items():
        ys = [tracks[r][net] for r in where[net]]
        art.box("m4", x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)
        for yy in ys:
            art.square("v3", x, yy, 0.19)
    for net in PORTS:
        r = max(r for r in tracks if net in tracks[r])
        art.top.add(gdstk.Label(net, (snap(extent[(r, net)] + 0.3), snap(tracks[r][net])), layer=LABEL["m3"][0], texttype=LABEL["m3"][1]))
    return tracks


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


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schematic", default=os.path.join(ROOT, "analog", "coa.sp"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "gds", "coa.gds"))
    args = parser.parse_args()
    devices = read_schematic(args.schematic)
    art, rows, channels, widths = draw(devices)
    wire(art, rows, channels)
    lib = gdstk.Library("coa", unit=1e-6, precision=1e-9)
    lib.add(art.top, *art.top.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    lib.write_gds(args.out)
    (x0, y0), (x1, y1) = art.top.bounding_box()
    print(f"coa: {len(devices)} instances, {x1 - x0:.2f} x {y1 - y0:.2f} um, area_um2 = {(x1 - x0) * (y1 - y0):.0f}")
    print("rows (bottom up): " + ", ".join(f"{k} {w:.0f}" for (k, _), w in zip(rows, widths)) + " um wide")
    print(f"lu_max_um = {lu_max(art):.2f}")
    for name, v in figures(args.out).items():  # none: no line that wide and long has a neighbour within 5 um
        print(f"{name} = {'none' if v is None else f'{v:.3f}'}")
    print(f"wrote {os.path.relpath(args.out, ROOT)}")


if __name__ == "__main__":
    main()
