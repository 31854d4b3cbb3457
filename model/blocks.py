"""Block figures of the real-number model, simulated at the corner a bench runs.

Each figure comes from an ngspice run made here, on the cells of $SIGNOFF_NETLIST with
the corner's $SIGNOFF_HEADER (models, temperature, vdd, vddl):
- COA current gain and unity-gain frequency, and X1's DC level: benches/coa_ac.sp as it
  stands (COA1 loaded as integrator 1), with how far X1 and X2 follow a move of Y (VCM)
  measured too (coa_deck);
- DAC currents, inter-symbol charge and switching delay: benches/dac_char.sp as it stands
  with a coarser step limit and the DAC's delay measured too (dac_deck);
- comparator offset, delay and kickback on VCM, with VCM's time constant and capacitance:
  benches/comparator_char.sp as it stands (INP on the bias cell's VCM);
- input-referred noise: benches/model_sndr.noise.sp (noise.sp's set-up, the spectrum
  written), fitted over 100 Hz to 20 kHz as white plus flicker,
  S(f)^2 = W^2 + F^2 (1 kHz / f)^alpha (fit_shape), then scaled so that its in-band rms is
  the .noise run's total (fit_noise); the flicker corner is where the two meet. The same
  run gives VRET - X2 at the loop's operating point (RD2's current);
- each integrator's output swing limits: benches/model_sndr.clip.sp (the loop filter with D
  held and no servo, so that both integrators rail).
Nothing is read from another bench's results; no result is kept between runs. A deck
that exits non-zero, prints an error, a failed measure or a time step too small, or
leaves a figure unprinted or not finite stops the bench (BlockError). (A singular-matrix
warning that gmin stepping then resolves is not an error, nor is a gmin rung that fails
before source stepping completes: ngspice has its DC point and goes on; log_problem.)
"""
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BlockError(RuntimeError):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BlockError(f"${name} is not set (run under signoff, or set it by hand)")
    return v


def run_deck(name, deck_path, wanted, workdir, root=ROOT, params=""):
    """Run one deck (title line dropped) after the corner's header and the cells.

    Returns {figure: value} for the names in `wanted`, each printed as `name = number`.
    """
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    body = pathlib.Path(deck_path).read_text().splitlines()[1:]
    body = [l.replace("$ROOT/", f"{root}/").replace("ROOT/", f"{root}/") if l.startswith(".include") else l
            for l in body]
    d = pathlib.Path(workdir) / name
    d.mkdir(parents=True, exist_ok=True)
    deck = [f"{name}: {pathlib.Path(deck_path).name} at corner {os.environ.get('SIGNOFF_CORNER', '?')}",
            f".include {header}", f".include {netlist}"]
    if params:
        deck.append(params)
    deck += body
    (d / "run.sp").write_text("\n".join(deck) + "\n")
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True)
    secs = time.time() - t0
    log = p.stdout + p.stderr
    (d / "run.log").write_text(log)
    if p.returncode != 0:
        raise BlockError(f"{name}: ngspice exit {p.returncode} (log {d / 'run.log'})")
    bad = log_problem(log)
    if bad:
        raise BlockError(f"{name}: {bad} (log {d / 'run.log'})")
    out = {}
    for w in wanted:
        m = re.findall(rf"^\s*{re.escape(w)}\s*=\s*({NUM})(?:\s|$)", log, re.M)
        if not m:
            raise BlockError(f"{name}: no figure {w} (log {d / 'run.log'})")
        v = float(m[-1])
        if not math.isfinite(v):
            raise BlockError(f"{name}: {w} = {v}")
        out[w] = v
    out["_seconds"] = secs
    out["_dir"] = d
    return out


