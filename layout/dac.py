"""DAC layout: IHP SG13G2 PCells placed one at a time and wired by hand on assigned tracks (gdstk).

Every size and net is read from analog/dac.sp by instance name. Bottom up:
  NMOS row    the four NOR drivers' NMOS either side of the axis; the OUT2 sink (MKC, MK) at the left
              end, the IREF clamp (MDI) at the right end; ptap under the row
  PMOS row    the steering pairs either side of the axis (SO1 | SD1, then SO2 | SD2) and the drivers'
              PMOS beyond them, in one n-well at VDD
  cascodes    two rows of seven 4 um fingers (l = 1 um), each under its source finger
  sources     two rows of seven 4 um fingers (l = 4 um): reference R (MP0), IDAC1 A (MS1), IDAC2 B
              (MS2), dummies D, in the order of ARRAY; each finger in an n-well of its own, at its
              source (the netlist puts each source's body on its source), all drawn the same way round
  resistors   R8 of R, A and B cut into 48.61 um rppd segments, R A B B B B A R four times with a
              dummy segment at each end; RB1 and RB2 beside them
The drivers and the steering pairs are mirror-symmetric about the axis: the left half (OUT1, OUT2,
GO1, GO2) is the right half (DUMP1, DUMP2, GD1, GD2) reflected, D and DB exchanged; the switches'
sources and the drivers' drains face the axis. A net whose image lies on a higher track gets drops
as long as the image's, so that GO1 and GD1 (and GO2, GD2, OUT1, DUMP1, D, DB) carry the same wire.
Above each MOS row lies its channel, one Metal3 track a net in the order of TRACKS; the resistors
drop their ends into a channel of their own below them and join their segments on Metal1
(neighbours) or on Metal3 hops above and below the row. Pins reach their tracks on Metal2; a net
found in several channels gets one Metal4 column (mirror pairs at mirrored x). Each well's tie is
strapped on Metal1 to a source stripe at its net (ptap to the NMOS sources at VSS, the PMOS row's
ntap to the drivers' sources at VDD, each finger's ntap to its own source).

    $PYTHON_EXE layout/dac.py [--out build/gds/dac.gds]

Prints what layout/coa.py prints: the area, lu_max_um (LU.b allows 20 um) and wide_space_*_um.
"""
import gdstk

from kit import (COLUMN, GAP, LABEL, PITCH, R_GAP, TIE_GAP, WELL_GAP, Drawing, Mos, Res, arguments, chain,
                 chains_in, interleave, pcell, read_schematic, report, snap, um, write)

PORTS = "VDD VSS IREF OUT1 OUT2 DUMP1 DUMP2 D DB VBN VBNC VBP VBPC".split()

# ---------------------------------------------------------------- placement (hand-made)
ARRAY = ["DRABARD", "DARBRAD"]                      # source rows, top first; the cascodes repeat it
UNITS = {"R": ("MP0", "MPC0"), "A": ("MS1", "MC1"), "B": ("MS2", "MC2")}
RESISTORS = ["RP0", "RS1", "RS2", "RS2"]            # interleaved R A B B B B A R (RS2 has twice the segments)
SEGMENTS = 8                                        # segments of RP0 and RS1 (RS2: 16), 48.61 um each
# the steering rows from the axis outward: the right half as named, the left half its image, mirrored
STEER_P = ["SD1", "SD2", "B1P2", "B1P1", "A2P2", "A2P1"]
STEER_N = ["B1NL", "B1N2", "B1N1", "A2NL", "A2N2", "A2N1"]
ENDS_N = (["MKC", "MK"], ["MDI"])   # the OUT2 sink at the left end; the IREF clamp at the right, away from
                                     # the drivers (a D edge coupled into IREF moves VBP: extracted isi)
IMAGE = {"SD": "SO", "B1": "A1", "A2": "B2"}        # device prefixes of the left half
NET_IMAGE = {"DUMP1": "OUT1", "DUMP2": "OUT2", "GD1": "GO1", "GD2": "GO2", "DB": "D", "NB1": "NA1", "B1": "A1",
             "NA2": "NB2", "A2": "B2"}
SWITCH_GAP = 1.2     # beside a device whose gate contact sits past its drain stripe (past())

