"""gm/ID table readers for the sg13_hv devices.

Tables come from sizing/gmid_tables.py (build/gmid/<corner>/<device>.csv), one row per
(l_um, vsb, vds, vgs) point of a W = 10 um device, in magnitudes:
    id_w   drain current per um of width, A/um
    gm_id  transconductance efficiency, 1/V
    gm_gds intrinsic gain
    ft_hz  gm / (2 pi Cgg)
    vth, vdsat, vgs in V
    sid_w  white drain-current noise density per um of width, A^2/Hz (PSP's sid)
    sfl_w  flicker drain-current noise density at 1 Hz per um of width, A^2/Hz (PSP's sfl;
           it falls as 1/f, so sfl_w / sid_w is the flicker corner in Hz)
A look-up fixes L (a tabulated length), VSB and VDS (linear interpolation between the
tabulated ones) and takes the point by gm/ID or by current density along VGS.
"""
import csv
import math
import pathlib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
COLUMNS = ["l_um", "vsb", "vds", "vgs", "id_w", "gm_id", "gm_gds", "ft_hz", "vth", "vdsat",
           "sid_w", "sfl_w"]
QUANTITIES = ["id_w", "gm_gds", "ft_hz", "vgs", "vth", "vdsat", "gm_id", "sid_w", "sfl_w"]


class TableError(ValueError):
    """A table that is missing, garbled or asked outside its range."""


class Table:
    def __init__(self, rows, name="table"):
        if not rows:
            raise TableError(f"{name}: no rows")
        self.name = name
        a = np.array(rows, dtype=float)
        if a.ndim != 2 or a.shape[1] != len(COLUMNS) or not np.all(np.isfinite(a)):
            raise TableError(f"{name}: rows are not {len(COLUMNS)} finite numbers")
        self.data = {c: a[:, i] for i, c in enumerate(COLUMNS)}
        self.lengths = sorted(set(self.data["l_um"]))
        self.vsbs = sorted(set(self.data["vsb"]))
        self.vdss = sorted(set(self.data["vds"]))

    @classmethod
    def from_csv(cls, path):
        path = pathlib.Path(path)
        if not path.exists():
            raise TableError(f"{path}: missing (run `make gmid`)")
        rows = []
        with open(path, newline="") as fh:
            r = csv.reader(fh)
            head = next(r, None)
            if head != COLUMNS:
                raise TableError(f"{path}: header is {head}, not {COLUMNS}")
            for n, row in enumerate(r, start=2):
                if len(row) != len(COLUMNS):
                    raise TableError(f"{path}:{n}: {len(row)} fields, not {len(COLUMNS)}")
                try:
                    rows.append([float(x) for x in row])
                except ValueError as e:
                    raise TableError(f"{path}:{n}: {e}") from None
        return cls(rows, name=str(path))

    @classmethod
    def load(cls, device, corner="typical", root=None):
        base = pathlib.Path(root) if root else ROOT / "build" / "gmid"
        return cls.from_csv(base / corner / f"{device}.csv")

    # -- one curve along VGS at tabulated (l, vsb, vds) --
    def _curve(self, l, vsb, vds):
        d = self.data
        sel = (d["l_um"] == l) & (d["vsb"] == vsb) & (d["vds"] == vds)
        if not np.any(sel):
            raise TableError(f"{self.name}: no curve at l={l} vsb={vsb} vds={vds}")
        order = np.argsort(d["vgs"][sel])
        return {q: d[q][sel][order] for q in COLUMNS}

    @staticmethod
    def _bracket(grid, x, what):
        if x < grid[0] - 1e-9 or x > grid[-1] + 1e-9:
            raise TableError(f"{what}={x} outside the table ({grid[0]}..{grid[-1]})")
        for i in range(len(grid) - 1):
            if grid[i] <= x <= grid[i + 1]:
                f = (x - grid[i]) / (grid[i + 1] - grid[i])
                return [(grid[i], 1 - f), (grid[i + 1], f)]
        return [(grid[-1], 1.0)] if abs(x - grid[-1]) < 1e-9 else [(grid[0], 1.0)]

    def _blend(self, l, vds, vsb, point):
        if l not in self.lengths:
            raise TableError(f"{self.name}: l={l} um is not a tabulated length {self.lengths}")
        out = {q: 0.0 for q in QUANTITIES}
        for vs, fs in self._bracket(self.vsbs, vsb, "vsb"):
            for vd, fd in self._bracket(self.vdss, vds, "vds"):
                if fs * fd == 0:
                    continue
                p = point(self._curve(l, vs, vd))
                for q in QUANTITIES:
                    out[q] += fs * fd * p[q]
        return out

    @staticmethod
    def _along(curve, key, value):
        x = curve[key]
        # gm/ID falls as VGS rises; current density rises: interpolate on a rising axis
        if key == "gm_id":
            x, sl = -x, slice(None)
            value = -value
        else:
            sl = slice(None)
        if value < x.min() or value > x.max():
            raise TableError(f"{key}={abs(value)} outside the curve")
        order = np.argsort(x[sl])
        return {q: float(np.interp(value, x[order], curve[q][order])) for q in QUANTITIES}

    def at(self, l, gm_id, vds, vsb=0.0):
        """Operating point at a given gm/ID: id_w, gm_gds, ft_hz, vgs, vth, vdsat."""
        if gm_id <= 0:
            raise TableError("gm_id must be positive")
        # keep the strong-to-moderate inversion branch (above the curve's gm/ID peak)
        def point(c):
            k = int(np.argmax(c["gm_id"]))
            branch = {q: c[q][k:] for q in COLUMNS}
            return self._along(branch, "gm_id", gm_id)
        return {k: float(v) for k, v in self._blend(l, vds, vsb, point).items()}

    def width(self, l, gm_id, i, vds, vsb=0.0):
        """Width in um that carries current i (A) at this gm/ID."""
        if i <= 0:
            raise TableError("current must be positive")
        return i / self.at(l, gm_id, vds, vsb)["id_w"]

    def gm_id_at(self, l, id_w, vds, vsb=0.0):
        """gm/ID of a device run at current density id_w (A per um of width)."""
        if id_w <= 0:
            raise TableError("id_w must be positive")
        return self._blend(l, vds, vsb, lambda c: self._along(c, "id_w", id_w))["gm_id"]

    def at_vgs(self, l, vgs, vds, vsb=0.0):
        """Operating point at a given VGS: bisection on gm/ID along the strong-to-moderate
        inversion branch (gm/ID falls as VGS rises)."""
        lo, hi = 0.5, 30.0
        for _ in range(60):
            g = 0.5 * (lo + hi)
            try:
                p = self.at(l=l, gm_id=g, vds=vds, vsb=vsb)
            except TableError:
                hi = g
                continue
            if p["vgs"] > vgs:
                lo = g           # too much VGS: raise gm/ID
            else:
                hi = g
        return self.at(l=l, gm_id=0.5 * (lo + hi), vds=vds, vsb=vsb)


def cgg_per_um(p):
    """Gate capacitance per um of width of a table point: gm / (2 pi fT) per um."""
    return p["gm_id"] * p["id_w"] / (2 * math.pi * p["ft_hz"])

