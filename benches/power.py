"""power: the channel's power at typical, running at mid-scale (4 uA).

A command bench (signoff/ppg_adc.toml). At the corner that signoff sets, it
1. runs benches/power.sp (the whole modulator on transistors at 4 uA) through
   $SIGNOFF_HEADER and $SIGNOFF_NETLIST: analog_mw (VDD), vddl_uw (the level shifters),
   clk_uw (what the clock source spends on the comparator's and the shifter's inputs);
2. reads that run's bitstream (DOUT on each falling CLKL edge, measure/density.py) and
   runs flow/logic_power.sh on it: the synthesised decimator's power from OpenSTA with
   the bitstream's switching activity (logic_mw);
3. prints total_mw = analog_mw + vddl_uw / 1000 + logic_mw.
Exits non-zero, with no total_mw, when a simulation or a reading fails.
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import density as dm  # noqa: E402
from model import blocks  # noqa: E402


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/power"))
    try:
        r = blocks.run_deck("power", ROOT / "benches/power.sp",
                            ["analog_mw", "vddl_uw", "clk_uw"], work, ROOT)
        t, clk, dout = dm.read_wave(r["_dir"] / "wave.dat")
        bits = dm.sample_bits(t, clk, dout, 0.6)
        if bits.size < dm.SETTLE + dm.COUNT:
            raise dm.DensityError(f"{bits.size} bits, need {dm.SETTLE + dm.COUNT}")
        stream = bits[dm.SETTLE:]
        bfile = work / "bits.txt"
        bfile.write_text("".join(f"{b}\n" for b in stream))
        p = subprocess.run(["sh", str(ROOT / "flow/logic_power.sh"), str(bfile)], cwd=ROOT,
                           capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(work)))
        (work / "logic_power.log").write_text(p.stdout + p.stderr)
        m = re.findall(r"^logic_mw\s*=\s*([-+0-9.eE]+)\s*$", p.stdout, re.M)
        if p.returncode != 0 or len(m) != 1:
            raise blocks.BlockError(f"logic power failed (log {work / 'logic_power.log'})")
        logic_mw = float(m[0])
    except (blocks.BlockError, dm.DensityError, OSError, ValueError) as e:
        print(f"power: {e}", file=sys.stderr)
        return 1
    print(f"analog_mw = {r['analog_mw']:.6f}")
    print(f"vddl_uw = {r['vddl_uw']:.4f}")
    print(f"clk_uw = {r['clk_uw']:.4f}")
    print(f"logic_mw = {logic_mw:.6f}")
    print(f"logic_bits = {stream.size}")
    print(f"total_mw = {r['analog_mw'] + r['vddl_uw'] / 1e3 + logic_mw:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
