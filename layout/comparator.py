"""The comparator's layout: the StrongARM latch and its NOR SR latch drawn about one vertical axis
(x = 0) from the kit's PCells, placed one at a time and wired by hand on tracks given below; every
size and net is read from analog/comparator.sp by instance name.

Rows of devices bottom up, each with a tie strip under it (ptap1; ntap1 in each n-well), and above
each row a channel of Metal3 tracks that the row's pins reach by Metal2 drops; Metal4 columns join a
net's tracks in several channels. The right half is the left half's mirror image. Where a pair of
nets must reach both halves (DP/DN, OP/ON, Q/QB), the two nets swap tracks at the axis, one on Metal3
and one on a Metal4 bridge, so each has half its length on each track and sees the same neighbours.

    $PYTHON_EXE layout/comparator.py [--out build/gds/comparator.gds] [--extracted build/extracted/comparator.spice]

Prints what layout/coa.py prints (area, lu_max_um, wide_space_*_um) and, given the extracted netlist
(`signoff extract signoff/comparator.toml comparator`), the wiring capacitance of OP and ON, DP and DN
and their differences (measure/netcaps.py).
"""
import sys

import gdstk

from kit import GAP, LABEL, PITCH, ROOT, TIE_GAP, WELL_GAP, Drawing, Mos, arguments, pcell, read_schematic, report, snap, um, write

sys.path.insert(0, ROOT)
from measure.netcaps import NetcapError, read as read_caps  # noqa: E402

PORTS = "VDD VSS INP INN CLK Q QB".split()
PAIRS = {"INP": "INN", "DP": "DN", "OP": "ON", "SP": "RN", "QB": "Q", "NB": "NA"}  # a left net: its image
MIRROR = {**PAIRS, **{b: a for a, b in PAIRS.items()}}
MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
AXIS = 0.8     # active to the axis: the crossings' Metal3 and Metal4 stay within 0.75 um of it, pins beyond
BRIDGE = 0.6   # the crossing net's vias to its Metal4 bridge, either side of the axis

# ---------------------------------------------------------------- placement table (hand-made)
# Rows bottom up: (the device on the axis, the left half from the axis outward, the right half from the
# axis outward). The right half is drawn flipped, as the left's image; "~NAME" is flipped on the left
# (so unflipped on the right). "NAME/2": one of two equal units of NAME; "dummy": a copy of the unit
# before it with every terminal on VSS; "|": a gap to an n-well of its own. Row 0 alone is not an image.
ROWS = [
    # tail on the axis (two fingers, S in the middle); the neutralisers' clock delay beside it, NMOS left
    ("MT", ["C2N", "C1N"], ["|", "C1P", "C2P"]),
    # input pair: two units each, A B B A, drains DP DN | DN DP side by side so that DP and DN see the
    # same neighbours; unit-sized dummies; the kickback neutralisers at the ends
    (None, ["~M2/2", "M1/2", "dummy", "D1"], ["~M2/2", "M1/2", "dummy", "D2"]),
    # cross-coupled NMOS on the axis (OP and ON drains facing), then the output inverters' and the SR
    # latch's NMOS: the set side (SP, QB) left, the reset side (RN, Q) right
    (None, ["M3", "I1N", "NB3", "NB4"], ["M4", "I2N", "NA3", "NA4"]),
    # cross-coupled PMOS on the axis, reset switches of OP/ON, then of DP/DN; one n-well
    (None, ["M5", "R1", "R3"], ["M6", "R2", "R4"]),
    # output inverters' and the SR latch's PMOS; one n-well
    (None, ["I1P", "NB1", "NB2"], ["I2P", "NA1", "NA2"]),
]


def X(a, b):
    """Two tracks: a on the left and b on the right of the first, b left and a right on the second."""
    return ("x", a, b)


