"""What the sizing scripts share: netlist formatting and rppd lengths."""

# ohm per um of rppd w=1u at res_typ, heads included, for the 90 to 800 um lengths drawn
# here (sizing/modulator.py measures 256.9 ohm per um plus 70 ohm of heads)
R_PER_UM = 257.15


def rlen(r_ohm, step=0.1, r_per_um=R_PER_UM):
    """Drawn length in um of a w=1u rppd of r_ohm, on a step grid."""
    return round(round(r_ohm / r_per_um / step) * step, 1)


def fmt(name, w, l, ng=None):
    """One device line as in the netlist: `NAME w=..u l=..u [ng=..]`."""
    s = f"{name} w={w:g}u l={l:g}u"
    return s + (f" ng={ng}" if ng is not None else "")
