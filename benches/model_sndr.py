"""model_sndr: SNDR at -6 dBFS in 20 kHz, real-number model with this corner's block figures.

A command bench (signoff/ppg_adc.toml): at the corner that signoff sets, it
1. simulates the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (model/blocks.py):
   the COA's current gain, unity-gain frequency and Y-to-X following (coa_ac), the DAC's
   currents, inter-symbol charge and delay (dac_char, 0.2 ns step limit), the comparator's
   offset, delay and kickback on VCM with VCM's time constant (comparator_char), the
   input-referred noise from .noise (model_sndr.noise.sp), fitted as white plus flicker and
   scaled to its total, VRET - X2 (RD2's current), and each integrator's output swing limits
   (model_sndr.clip.sp);
2. runs model/ppg_channel_model.sv in Verilator with those figures on iin = 4 uA + 2 uA
   sin(2 pi f t) (-6 dBFS of the 8 uA span), f = 2421.875 Hz (bin 31 of 2^16, coherent),
   1024 settling clocks then 2^16 bits, noise seed 1;
3. measures SNDR by measure/sndr.py (Blackman-Harris, 20 kHz, harmonics counted), the
   polarity checked against the input's phase and mean.
Prints sndr_db, the tone's level and phase, each block figure it used and the run times.
Exits non-zero, with no sndr_db, when any simulation or the measurement fails.

Writes figures.json in its run folder ($SIGNOFF_DIR): the corner, the block figures and
sndr_db, which the make records of mk/model.mk read after their own model_sndr runs.
Options (signoff runs it bare): --idc, --iamp, --ftone, --nbits, --nsettle, --seed.
"""
import argparse
import json
import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import sndr as sm  # noqa: E402
from model import blocks, run_model  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--idc", type=float, default=4e-6)
    ap.add_argument("--iamp", type=float, default=2e-6)
    ap.add_argument("--ftone", type=float, default=31 * 5.12e6 / 2 ** 16)
    ap.add_argument("--nbits", type=int, default=2 ** 16)
    ap.add_argument("--nsettle", type=int, default=1024)
    ap.add_argument("--seed", type=int, default=1)
    a = ap.parse_args(argv)
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/model/model_sndr"))
    t0 = time.time()
    try:
        fig = blocks.measure(work, ROOT)
        blocks.print_figures(fig)
        for k, s in fig["_seconds"].items():
            print(f"time_{k}_s = {s:.1f}")
        bits, secs = run_model.run(work / "model", blocks.model_params(fig), a.idc, a.iamp,
                                   a.ftone, a.nsettle, a.nbits, a.seed)
        print(f"time_model_s = {secs:.1f}")
        r = sm.sndr(bits, sm.FS, a.ftone)
        # polarity by the tone's phase; the density only grossly (a DAC current 10% off
        # moves it by 0.05 and is the SNDR's business, not a reading error)
        sm.check_polarity(r, 0.0, a.idc / 8e-6, dc_tol=0.25)
    except (blocks.BlockError, run_model.ModelError, sm.SndrError, OSError) as e:
        print(f"model_sndr: {e}", file=sys.stderr)
        return 1
    print(f"tone_dbfs = {r['tone_dbfs']:.3f}")
    print(f"tone_phase_deg = {r['tone_phase_deg']:.2f}")
    print(f"density = {r['density']:.6f}")
    print(f"time_total_s = {time.time() - t0:.1f}")
    (work / "figures.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER", "?"),
        "figures": {k: v for k, v in fig.items() if not k.startswith("_")},
        "sndr_db": r["sndr_db"]}, indent=1))
    print(f"sndr_db = {r['sndr_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