# Metal3 tracks of each channel bottom up (channel k above row k; -1 under row 0). NET: one track across
# both halves; (A, B): A on the left half, B on the right. The top track is the rail of the ties above.
# Channel 1: CLKD kept off INP and INN (S between): beside INP alone it gave INP 3.2 fF to CLKD against
# 0.6 fF on INN, a kick that one input alone took (design failures). Channel 3: DP/DN between OP and ON.
CHANNELS = {
    -1: ["VDD", "VSS"],
    0: ["CLKB", "CLK", "CLKD", "S", "VDD", "VSS"],
    1: ["CLKD", "S", X("INN", "INP"), X("DP", "DN"), "VSS"],
    2: ["VSS", ("Q", "QB"), ("QB", "Q"), ("SP", "RN"), ("DP", "DN"), X("OP", "ON"), "VDD"],
    3: ["CLK", ("ON", "OP"), ("DP", "DN"), ("OP", "ON"), "VDD"],
    4: [("NB", "NA"), ("SP", "RN"), ("OP", "ON"), X("QB", "Q"), "VDD"],
}
# Metal4 columns: (net, x on the left half, the channels it joins); each has its image (MIRROR[net], -x).
# Columns of one x join channels that do not overlap.
COLUMNS = [
    ("OP", -1.2, (2, 3, 4)), ("ON", -2.0, (2, 3)), ("DP", -2.8, (1, 2, 3)), ("SP", -3.6, (2, 4)),
    ("S", -3.6, (0, 1)), ("QB", -4.4, (2, 4)), ("CLKD", -4.4, (0, 1)), ("Q", -5.2, (2, 4)),
    ("CLK", -6.0, (0, 3)), ("VSS", -6.8, (-1, 0, 1, 2)), ("VDD", -7.6, (-1, 0, 2, 3, 4)),
]
LABELLED = {"VDD": 4, "VSS": -1, "INP": 1, "INN": 1, "CLK": 0, "Q": 4, "QB": 4}  # the port's channel
assert sorted(LABELLED) == sorted(PORTS)