# tracks of each channel, bottom up ("-" leaves a track empty). In the steering channels the gates' nets
# read the same from both ends with each net exchanged for its image (GO1 GD2 - - GO2 GD1), so that a
# net and its image have mirrored neighbours: nets that swing together lie side by side, the pairs'
# two gates (which swing apart, so that their coupling counts twice) three and five tracks apart.
# OUT1 and DUMP1, D and DB on neighbouring tracks; empty tracks and quiet nets between D, DB and the
# gates (beside them a D edge lifted the gate of the switch that was on, extracted)
TRACKS = {
    "n": ["VSS", "NA1", "NB1", "NB2", "NA2", "-", "D", "DB", "-", "VBN", "VBNC", "K2", "OUT2", "IREF", "-", "GO1",
          "GD2", "-", "-", "GO2", "GD1", "-", "-", "VDD"],
    "p": ["OUT1", "DUMP1", "OUT2", "DUMP2", "-", "D", "DB", "-", "VDD", "-", "C1", "C2", "-", "A1", "B1", "B2", "A2",
          "-", "GO1", "GD2", "-", "-", "GO2", "GD1"],
    "c0": ["C1", "C2", "VBP", "VBPC", "M1", "M2", "DP0", "VDD"],
    "c1": ["C1", "C2", "VBP", "VBPC", "M1", "M2", "DP0", "VDD"],
    "s0": ["M1", "M2", "DP0", "VBP", "S1", "S2", "SP0", "VDD"],
    "s1": ["M1", "M2", "DP0", "VBP", "S1", "S2", "SP0", "VDD"],
    "r": ["VDD", "SP0", "S1", "S2", "VBP", "VBPC", "IREF"],
}
MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}


def past(item):
    """A gate shorter than 0.45 um leaves under 0.21 um of Metal2 between the gate's drop and the
    stripes' drops: its contact goes 0.3 um past the drain's end of the active (the steering switches)."""
    return item.l < 0.449


def image(name):
    return next((b + name[len(a):] for a, b in IMAGE.items() if name.startswith(a)), name)


def net_image(net):
    return NET_IMAGE.get(net, {v: k for k, v in NET_IMAGE.items()}.get(net, net))


def mos(devices, name, w=None, tag=None):
    model, nets, p = devices[name]
    return Mos(tag or name, MODELS[model], snap(w or p["w"] * 1e6), p["l"] * 1e6, int(p.get("ng", 1)) if w is None else 1,
               *nets)


