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
import gdstk

from kit import (COLUMN, GAP, LABEL, PITCH, R_GAP, SUPPLY, TIE_GAP, WELL_GAP, Cap, Drawing, Mos, arguments,
                 chain, interleave, join_chains, pcell, read_schematic, report, snap, um, write)

PORTS = "VDD VSS X Y OUTP OUTN VBN VBNC VBP VBPC".split()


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
    art = Drawing("coa")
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
            extent[(r, net)] = art.track(ty, xs)
        for _, px, py, net, _ in ups[r] + downs[r]:
            ty = tracks[r][net]
            art.drop(px, min(py, ty), max(py, ty), ty)
    for net, x in columns.items():
        art.column(x, [tracks[r][net] for r in where[net]])
    for net in PORTS:
        r = max(r for r in tracks if net in tracks[r])
        art.top.add(gdstk.Label(net, (snap(extent[(r, net)] + 0.3), snap(tracks[r][net])), layer=LABEL["m3"][0], texttype=LABEL["m3"][1]))
    return tracks


def main():
    args = arguments(__doc__, "coa")
    devices = read_schematic(args.schematic)
    art, rows, channels, widths = draw(devices)
    wire(art, rows, channels)
    w, h = write(art, args.out)
    print(f"coa: {len(devices)} instances, {w:.2f} x {h:.2f} um, area_um2 = {w * h:.0f}")
    print("rows (bottom up): " + ", ".join(f"{k} {w:.0f}" for (k, _), w in zip(rows, widths)) + " um wide")
    report(art, args.out)


if __name__ == "__main__":
    main()
