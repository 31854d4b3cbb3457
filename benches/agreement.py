"""agreement: ones-density at 6 uA, real-number model minus transistors, same corner.

A command bench (signoff/ppg_adc.toml): at the corner that signoff sets, it
1. runs the whole modulator on transistors: benches/modulator.sp as it stands, at
   iin = 6 uA, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST; measure/density.py reads
   its DOUT at each falling CLKL edge: 64 clocks settle, 256 counted;
2. simulates the block figures of the same corner (model/blocks.py, as model_sndr does);
3. runs model/ppg_channel_model.sv in Icarus with them at 6 uA DC (its measured noise in, seed 1),
   the same 64 settling and 256 counted bits;
4. prints density_transistors, density_model and density_diff = model minus transistors.
Exits non-zero, with no density_diff, when any simulation or reading fails.
"""
import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import density as dm  # noqa: E402
from model import blocks, run_model  # noqa: E402

IIN = 6e-6


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/model/agreement"))
    t0 = time.time()
    try:
        r = blocks.run_deck("modulator", ROOT / "benches/modulator.sp",
                            ["n1_min", "n1_max", "n2_min", "n2_max"], work, ROOT,
                            params=f".param iin = {IIN:.3e}")
        print(f"time_modulator_s = {r['_seconds']:.1f}")
        for k in ("n1_min", "n1_max", "n2_min", "n2_max"):
            print(f"transistors_{k}_v = {r[k]:.4f}")
        t, clk, dout = dm.read_wave(r["_dir"] / "wave.dat")
        d_tr = dm.density(dm.sample_bits(t, clk, dout, 0.6))

        fig = blocks.measure(work, ROOT)
        blocks.print_figures(fig)
        for k, s in fig["_seconds"].items():
            print(f"time_{k}_s = {s:.1f}")
        # 320 bits: Icarus runs them in well under a second, where Verilator's C++ build alone
        # takes about 10 s (both give the same bits: tests/test_run_model.py)
        bits, secs = run_model.run(work / "model", blocks.model_params(fig), IIN, 0.0, 0.0,
                                   nsettle=dm.SETTLE, nbits=dm.COUNT, seed=1, sim="icarus")
        print(f"time_model_s = {secs:.1f}")
        d_mod = float(bits.mean())
    except (blocks.BlockError, run_model.ModelError, dm.DensityError, OSError) as e:
        print(f"agreement: {e}", file=sys.stderr)
        return 1
    print(f"density_transistors = {d_tr:.6f}")
    print(f"density_model = {d_mod:.6f}")
    print(f"time_total_s = {time.time() - t0:.1f}")
    print(f"density_diff = {d_mod - d_tr:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