# ngspice's ladder towards a DC point: Newton from the start, then dynamic gmin stepping, true
# gmin stepping and source stepping, each tried when the one before fails. A rung's "failed" is a
# step of the ladder; the ladder fails only when source stepping fails too, and ngspice then
# falls back on a transient from ramped sources and prints where it ended as the point.
LADDER_STEP = re.compile(r"^\s*(Warning:\s*)?(dynamic|true) gmin stepping failed\s*$", re.I)
LADDER_END = re.compile(r"^\s*(Note:\s*)?source stepping completed\s*$", re.I)
TRUE_GMIN_FAILED = re.compile(r"^\s*(Warning:\s*)?true gmin stepping failed\s*$", re.I)
PROBLEM = re.compile(r"\berror\b|failed|no such|not found|too small|transient op started|aborted", re.I)


def log_problem(log):
    """The first line of an ngspice log that voids its figures, or None.

    Void: an error, a failed measure or analysis, a missing vector or file, a time step too
    small, a DC point that ngspice gave up on (source stepping failed, or the transient op that
    follows it). A gmin rung that fails is not void when source stepping then completes: every
    ladder that reached true gmin stepping and failed there must have ended in a completed
    source stepping.
    """
    lines = log.splitlines()
    for l in lines:
        if PROBLEM.search(l) and not LADDER_STEP.match(l):
            return l.strip()
    fell = sum(1 for l in lines if TRUE_GMIN_FAILED.match(l))
    ended = sum(1 for l in lines if LADDER_END.match(l))
    if fell > ended:
        return f"{fell} DC ladders failed true gmin stepping, {ended} ended in source stepping"
    return None


ALPHAS = np.round(np.arange(0.5, 1.8001, 0.01), 2)


def _nnls2(A, y):
    """Least squares of A @ [a, b] = y with a, b >= 0 (two unknowns: free or an edge)."""
    cands = []
    sol, *_ = np.linalg.lstsq(A, y, rcond=None)
    if sol[0] >= 0 and sol[1] >= 0:
        cands.append(sol)
    for i in (0, 1):
        c = np.zeros(2)
        c[i] = max(0.0, np.sum(A[:, i] * y) / np.sum(A[:, i] ** 2))
        cands.append(c)
    return min(cands, key=lambda c: np.sum((A @ c - y) ** 2))


def fit_shape(f, s):
    """White level W, flicker density at 1 kHz F and slope alpha of
    S(f)^2 = W^2 + F^2 (1 kHz / f)^alpha  (s in A/rtHz, f in Hz).

    For each alpha of 0.5 to 1.8 in steps of 0.01, W^2 and F^2 (both >= 0) by least squares
    on the relative error of the power density; the alpha of least residual is kept.
    Returns (W, F, alpha, largest error in dB over the points).
    """
    f = np.asarray(f, float)
    s = np.asarray(s, float)
    if f.size < 5 or f.size != s.size or not np.all(np.isfinite(s)) or np.any(s <= 0) \
            or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise BlockError("noise spectrum: too few points, or not positive and finite")
    p = s ** 2
    y = np.ones_like(f)
    best = None
    for al in ALPHAS:
        A = np.stack([np.ones_like(f), (1e3 / f) ** al], axis=1) / p[:, None]
        c = _nnls2(A, y)
        r = float(np.sum((A @ c - y) ** 2))
        if best is None or r < best[0]:
            best = (r, c, al)
    _, (a, b), al = best
    if a <= 0 and b <= 0:
        raise BlockError("noise spectrum: no fit")
    err = 10 * np.log10((a + b * (1e3 / f) ** al) / p)
    return math.sqrt(a), math.sqrt(b), float(al), float(np.max(np.abs(err)))


def corner(w, fl, alpha):
    """Flicker corner (Hz), where F^2 (1 kHz / f)^alpha = W^2; None without a white floor."""
    if w <= 0:
        return None
    return 1e3 * (fl / w) ** (2.0 / alpha)