# ---------------------------------------------------------------- devices
def device(devices, entry, before):
    """(Mos, flipped on the left) for one table entry; before: the entry's neighbour toward the axis."""
    flip, name = entry.startswith("~"), entry.lstrip("~")
    if name == "dummy":
        like = before
        return Mos(f"{like.name}_dummy", like.kind, like.w, like.l, like.ng, "VSS", "VSS", "VSS", "VSS"), flip
    base, _, units = name.partition("/")
    if base not in devices:
        raise SystemExit(f"layout/comparator.py: no instance X{base} in the schematic")
    model, nets, p = devices[base]
    n = int(units or 1)
    return Mos(name, MODELS[model], snap(p["w"] * 1e6 / n), p["l"] * 1e6, max(1, int(p.get("ng", 1)) // n), *nets), flip


def check_image(a, b):
    """A right-half device must be the left one's image: same size; nets mirrored (units of one device
    stand in mirrored places with the same nets: A B B A)."""
    if (a.kind, a.w, a.l, a.ng) != (b.kind, b.w, b.l, b.ng):
        raise SystemExit(f"layout/comparator.py: {a.name} and {b.name} differ in size")
    same = a.name == b.name
    if not same and [MIRROR.get(n, n) for n in a.nets + (a.body,)] != list(b.nets + (b.body,)):
        raise SystemExit(f"layout/comparator.py: {b.name} is not the image of {a.name} ({a.nets} / {b.nets})")


# ---------------------------------------------------------------- rows
def draw_rows(art, devices, y0):
    """Places the rows from y0 up; returns each channel's base y and the tie drops [(row, x, y, net, span)]."""
    used, bases, ties = set(), {}, []
    y = y0
    for r, (centre, left, right) in enumerate(ROWS):
        tie_y, dev_y = y, y + 1.0 + TIE_GAP
        placed = []  # (Mos, x, flipped)
        if centre:
            m, _ = device(devices, centre, None)
            placed.append((m, -m.width / 2, False))
            used.add(centre)
        half = placed[0][0].width / 2 + GAP if centre else AXIS
        sides = []
        for sign, entries in ((-1, left), (1, right)):
            x, before, side = half, None, []
            for entry in entries:
                if entry == "|":
                    x += WELL_GAP - GAP
                    continue
                m, flip = device(devices, entry, before)
                used.add(entry.lstrip("~").split("/")[0])
                side.append(m)
                at = -x - m.width if sign < 0 else x
                placed.append((m, at, flip if sign < 0 else not flip))
                x += m.width + GAP
                before = m
            sides.append(side)
        if not centre:
            for a, b in zip(*sides):
                check_image(a, b)
        tall = max(m.height for m, _, _ in placed)
        for m, x, flip in placed:
            m.draw(art, r, x, dev_y, flip, beside=True)
        # ties: one strip under each run of one kind; an n-well over each PMOS run
        placed.sort(key=lambda p: p[1])
        runs = []
        for m, x, _ in placed:
            if runs and runs[-1][0] == m.kind and x - runs[-1][2] < WELL_GAP - 0.01:
                runs[-1][2] = x + m.width
            else:
                runs.append([m.kind, x, x + m.width])
        for kind, gx0, gx1 in runs:
            tap, _ = pcell("ptap1" if kind == "n" else "ntap1", w=um(gx1 - gx0), l="1u")
            art.place(tap, gx0, tie_y)
            if kind == "n":
                art.ptaps.append((gx0, tie_y, gx1, tie_y + 1.0))
            else:
                art.box("nwell", gx0 - 0.7, tie_y - 0.7, gx1 + 0.7, dev_y + tall + 0.9)
                art.box("psd", gx0 - 0.2, dev_y - 0.4, gx1 + 0.2, dev_y + tall + 0.7)
            net = "VSS" if kind == "n" else "VDD"
            for k in range(int((gx1 - gx0 - 0.8) // 4.0) + 1):  # a drop every 4 um from the strip's left end
                ties.append((r, gx0 + 0.4 + 4.0 * k, tie_y + 0.5, net, (gx0 + 0.3, gx1 - 0.3)))
        x0, x1 = min(x for _, x, _ in placed), max(x + m.width for m, x, _ in placed)
        art.box("tgo", x0 - 1.0, tie_y - 0.5, x1 + 1.0, dev_y + tall + 0.8)
        bases[r] = dev_y + tall + 0.58 + 0.4
        y = bases[r] + 0.4 + PITCH * (len(tracks(r)) - 1) + 0.6
    missing = sorted(set(devices) - used)
    if missing:
        raise SystemExit(f"layout/comparator.py: not placed: {', '.join(missing)}")
    return bases, ties


# ---------------------------------------------------------------- wiring
def tracks(channel):
    """[(left net, right net, crossing: 0 none, 1 first of a pair, 2 second)] bottom up."""
    out = []
    for entry in CHANNELS[channel]:
        if isinstance(entry, str):
            out.append((entry, entry, 0))
        elif entry[0] == "x":
            _, a, b = entry
            out += [(a, b, 1), (b, a, 2)]
        else:
            out.append((entry[0], entry[1], 0))
    return out


def landing(channel, net, x):
    """Index of the track that a net's drop or column at x lands on in a channel."""
    for i, (a, b, _) in enumerate(tracks(channel)):
        if (a == b == net) or (x < 0 and a == net) or (x > 0 and b == net):
            return i
    raise SystemExit(f"layout/comparator.py: no track for {net} at x = {x:.2f} in channel {channel}")


def wire(art, bases, ties):
    ys = {c: [bases[c] + 0.4 + PITCH * i for i in range(len(tracks(c)))] for c in CHANNELS}
    lands = {c: [] for c in CHANNELS}  # (track, x, net)
    for r, x, y, net, _ in art.pins:
        i = landing(r, net, x)
        art.drop(x, y, ys[r][i], ys[r][i])
        lands[r].append((i, x, net))
    for r, x, y, net, (start, end) in ties:  # down from the strip to the channel below, clear of other nets' drops
        c = r - 1
        # clear of the drops to its own track (vias 0.22 apart) and to the one below (ends 0.21 apart)
        top = landing(c, net, x)
        rising = [p[1] for p in art.pins if p[0] == c and landing(c, p[3], p[1]) >= top - 1]
        free = [v for v in (snap(x + 0.05 * k * s) for k in range(80) for s in (1, -1))
                if start <= v <= end and all(abs(v - b) >= 0.45 for b in rising)]
        if not free:
            raise SystemExit(f"layout/comparator.py: no room for a tie drop of row {r}")
        x = free[0]
        i = landing(c, net, x)
        art.via1(x, y)
        art.drop(x, ys[c][i], y, ys[c][i])
        lands[c].append((i, x, net))
    for net, x, chans in COLUMNS:
        for n, cx in ((net, x), (MIRROR.get(net, net), -x)):
            at = [ys[c][landing(c, n, cx)] for c in chans]
            art.column(cx, at)
            for c in chans:
                lands[c].append((landing(c, n, cx), cx, n))
    for c, track_list in ((c, tracks(c)) for c in CHANNELS):
        reach = {}
        for i, x, _ in lands[c]:
            reach.setdefault(i, []).append(abs(x))
        for i, (a, b, cross) in enumerate(track_list):
            if i not in reach and not cross:  # a crossing's track may only carry its nets over the axis
                raise SystemExit(f"layout/comparator.py: track {a}/{b} of channel {c} is not used")
            if cross and min(reach.get(i, [9])) < BRIDGE + 0.349:
                raise SystemExit(f"layout/comparator.py: a drop into crossing {a}/{b} of channel {c} is too near the axis")
        # a track and its image (INP and INN; a crossing's two tracks) reach equally far
        far = {i: max(reach.get(i, [0])) + 0.3 for i in range(len(track_list))}
        for i, (a, b, cross) in enumerate(track_list):
            for j, (a2, b2, _) in enumerate(track_list):
                if (MIRROR.get(b, b), MIRROR.get(a, a)) == (a2, b2) or (cross == 1 and j == i + 1):
                    far[i] = far[j] = max(far[i], far[j])
        for i, (a, b, cross) in enumerate(track_list):
            ty, X = ys[c][i], far[i]
            if a == b:
                art.box("m3", -X, ty - 0.1, X, ty + 0.1)
            elif cross == 0:
                near = min(reach[i]) - 0.3
                art.box("m3", -X, ty - 0.1, -near, ty + 0.1)
                art.box("m3", near, ty - 0.1, X, ty + 0.1)
            elif cross == 1:  # a: Metal3 from the left on this track, up at the axis, right on the next
                t2 = ys[c][i + 1]
                art.box("m3", -X, ty - 0.1, 0.1, ty + 0.1)
                art.box("m3", -0.1, ty - 0.1, 0.1, t2 + 0.1)
                art.box("m3", -0.1, t2 - 0.1, X, t2 + 0.1)
                # b: Metal3 from the left on the next track, a Metal4 bridge over the axis, Metal3 to the right
                art.box("m3", -X, t2 - 0.1, -BRIDGE + 0.145, t2 + 0.1)
                art.box("m3", BRIDGE - 0.145, ty - 0.1, X, ty + 0.1)
                art.square("v3", -BRIDGE, t2, 0.19)
                art.square("v3", BRIDGE, ty, 0.19)
                art.box("m4", -BRIDGE - 0.145, t2 - 0.1, 0.1, t2 + 0.1)
                art.box("m4", -0.1, ty - 0.1, 0.1, t2 + 0.1)
                art.box("m4", -0.1, ty - 0.1, BRIDGE + 0.145, ty + 0.1)
    for net, c in LABELLED.items():
        i, x = next((i, x) for i, x, n in lands[c] if n == net)
        art.top.add(gdstk.Label(net, (snap(x), snap(ys[c][i])), layer=LABEL["m3"][0], texttype=LABEL["m3"][1]))


def main():
    args = arguments(__doc__, "comparator",
                     ("--extracted", "the extracted netlist: print OP/ON and DP/DN wiring capacitance"))
    devices = read_schematic(args.schematic)
    art = Drawing("comparator")
    bases, ties = draw_rows(art, devices, 0.4 + PITCH * (len(tracks(-1)) - 1) + 0.6)
    bases[-1] = 0.0
    wire(art, bases, ties)
    w, h = write(art, args.out)
    print(f"comparator: {len(devices)} instances, {w:.2f} x {h:.2f} um, area_um2 = {w * h:.0f}")
    report(art, args.out)
    if args.extracted:
        try:
            caps = read_caps(args.extracted, [("OP", "ON"), ("DP", "DN")])
        except NetcapError as e:
            raise SystemExit(f"layout/comparator.py: {e}")
        for name, v in caps.items():
            print(f"{name} = {v:.3f}")


if __name__ == "__main__":
    main()
