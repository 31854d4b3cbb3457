"""Each block's netlist carries the sizes that its sizing script derives.

For every analog/<cell>.sp there is a sizing/<cell>.py. The script prints one line per
device, `NAME w=..u l=..u [ng=..]`; the netlist's instance XNAME (a kit MOS, rppd or
cap_cmim) must have the same w, l and ng. Devices on one side only fail the test.
"""
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}
KEYS = ("w", "l", "ng")
SI = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}


def num(text):
    t = text.strip().lower()
    if t[-1] in SI:
        return float(t[:-1]) * SI[t[-1]]
    return float(t)


def params(fields):
    out = {}
    for f in fields:
        if "=" in f:
            k, v = f.split("=", 1)
            if k.lower() in KEYS:
                out[k.lower()] = num(v)
    return out


def netlist_devices(path):
    devs = {}
    lines = path.read_text().splitlines()
    # join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        f = line.split()
        if not f or not f[0].upper().startswith("X"):
            continue
        model = next((x for x in f if x in KIT_DEVICES), None)
        if model is None:
            continue
        devs[f[0][1:].upper()] = params(f)
    return devs


def script_devices(path):
    res = subprocess.run([sys.executable, str(path)], cwd=ROOT, capture_output=True,
                         text=True, timeout=300)
    assert res.returncode == 0, f"{path.name} failed:\n{res.stderr}"
    devs = {}
    for line in res.stdout.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        f = line.split()
        if len(f) >= 2 and re.match(r"^(w|l|ng)=", f[1]):
            devs[f[0].upper()] = params(f[1:])
    return devs


def cells():
    out = []
    for sp in sorted((ROOT / "analog").glob("*.sp")):
        out.append(sp.stem)
    return out


@pytest.mark.parametrize("cell", cells())
def test_netlist_matches_sizing_script(cell):
    script = ROOT / "sizing" / f"{cell}.py"
    assert script.exists(), f"no sizing script for analog/{cell}.sp"
    net = netlist_devices(ROOT / "analog" / f"{cell}.sp")
    sized = script_devices(script)
    assert net, f"analog/{cell}.sp has no kit devices"
    assert set(net) == set(sized), (
        f"only in netlist: {sorted(set(net) - set(sized))}; "
        f"only in script: {sorted(set(sized) - set(net))}")
    for name, p in net.items():
        for k in KEYS:
            a, b = p.get(k), sized[name].get(k)
            if k == "ng" and a is None and b is None:
                continue
            assert a is not None and b is not None, f"{cell}.{name}: {k} missing on one side"
            assert a == pytest.approx(b, rel=1e-3), f"{cell}.{name}: {k} netlist {a} script {b}"


def test_parser_reads_continuations_and_skips_wire_loads(tmp_path):
    sp = tmp_path / "x.sp"
    sp.write_text(".subckt x a b\nXM1 a b 0 0 sg13_hv_nmos w=2u l=1u ng=1\n"
                  "XR a b 0 rppd w=1u\n+ l=10u b=0\nXC a b cparasitic c=1f\n.ends\n")
    d = netlist_devices(sp)
    assert set(d) == {"M1", "R"}
    assert d["M1"] == pytest.approx({"w": 2e-6, "l": 1e-6, "ng": 1.0})
    assert d["R"] == pytest.approx({"w": 1e-6, "l": 10e-6})
    # a factor of two in a width is not the same size
    assert d["M1"]["w"] != pytest.approx(4e-6, rel=1e-3)
