"""Run ppg_channel_model on a tone (or a DC input) and return its bitstream.

    run(workdir, params, idc, iamp, ftone, nsettle, nbits, seed, sim) -> bits (numpy 0/1)

writes workdir/model_run.svh (the parameter overrides and the run's settings), compiles
model/tb_ppg_tone.sv with model/ppg_channel_model.sv and runs it; the testbench writes
workdir/bits.txt, read back by measure/sndr.py's reader. sim = "verilator" (the default:
verilator --binary --timing, one build thread, no -march flag) or "icarus" (iverilog
-g2012 and vvp). Both give the same bits: 2^16 bits of the -6 dBFS tone at the default
figures are byte for byte the same file, in 11 s with Verilator (10.6 s of it the C++
build) against 55 s in Icarus. A compile or run that fails, or a bit file that is short,
raises ModelError.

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


def _build_and_run(d, sim):
    """Compile the testbench and the model in d with one simulator and run it there."""
    sources = [str(ROOT / "model/tb_ppg_tone.sv"), str(ROOT / "model/ppg_channel_model.sv")]
    if sim == "verilator":
        build = ["verilator", "--binary", "--timing", "-j", "1", "-O3", "-Wno-fatal", "-I.",
                 "--top-module", "tb_ppg_tone", "-o", "vsim", *sources]
        run_cmd = ["obj_dir/vsim"]
    elif sim == "icarus":
        build = ["iverilog", "-g2012", "-o", "sim", "-I.", *sources]
        run_cmd = ["vvp", "-n", "sim"]
    else:
        raise ModelError(f"unknown simulator {sim!r} (verilator or icarus)")
    try:
        c = subprocess.run(build, cwd=d, capture_output=True, text=True)
    except OSError as e:
        raise ModelError(f"{build[0]}: {e}") from None
    (d / "build.log").write_text(c.stdout + c.stderr)
    if c.returncode != 0:
        raise ModelError(f"{build[0]} exit {c.returncode}: {(c.stdout + c.stderr)[-400:]}")
    r = subprocess.run(run_cmd, cwd=d, capture_output=True, text=True)
    (d / "sim.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or "error" in (r.stdout + r.stderr).lower():
        raise ModelError(f"{run_cmd[0]} exit {r.returncode}: {(r.stdout + r.stderr)[-400:]}")


def run(workdir, params, idc, iamp=0.0, ftone=0.0, nsettle=1024, nbits=65536, seed=1, sim="verilator"):
    d = pathlib.Path(workdir)
    d.mkdir(parents=True, exist_ok=True)
    bitfile = d / "bits.txt"
    if bitfile.exists():
        bitfile.unlink()
    write_svh(d / "model_run.svh", params, idc, iamp, ftone, nsettle, nbits, seed, bitfile.resolve())
    t0 = time.time()
    _build_and_run(d, sim)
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
    ap.add_argument("--sim", default="verilator", choices=["verilator", "icarus"])
    a = ap.parse_args(argv)
    params = {}
    if a.figures:
        from model import blocks
        params = blocks.model_params(json.loads(pathlib.Path(a.figures).read_text()))
    try:
        bits, secs = run(a.dir, params, a.idc, a.iamp, a.ftone, a.nsettle, a.nbits, a.seed, a.sim)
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