def band_rms(w, fl, alpha, f1=100.0, f2=20e3):
    """rms of S^2 = W^2 + F^2 (1 kHz / f)^alpha over f1..f2."""
    k = fl ** 2 * 1e3 ** alpha
    if abs(alpha - 1.0) < 1e-9:
        fli = k * math.log(f2 / f1)
    else:
        fli = k * (f2 ** (1 - alpha) - f1 ** (1 - alpha)) / (1 - alpha)
    return math.sqrt(w ** 2 * (f2 - f1) + fli)


def spectrum_rms(f, s):
    """rms of a sampled density s (A/rtHz) over its own points, trapezoidal in f."""
    f = np.asarray(f, float)
    p = np.asarray(s, float) ** 2
    return math.sqrt(float(np.sum((p[1:] + p[:-1]) / 2 * np.diff(f))))


# The .noise total and the integral of the spectrum the same run writes differ: 4.5% (rms) at
# each locked corner (0.2284 against 0.2181 nA at typical, extracted COA). A total more than
# SCALE_TOL from the spectrum's own integral is taken for a garbled or mismatched input (a
# factor of 2 in power is 41% in rms).
SCALE_TOL = 0.10


def fit_noise(f, s, rms, f1=100.0, f2=20e3):
    """The model's noise spectrum: fit_shape's W, F and alpha with W and F both scaled by
    rms / band_rms, so that its rms over f1..f2 is the measured .noise total `rms` (A): never
    below it, whatever the shape fit gives. Returns a dict: white, flicker (A/rtHz), alpha,
    scale, rms (of the result over f1..f2), err_db (the largest error of the result over the
    points), shape_rms and shape_err_db (the least-squares fit before the scale).

    Fails (BlockError) on a spectrum that fit_shape refuses, a total that is not positive and
    finite, or one more than SCALE_TOL away from the integral of the spectrum itself (a total
    and a spectrum that do not belong together, or a unit slip).
    """
    w, fl, al, shape_err = fit_shape(f, s)
    if not (isinstance(rms, (int, float)) and math.isfinite(rms) and rms > 0):
        raise BlockError(f"noise total {rms!r}: not positive and finite")
    own = spectrum_rms(f, s)
    if abs(rms / own - 1) > SCALE_TOL:
        raise BlockError(f"noise total {rms:.4g} A against {own:.4g} A integrated from its spectrum: "
                         f"more than {SCALE_TOL:.0%} apart")
    shape = band_rms(w, fl, al, f1, f2)
    if not shape > 0:
        raise BlockError("noise fit: no power in band")
    k = rms / shape
    w2, fl2 = w * k, fl * k
    f = np.asarray(f, float)
    err = 10 * np.log10((w2 ** 2 + fl2 ** 2 * (1e3 / f) ** al) / np.asarray(s, float) ** 2)
    return {"white": w2, "flicker": fl2, "alpha": al, "scale": k, "rms": band_rms(w2, fl2, al, f1, f2),
            "err_db": float(np.max(np.abs(err))), "shape_rms": shape, "shape_err_db": shape_err}


