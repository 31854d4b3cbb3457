"""Wiring capacitance of nets in an extracted netlist (signoff extract: Magic's flat netlist with the
schematic's net names), for the matched pairs of a drawn block.

The capacitance of a net is the sum of every capacitor with one terminal on it (to the substrate,
to a rail or to another net); a capacitor between the two nets of a pair counts in both, so the
pair's difference holds only what the drawing gives one side and not the other. Net names compare
without case (Magic may write inner nets in lower case).

    python3 -m measure.netcaps build/extracted/comparator.spice OP:ON DP:DN

prints, for each pair A:B, c_A_ff, c_B_ff, d_A_B_ff (A minus B) and c_A_B_ff (A to B). Exits
non-zero on a missing file, a capacitor line it cannot read, or a net with no capacitor.
"""
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetcapError(Exception):
    pass


def farads(text):
    """A SPICE number: 1.2e-15, 1.2f, 1.2fF, c=1.2f."""
    t = text.lower().split("=", 1)[-1]
    if len(t) > 1 and t.endswith("f") and t[-2] in SCALE:  # 1.2ff, 1.2pf: the last F is the unit
        t = t[:-1]
    scale = 1.0
    if t[-1:] in SCALE:
        scale, t = SCALE[t[-1]], t[:-1]
    try:
        return float(t) * scale
    except ValueError:
        raise NetcapError(f"not a capacitance: {text!r}") from None


def capacitors(text):
    """[(net1, net2, farads)] of the capacitor lines (C...), continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    caps = []
    for line in lines:
        if line[0] not in "cC":
            continue
        words = line.split()
        if len(words) < 4:
            raise NetcapError(f"capacitor line too short: {line!r}")
        caps.append((words[1].lower(), words[2].lower(), farads(words[3])))
    return caps


def net_caps(text, nets):
    """{net: capacitance in fF} of each named net; NetcapError where a net has no capacitor."""
    caps = capacitors(text)
    out = {}
    for net in nets:
        key = net.lower()
        found = [c for a, b, c in caps if key in (a, b) and a != b]
        if not found:
            raise NetcapError(f"net {net} has no capacitor in the netlist")
        out[net] = sum(found) * 1e15
    return out


def pair_figures(text, pairs):
    """Figures of each pair (A, B): c_A_ff, c_B_ff, d_A_B_ff = c_A - c_B, c_A_B_ff between them."""
    caps = capacitors(text)
    out = {}
    for a, b in pairs:
        c = net_caps(text, (a, b))
        between = sum(v for x, y, v in caps if {x, y} == {a.lower(), b.lower()}) * 1e15
        out[f"c_{a}_ff"], out[f"c_{b}_ff"] = c[a], c[b]
        out[f"d_{a}_{b}_ff"] = c[a] - c[b]
        out[f"c_{a}_{b}_ff"] = between
    return out


def read(path, pairs):
    try:
        text = open(path).read()
    except OSError as e:
        raise NetcapError(f"{path}: {e.strerror}") from None
    return pair_figures(text, pairs)


def main(argv):
    if len(argv) < 2 or any(":" not in p for p in argv[1:]):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        figures = read(argv[0], [tuple(p.split(":", 1)) for p in argv[1:]])
    except NetcapError as e:
        print(f"netcaps: {e}", file=sys.stderr)
        return 1
    for name, v in figures.items():
        print(f"{name} = {v:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