class Layout:
    def __init__(self, devices):
        self.devices, self.used = devices, set()
        self.art = Drawing("dac")
        self.channels = []          # (name, y of the first track)
        self.fingers = {}           # fingers drawn of each matched device
        self.y = 0.0

    def take(self, name, **kw):
        self.used.add(name)
        return mos(self.devices, name, **kw)

    def channel(self, name, row_top):
        """Tracks above a row; the next row starts above them."""
        self.channels.append((name, row_top + 0.4))
        self.y = row_top + 0.4 + PITCH * (len(TRACKS[name]) + 1) + 0.6

    def strap(self, x, tie_y, dev_y):
        """Metal1 from a tie strip up to the foot of a source stripe at x, as wide as the stripe (a wider
        strap leaves a notch under the stripe's via pad on a 0.5 um device)."""
        self.art.box("m1", x - 0.08, tie_y + 0.5, x + 0.08, dev_y + 0.05)

    def strap_sources(self, item, x, mirror, tie_y, dev_y, net):
        if item.nets[2] == net:
            for i, cx in enumerate(item.stripes):
                if i % 2 == 0:
                    self.strap(x + item.width - cx if mirror else x + cx, tie_y, dev_y)

    # ------------------------------------------------------------ rows
    def steering_row(self, kind, names, ends, channel):
        """One row, mirror-symmetric about x = 0: names (the right half) from the axis outward, their
        images on the left reflected. A switch keeps its source (C1, C2) towards the axis; a driver's
        device is reflected on the right so that its drain faces the axis (short GO and GD). ends: the
        items beyond the left and the right half. One tie strip under the whole row."""
        gap = lambda it: SWITCH_GAP if past(it) else GAP
        tie_y, dev_y = self.y, self.y + 1.0 + TIE_GAP
        placed, x = [], SWITCH_GAP / 2
        for name in names:
            r, l = self.take(name), self.take(image(name))
            face = name[:2] != "SD"
            placed += [(r, x, face), (l, -x - r.width, not face)]
            x += r.width + gap(r)
        x1 = x - GAP + 1.5
        for name in ends[1]:
            it = self.take(name)
            placed.append((it, x1, False))
            x1 += it.width + GAP
        x0 = -x + GAP - 1.5
        for name in ends[0]:
            it = self.take(name)
            x0 -= it.width
            placed.append((it, x0, False))
            x0 -= GAP
        rail = "VSS" if kind == "n" else "VDD"
        for it, px, mirror in placed:
            it.draw(self.art, channel, px, dev_y, mirror, it.width + 0.3 if past(it) else None)
            self.strap_sources(it, px, mirror, tie_y, dev_y, rail)
        x0, x1 = min(p[1] for p in placed), max(p[1] + p[0].width for p in placed)
        tall = max(p[0].height for p in placed)
        tap, _ = pcell("ptap1" if kind == "n" else "ntap1", w=um(x1 - x0), l="1u")
        self.art.place(tap, x0, tie_y)
        if kind == "n":
            self.art.ptaps.append((x0, tie_y, x1, tie_y + 1.0))
        else:
            self.art.box("nwell", x0 - 0.7, tie_y - 0.7, x1 + 0.7, dev_y + tall + 0.9)
            self.art.box("psd", x0 - 0.2, dev_y - 0.4, x1 + 0.2, dev_y + tall + 0.7)
        self.art.box("tgo", x0 - 0.8, tie_y - 0.5, x1 + 0.8, dev_y + tall + 0.8)
        self.channel(channel, dev_y + tall + 0.58 + 0.4)

    def array_row(self, letters, which, pitch, channel):
        """Seven fingers (which = 0: sources, 1: cascodes), each in its own n-well at its source,
        centred on columns pitch apart; a dummy's four terminals at VDD."""
        tie_y, dev_y = self.y, self.y + 1.0 + TIE_GAP
        slots = {u: "".join(ARRAY).count(u) for u in UNITS}   # a device's W shared by its slots
        finger = lambda u: snap(self.devices[UNITS[u][which]][2]["w"] * 1e6 / slots[u])
        row = []
        for c, letter in enumerate(letters):
            if letter == "D":   # as wide and long as a reference finger
                like = self.devices[UNITS["R"][which]][2]
                unit = Mos(f"D{which}", "p", finger("R"), like["l"] * 1e6, 1, "VDD", "VDD", "VDD", "VDD")
            else:
                name = UNITS[letter][which]
                k = self.fingers[name] = self.fingers.get(name, 0) + 1
                unit = self.take(name, w=finger(letter), tag=f"{name}_u{k}")
            x = (c - (len(letters) - 1) / 2) * pitch - unit.width / 2
            row.append((c, x, unit))
        for _, x, unit in row:
            unit.draw(self.art, channel, x, dev_y, gate_x=unit.width + 0.3 if past(unit) else None)
            if unit.height < 0.5:   # a narrow finger's stripe and via pad fall short of M1.d's 0.09 um2
                for cx in unit.stripes:
                    self.art.box("m1", x + cx - 0.15, dev_y + unit.height - 0.32, x + cx + 0.15, dev_y + unit.height)
            tap, _ = pcell("ntap1", w=um(unit.width), l="1u")
            self.art.place(tap, x, tie_y)
            self.strap(x + unit.stripes[0], tie_y, dev_y)
            self.art.box("nwell", x - 0.7, tie_y - 0.7, x + unit.width + 0.7, dev_y + unit.height + 0.9)
            self.art.box("psd", x - 0.2, dev_y - 0.4, x + unit.width + 0.2, dev_y + unit.height + 0.7)
        half = (len(letters) - 1) / 2 * pitch + (pitch - WELL_GAP) / 2 + 0.8   # past the widest finger
        tall = max(unit.height for _, _, unit in row)
        self.art.box("tgo", -half, tie_y - 0.5, half, dev_y + tall + 0.8)
        self.channel(channel, dev_y + tall + 0.58 + 0.4)

    def resistor_row(self):
        """The matched degeneration resistors interleaved, a dummy segment at each end, RB1 and RB2
        beside; every chain's two ends at the bottom, dropped into channel r below the row."""
        d = self.devices
        parts = {n: chain(n, d[n][1], d[n][2], SEGMENTS * (2 if n == "RS2" else 1)) for n in set(RESISTORS)}
        lengths = {s.l for p in parts.values() for s in p}
        if len(lengths) != 1:
            raise SystemExit(f"layout/dac.py: the matched segments differ in length: {sorted(lengths)}")
        seg = lengths.pop()
        dummy = lambda k: Res(f"RDUM{k}", 1.0, seg, f"RDUM{k}", 0, 1, ("VDD", "VDD"))
        main = [dummy(0)] + interleave(RESISTORS, parts) + [dummy(1)]
        groups = [main, chain("RB1", d["RB1"][1], d["RB1"][2], 2), chain("RB2", d["RB2"][1], d["RB2"][2], 2)]
        self.used.update(set(RESISTORS) | {"RB1", "RB2"})
        # channel r first: its tracks, then two hop levels, then the row
        self.channels.append(("r", self.y + 0.4))
        hops_low = self.y + 0.4 + PITCH * (len(TRACKS["r"]) + 0.5)
        base = hops_low + PITCH * 2 + 1.0
        x = -(len(main) * (1.0 + R_GAP) - R_GAP) / 2
        for group in groups:
            for item in group:
                item.draw(self.art, "r", x, base)
                x += item.width + R_GAP
            x += 2.0
            gx0, gx1 = group[0].at[0], group[-1].at[0] + group[-1].width
            top = base + max(i.l for i in group)
            for layer, grow, y0, y1 in (("psd", 0.18, -0.61, 0.61), ("extb", 0.18, -0.61, 0.61), ("salb", 0.2, 0, 0)):
                self.art.box(layer, gx0 - grow, base + y0, gx1 + grow, top + y1)
        hops = {True: [], False: []}   # above and below the row: [(x0, x1, y of the pads)]
        for group in groups:
            place, chains = chains_in(group)
            for ch in chains.values():
                if len(ch) == 1:   # a dummy: its two ends strapped on Metal2, the bottom one to VDD
                    (px, ty), (_, by) = ch[0].end(True), ch[0].end(False)
                    self.art.via1(px, ty)
                    self.art.via1(px, by)
                    self.art.box("m2", px - 0.1, by, px + 0.1, ty)
                    self.art.pins.append(("r", px, by, "VDD", True))
                    continue
                for k in range(len(ch) - 1):
                    a, b = ch[k], ch[k + 1]
                    top = k % 2 == 0
                    (xa, ya), (xb, _) = a.end(top), b.end(top)
                    if abs(place[id(a)] - place[id(b)]) == 1:
                        self.art.box("m1", min(xa, xb), ya - 0.15, max(xa, xb), ya + 0.15)
                    else:
                        self.art.via1(xa, ya)
                        self.art.via1(xb, ya)
                        hops[top].append((min(xa, xb), max(xa, xb), ya))
                for s, net in ((ch[0], ch[0].nets[0]), (ch[-1], ch[-1].nets[1])):
                    px, py = s.end(False)
                    self.art.via1(px, py)
                    self.art.pins.append(("r", px, py, net, True))
        used = {}
        for top, spans in hops.items():
            levels = used[top] = []   # right end of the last hop on each level
            for x0, x1, ya in sorted(spans):
                lv = next((i for i, end in enumerate(levels) if end + 1.0 < x0), None)
                if lv is None:
                    levels.append(x1)
                    lv = len(levels) - 1
                levels[lv] = x1
                hy = ya + 0.8 + PITCH * lv if top else hops_low + PITCH * (1 - lv)
                if not top and lv > 1:
                    raise SystemExit("layout/dac.py: more than two hop levels under the resistors")
                self.art.track(hy, [x0, x1])  # M3.c1: ends 0.3 um past the vias
                for px in (x0, x1):
                    self.art.drop(px, min(ya, hy), max(ya, hy), hy)
        self.y = base + seg + 0.43 + 0.8 + PITCH * len(used[True])