def read_spectrum(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as e:
        raise BlockError(f"noise spectrum: {e}") from None
    rows = []
    for line in text.splitlines():
        v = line.split()
        if not v:
            continue
        try:
            rows.append([float(x) for x in v[:2]])
        except ValueError:
            continue  # a header of names
    if len(rows) < 5 or any(len(r) < 2 for r in rows):
        raise BlockError(f"{path}: {len(rows)} spectrum points of two columns")
    a = np.array(rows)
    return a[:, 0], a[:, 1]


DAC_MEASURE = ".include $ROOT/benches/dac_measure.inc"
DAC_TRAN = "tran 0.02n 11803n 0 0.05n"
DAC_TRAN_MODEL = "tran 0.02n 11803n 0 0.2n"
DAC_DELAY = """* added for the model: the DAC's delay, D at vdd/2 to I(OUT1) at half of IDAC1, the mean
* of the pattern's first fall and first rise (the DAC's share of the loop's excess delay)
let ihalf = $idc1v / 2
meas tran tdr trig v(d) val=$&vhalf rise=1 targ io val=$&ihalf rise=1
meas tran tdf trig v(d) val=$&vhalf fall=1 targ io val=$&ihalf fall=1
let dac_delay_ns = (tdr + tdf) / 2 * 1e9
print dac_delay_ns
"""


def dac_deck(root, workdir):
    """benches/dac_char.sp as it stands (its measurements, benches/dac_measure.inc, written in),
    with a 0.2 ns step limit for its 0.05 ns and the DAC's delay measured too; written to
    workdir/dac_char_model.sp.

    dac_char's circuit, pattern, windows and isi_fc definition are kept, so the figures
    follow that bench as it changes. The coarser limit: on dac_char's pulse train,
    schematic, the two limits gave the 1 to 8-clock charge errors within 0.006 fC of each
    other at typical and 0.004 fC at fast (design-time runs), in a quarter of the time.
    """
    text = (pathlib.Path(root) / "benches/dac_char.sp").read_text()
    # its measurements come from dac_measure.inc, inside its .control: written in here, so that
    # the step limit and the delay go where the tran and the pulse train are
    if text.count(DAC_MEASURE) != 1:
        raise BlockError(f"benches/dac_char.sp: no single '{DAC_MEASURE}' line; "
                         "model/blocks.py dac_deck needs a look")
    text = text.replace(DAC_MEASURE + "\n", (pathlib.Path(root) / "benches/dac_measure.inc").read_text())
    if text.count(DAC_TRAN) != 1 or text.count(".endc") != 1 or "let io = i(VO1)" not in text \
            or "set idc1v" not in text:
        raise BlockError("benches/dac_char.sp: its tran line, io, idc1v or .endc changed; "
                         "model/blocks.py dac_deck needs a look")
    text = text.replace(DAC_TRAN, DAC_TRAN_MODEL).replace(".endc", DAC_DELAY + ".endc")
    d = pathlib.Path(workdir)
    d.mkdir(parents=True, exist_ok=True)
    out = d / "dac_char_model.sp"
    out.write_text(text)
    return out


COA_YX = """* added for the model: how far X1 and X2 follow a move of Y (VCM), the COAs' Y-to-X
* followers (an NMOS follower's body effect): the AC drive moved from X1 into VCM, |V(X) / V(VCM)|
* at 1 kHz, where the servos are out and the integrators' loops hold X
alter @IAC[acmag] = 0
alter @IVCM[acmag] = 1
ac lin 1 1k 1k
let coa_yx1 = vm(x1)/vm(vcm)
let coa_yx2 = vm(x2)/vm(vcm)
echo "coa_yx1 = $&coa_yx1"
echo "coa_yx2 = $&coa_yx2"
"""


def coa_deck(root, workdir):
    """benches/coa_ac.sp as it stands, with the COAs' Y-to-X following measured after its
    figures (an AC run with the drive moved into VCM); written to workdir/coa_ac_model.sp."""
    text = (pathlib.Path(root) / "benches/coa_ac.sp").read_text()
    if text.count("IVCM 0 vcm 8u\n") != 1 or text.count("IAC 0 x1 dc 0 ac 1\n") != 1 \
            or text.count(".endc") != 1:
        raise BlockError("benches/coa_ac.sp: its IVCM, IAC or .endc changed; "
                         "model/blocks.py coa_deck needs a look")
    text = text.replace("IVCM 0 vcm 8u\n", "IVCM 0 vcm dc 8u ac 0\n").replace(".endc", COA_YX + ".endc")
    d = pathlib.Path(workdir)
    d.mkdir(parents=True, exist_ok=True)
    out = d / "coa_ac_model.sp"
    out.write_text(text)
    return out


COMP_FIGURES = ["offset_mv", "delay_ns", "errors", "kick_fc", "iavg_ua", "kick_vcm_q0_fc", "kick_vcm_q1_fc",
                "kick_vcm_r0_fc", "kick_vcm_r1_fc", "vcm_kick_mv", "vcm_next_mv", "vcm_r_kohm",
                "vcm_tau_us", "vcm_c_pf", "vcm_vret_gain"]


def _coa_figures(root, workdir):
    r = run_deck("coa_ac", coa_deck(root, workdir),
                 ["dc_gain_db", "ugf_mhz", "op_x1_v", "op_n1_v", "coa_yx1", "coa_yx2"], workdir, root)
    fig = {"coa_gain_db": r["dc_gain_db"], "coa_ugf_mhz": r["ugf_mhz"], "x1_v": r["op_x1_v"]}
    # X - Y: coa_ac's servo holds N1 at its VCM (the Y level), which is not vdd/2 at every
    # corner (the bias makes VCM from VSS)
    fig["xy_offset_mv"] = (r["op_x1_v"] - r["op_n1_v"]) * 1e3
    fig["coa_yx1"] = r["coa_yx1"]
    fig["coa_yx2"] = r["coa_yx2"]
    return fig, r["_seconds"]


def _dac_figures(root, workdir):
    r = run_deck("dac", dac_deck(root, workdir),
                 ["idac1_ua", "idac2_ua", "isink_ua", "isi_fc", "dac_delay_ns"], workdir, root)
    return {k: r[k] for k in ("idac1_ua", "idac2_ua", "isink_ua", "isi_fc", "dac_delay_ns")}, r["_seconds"]


def _comparator_figures(root, workdir):
    r = run_deck("comparator", root / "benches/comparator_char.sp", COMP_FIGURES, workdir, root)
    if r["errors"] != 0:
        raise BlockError(f"comparator_char: {r['errors']:.0f} wrong decisions at +-1 mV")
    fig = {"comp_offset_mv": r["offset_mv"], "comp_delay_ns": r["delay_ns"]}
    for k in COMP_FIGURES[3:]:
        fig[k] = r[k]
    return fig, r["_seconds"]


def _noise_figures(root, workdir):
    r = run_deck("noise", root / "benches/model_sndr.noise.sp", ["noise_rms_na", "vret_x2_mv"], workdir, root)
    f, s = read_spectrum(r["_dir"] / "noise_spectrum.dat")
    n = fit_noise(f, s, r["noise_rms_na"] * 1e-9)
    fig = {"noise_rms_na": r["noise_rms_na"]}
    fig["noise_spectrum_rms_na"] = spectrum_rms(f, s) * 1e9
    fig["noise_shape_rms_na"] = n["shape_rms"] * 1e9
    fig["noise_shape_err_db"] = n["shape_err_db"]
    fig["noise_white_pa"] = n["white"] * 1e12
    fig["noise_flicker_1khz_pa"] = n["flicker"] * 1e12
    fig["noise_alpha"] = n["alpha"]
    fc = corner(n["white"], n["flicker"], n["alpha"])
    if fc is not None:
        fig["noise_fc_hz"] = fc
    fig["noise_fit_scale"] = n["scale"]
    fig["noise_fit_rms_na"] = n["rms"] * 1e9
    fig["noise_fit_err_db"] = n["err_db"]
    fig["vret_x2_mv"] = r["vret_x2_mv"]
    return fig, r["_seconds"]


def _clip_figures(root, workdir):
    r = run_deck("clip", root / "benches/model_sndr.clip.sp", ["n1_hi_v", "n1_lo_v", "n2_hi_v", "n2_lo_v"],
                 workdir, root)
    return {k: r[k] for k in ("n1_hi_v", "n1_lo_v", "n2_hi_v", "n2_lo_v")}, r["_seconds"]


# the decks in the order they start: the two long ones (the DAC's pattern, the comparator's
# decisions) first, on two workers, each deck its own folder and one ngspice thread
DECKS = (("dac", _dac_figures), ("comparator", _comparator_figures), ("coa_ac", _coa_figures),
         ("noise", _noise_figures), ("clip", _clip_figures))


def measure(workdir, root=ROOT, log=print, workers=2):
    """All block figures at this corner: a dict of the model's parameters and the figures.

    The five decks are independent; they run on `workers` threads (each one ngspice process
    of one thread). The first deck in DECKS' order that fails stops the bench.
    """
    workdir = pathlib.Path(workdir)
    fig = {}
    t = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(name, pool.submit(fn, root, workdir)) for name, fn in DECKS]
        for name, fu in futures:
            part, secs = fu.result()
            fig.update(part)
            t[name] = secs
    fig["_seconds"] = {k: t[k] for k in ("coa_ac", "dac", "comparator", "noise", "clip")}
    return fig


