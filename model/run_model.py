"""Run ppg_channel_model in Icarus on a tone (or a DC input) and return its bitstream.

    run(workdir, params, idc, iamp, ftone, nsettle, nbits, seed) -> bits (numpy 0/1)

writes workdir/model_run.svh (the parameter overrides and the run's settings), compiles
model/tb_ppg_tone.sv with model/ppg_channel_model.sv (iverilog -g2012) and runs vvp; the
testbench writes workdir/bits.txt, read back by measure/sndr.py's reader. A compile or
run that fails, or a bit file that is short, raises ModelError.

Command line (design-time; the benches call run() themselves):
    python3 -m model.run_model --idc 4e-6 --iamp 2e-6 --ftone 2421.875 --nbits 65536 DIR
with the model's default figures, or --figures FILE.json (a figures dict as written by
the benches' record option) for a corner's.
"""
import argparse
import json
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import sndr as sm  # noqa: E402


class ModelError(RuntimeError):
    pass


def write_svh(path, params, idc, iamp, ftone, nsettle, nbits, seed, outfile):
    ov = dict(params)
    ov["SEED"] = int(seed)
    items = []
    for k, v in ov.items():
        items.append(f".{k}({v:d})" if isinstance(v, int) else f".{k}({float(v):.10e})")
    lines = [
        "// written by model/run_model.py for one run",
        "`define PARAMS " + ", ".join(items),
        f"localparam real IDC = {idc:.10e};",
        f"localparam real IAMP = {iamp:.10e};",
        f"localparam real FTONE = {ftone:.10e};",
        f"localparam int NSETTLE = {int(nsettle)};",
        f"localparam int NBITS = {int(nbits)};",
        f'localparam string OUTFILE = "{outfile}";',
    ]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def run(workdir, params, idc, iamp=0.0, ftone=0.0, nsettle=1024, nbits=65536, seed=1):
    d = pathlib.Path(workdir)
    d.mkdir(parents=True, exist_ok=True)
    bitfile = d / "bits.txt"
    if bitfile.exists():
        bitfile.unlink()
    write_svh(d / "model_run.svh", params, idc, iamp, ftone, nsettle, nbits, seed, bitfile.resolve())
    t0 = time.time()
    c = subprocess.run(["iverilog", "-g2012", "-o", "sim", "-I", ".",
                        str(ROOT / "model/tb_ppg_tone.sv"), str(ROOT / "model/ppg_channel_model.sv")],
                       cwd=d, capture_output=True, text=True)
    if c.returncode != 0:
        raise ModelError(f"iverilog: {c.stdout}{c.stderr}")
    r = subprocess.run(["vvp", "-n", "sim"], cwd=d, capture_output=True, text=True)
    (d / "vvp.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or "error" in (r.stdout + r.stderr).lower():
        raise ModelError(f"vvp exit {r.returncode}: {(r.stdout + r.stderr)[-400:]}")
    try:
        bits, _ = sm.read_bits(bitfile)
    except sm.SndrError as e:
        raise ModelError(f"model bits: {e}") from None
    return bits, time.time() - t0


def main(argv=None):
    ap = argparse.ArgumentParser(description="run the channel model on a tone")
    ap.add_argument("dir")
    ap.add_argument("--idc", type=float, default=4e-6)
    ap.add_argument("--iamp", type=float, default=2e-6)
    ap.add_argument("--ftone", type=float, default=2421.875)
    ap.add_argument("--nsettle", type=int, default=1024)
    ap.add_argument("--nbits", type=int, default=65536)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--figures", default=None, help="JSON of block figures (model/blocks.py names)")
    a = ap.parse_args(argv)
    params = {}
    if a.figures:
        from model import blocks
        params = blocks.model_params(json.loads(pathlib.Path(a.figures).read_text()))
    try:
        bits, secs = run(a.dir, params, a.idc, a.iamp, a.ftone, a.nsettle, a.nbits, a.seed)
        r = sm.sndr(bits, sm.FS, a.ftone if a.iamp > 0 else None)
    except (ModelError, sm.SndrError) as e:
        print(f"run_model: {e}", file=sys.stderr)
        return 2
    for k in ("sndr_db", "tone_dbfs", "tone_phase_deg", "density"):
        print(f"{k} = {r[k]:.4f}")
    print(f"model_s = {secs:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