# ---------------------------------------------------------------- wiring
def wire(art, channels):
    """Metal2 drops to each channel's tracks, the tracks, one Metal4 column a net found in several
    channels (mirror pairs at mirrored x); ports labelled on their lowest track."""
    track = {}
    for name, y0 in channels:
        nets = {p[3] for p in art.pins if p[0] == name}
        missing = nets - set(TRACKS[name])
        if missing:
            raise SystemExit(f"layout/dac.py: channel {name} has no track for {sorted(missing)}")
        track[name] = {net: y0 + PITCH * i for i, net in enumerate(TRACKS[name]) if net in nets}
    where = {}
    for name, t in track.items():
        for net in t:
            where.setdefault(net, []).append(name)
    columns, taken = {}, set()
    for net in sorted(where, key=lambda n: (-len(where[n]), n)):
        if len(where[net]) < 2 or net in columns:
            continue
        xs = [p[1] for p in art.pins if p[3] == net]
        want = round(sum(xs) / len(xs) / COLUMN)
        pair = net_image(net)
        mirrored = pair != net and pair in where and len(where[pair]) > 1
        free = lambda s: not taken & {s - 1, s, s + 1}   # an empty slot beside every column
        slot = min((s for s in range(-400, 400) if free(s) and (not mirrored or (s > 1 and free(-s)))),
                   key=lambda s: abs(s - want) if not mirrored else abs(s - abs(want)))
        taken.add(slot)
        columns[net] = slot * COLUMN
        if mirrored:   # the pair's left net at -slot
            taken.add(-slot)
            columns[net], columns[pair] = (-slot * COLUMN, slot * COLUMN) if want < 0 else (slot * COLUMN, -slot * COLUMN)
    order = [c[0] for c in channels]
    for name, t in track.items():
        pins = [p for p in art.pins if p[0] == name]
        for net, ty in t.items():
            x0 = art.track(ty, [p[1] for p in pins if p[3] == net] + ([columns[net]] if net in columns else []))
            if net in PORTS and name == min(where[net], key=order.index):
                art.top.add(gdstk.Label(net, (snap(x0 + 0.3), snap(ty)), layer=LABEL["m3"][0], texttype=LABEL["m3"][1]))
        for _, px, py, net, _ in pins:
            ty = t[net]
            # a net whose image lies on a higher track gets drops as long as the image's (via at its own)
            art.drop(px, min(py, ty), max(py, ty, t.get(net_image(net), ty)), ty)
    for net, x in columns.items():
        art.column(x, [track[c][net] for c in where[net]])
    return track, columns