def model_params(fig):
    """The model's parameter overrides (SystemVerilog names and values) from the figures."""
    return {
        "COA_GAIN_DB": fig["coa_gain_db"],
        "COA_UGF_MHZ": fig["coa_ugf_mhz"],
        "VX1": fig["x1_v"],
        "XY_OFFSET": fig["xy_offset_mv"] * 1e-3,
        "GYX1": fig["coa_yx1"],
        "GYX2": fig["coa_yx2"],
        "VRET_X2": fig["vret_x2_mv"] * 1e-3,
        "GRET": fig["vcm_vret_gain"],
        "IDAC1": fig["idac1_ua"] * 1e-6,
        "IDAC2": fig["idac2_ua"] * 1e-6,
        "ISINK2": fig["isink_ua"] * 1e-6,
        "DAC_DELAY_NS": fig["dac_delay_ns"],
        "ISI_FC": fig["isi_fc"],
        "COMP_OFFSET_MV": fig["comp_offset_mv"],
        "COMP_DELAY_NS": fig["comp_delay_ns"],
        "KICK_Q0_FC": fig["kick_vcm_q0_fc"],
        "KICK_Q1_FC": fig["kick_vcm_q1_fc"],
        "VCM_TAU_US": fig["vcm_tau_us"],
        "VCM_C_PF": fig["vcm_c_pf"],
        "NOISE_WHITE": fig["noise_white_pa"] * 1e-12,
        "NOISE_FLICKER": fig["noise_flicker_1khz_pa"] * 1e-12,
        "NOISE_ALPHA": fig["noise_alpha"],
        "V1_HI": fig["n1_hi_v"],
        "V1_LO": fig["n1_lo_v"],
        "V2_HI": fig["n2_hi_v"],
        "V2_LO": fig["n2_lo_v"],
    }


FIGURE_ORDER = ["coa_gain_db", "coa_ugf_mhz", "x1_v", "xy_offset_mv", "coa_yx1", "coa_yx2", "idac1_ua",
                "idac2_ua", "isink_ua", "isi_fc", "dac_delay_ns", "comp_offset_mv", "comp_delay_ns",
                "kick_fc", "iavg_ua", "kick_vcm_q0_fc", "kick_vcm_q1_fc", "kick_vcm_r0_fc", "kick_vcm_r1_fc",
                "vcm_kick_mv", "vcm_next_mv", "vcm_r_kohm", "vcm_tau_us", "vcm_c_pf", "vcm_vret_gain",
                "noise_rms_na", "noise_spectrum_rms_na", "noise_shape_rms_na", "noise_shape_err_db",
                "noise_white_pa", "noise_flicker_1khz_pa", "noise_alpha", "noise_fc_hz", "noise_fit_scale",
                "noise_fit_rms_na", "noise_fit_err_db", "vret_x2_mv", "n1_hi_v", "n1_lo_v", "n2_hi_v",
                "n2_lo_v"]


def print_figures(fig, out=print):
    for k in FIGURE_ORDER:
        if k in fig:
            out(f"{k} = {fig[k]:.6g}")
        else:
            out(f"note: no {k} (the noise fit has no white floor)")