def check_drops(art, channels):
    """Metal2 drops of different nets that would touch: none may (the drawing stops)."""
    for name, _ in channels:
        pins = sorted((p for p in art.pins if p[0] == name), key=lambda p: p[1])
        for a, b in zip(pins, pins[1:]):
            if a[3] != b[3] and b[1] - a[1] < 0.41:
                raise SystemExit(f"layout/dac.py: drops of {a[3]} and {b[3]} {b[1] - a[1]:.2f} um apart in {name}")


def draw(devices):
    lay = Layout(devices)
    lay.steering_row("n", STEER_N, ENDS_N, "n")
    lay.steering_row("p", STEER_P, ([], []), "p")
    ref = devices[UNITS["R"][0]][2]   # a source finger and the space between wells of other nets
    pitch = Mos("R", "p", snap(ref["w"] * 1e6 / "".join(ARRAY).count("R")), ref["l"] * 1e6, 1, *"xxxx").width + WELL_GAP
    lay.array_row(ARRAY[1], 1, pitch, "c0")
    lay.array_row(ARRAY[0], 1, pitch, "c1")
    lay.array_row(ARRAY[1], 0, pitch, "s0")
    lay.array_row(ARRAY[0], 0, pitch, "s1")
    lay.resistor_row()
    left = [n for n in devices if n not in lay.used and devices[n][0] != "cparasitic"]
    if left:
        raise SystemExit(f"layout/dac.py: not drawn: {left}")
    for name, units in lay.fingers.items():
        if units != "".join(ARRAY).count(next(u for u, n in UNITS.items() if name in n)):
            raise SystemExit(f"layout/dac.py: {name} drawn as {units} fingers")
    check_drops(lay.art, lay.channels)
    return lay


def main():
    args = arguments(__doc__, "dac")
    devices = read_schematic(args.schematic)
    lay = draw(devices)
    wire(lay.art, lay.channels)
    w, h = write(lay.art, args.out)
    print(f"dac: {len(devices)} instances, {w:.2f} x {h:.2f} um, area_um2 = {w * h:.0f}")
    report(lay.art, args.out)


if __name__ == "__main__":
    main()
