"""SNDR of the modulator's bitstream by a windowed FFT over the 20 kHz band.

Method (fs = 5.12 MHz, N bits, bin width fs/N):
- the bits (0 or 1, 1 = DAC on) minus their mean, times a 4-term Blackman-Harris window
  (periodic; side lobes at -92 dB, main lobe +-4 bins);
- power per bin |X_k|^2 of the real FFT;
- signal: the tone's bin k0 and 5 bins either side (the window's main lobe of +-4 bins,
  and one more for a tone that falls between bins);
- DC: bins 0 to 4 (the main lobe of DC) are left out;
- noise and distortion: every other bin from 5 up to 20 kHz, harmonics included;
- SNDR = 10 log10(signal / (noise + distortion)), both sums over the same window, so no
  noise-bandwidth correction enters.
The tone's amplitude (dBFS: a 0/1 stream's full-scale sine has amplitude 0.5) and its
phase against sin(2 pi f n / fs) at the first bit come from a windowed projection.

Polarity: D = Q (1 = DAC on). A stream read the wrong way round (Q and QB swapped) has
the same spectrum, so the reader checks what the spectrum cannot: the tone's phase
against the input's (--phase-deg, default 0: the input is +sin at the first bit,
tolerance +-60 deg) and, with --dc, the ones-density against the input's mean (+-0.05).
Either miss is an error, never an SNDR.

Bit files (text):
    # ppg bitstream fs_hz=5120000 bits=65536 encoding=bin signals=d
    d 0110100111...
or with the latch's two outputs, each bit read as Q and checked against QB:
    # ppg bitstream fs_hz=5120000 bits=65536 encoding=hex signals=q,qb
    q 6a9f...
    qb 9560...
encoding bin is one character 0/1 a bit; hex is four bits a digit, first bit the most
significant. A signal's text may run over several lines starting with its name. The
header's bit count must match, every character must be a digit of the encoding.

Command line:
    python3 -m measure.sndr BITFILE [--freq HZ] [--phase-deg 0] [--dc 0.5] [--skip N]
prints sndr_db, tone_dbfs, tone_hz, tone_phase_deg, density, bits; exits non-zero and
prints no figure on a missing, garbled or truncated file or a polarity miss.
"""
import argparse
import pathlib
import sys

import numpy as np

FS = 5.12e6
BAND = 20e3
DC_BINS = 5           # bins 0..4: DC's main lobe under the window
SIG_HALF = 5          # tone bins k0-5..k0+5
MIN_BITS = 4096
PHASE_TOL = 60.0      # deg
DC_TOL = 0.05         # ones-density

# 4-term Blackman-Harris (92 dB), periodic
BH4 = (0.35875, 0.48829, 0.14128, 0.01168)


class SndrError(ValueError):
    pass


def window(n):
    k = np.arange(n)
    w = np.zeros(n)
    for i, a in enumerate(BH4):
        w += (-1) ** i * a * np.cos(2 * np.pi * i * k / n)
    return w


# ---- reading -------------------------------------------------------------------------

def _decode(text, encoding, nbits, path, name):
    t = "".join(text.split())
    if encoding == "bin":
        if set(t) - {"0", "1"}:
            raise SndrError(f"{path}: signal {name}: characters other than 0/1")
        bits = np.frombuffer(t.encode(), dtype=np.uint8) - ord("0")
    elif encoding == "hex":
        try:
            b = bytes.fromhex(t if len(t) % 2 == 0 else t + "0")
        except ValueError:
            raise SndrError(f"{path}: signal {name}: not hex") from None
        bits = np.unpackbits(np.frombuffer(b, dtype=np.uint8))[: 4 * len(t)]
    else:
        raise SndrError(f"{path}: encoding {encoding!r}, not bin or hex")
    unit = 1 if encoding == "bin" else 4
    if bits.size < nbits or bits.size - nbits >= unit:
        raise SndrError(f"{path}: signal {name}: {bits.size} bits, header says {nbits}")
    return bits[:nbits].astype(int)


def read_bits(path):
    """(bits, fs_hz) from a bit file; bits as 0/1 with 1 = DAC on (Q)."""
    p = pathlib.Path(path)
    if not p.is_file():
        raise SndrError(f"{path}: missing")
    lines = p.read_text().splitlines()
    if not lines or not lines[0].startswith("# ppg bitstream"):
        raise SndrError(f"{path}: no '# ppg bitstream' header")
    hdr = {}
    for f in lines[0].split()[3:]:
        if "=" not in f:
            raise SndrError(f"{path}: header field {f!r} is not key=value")
        k, v = f.split("=", 1)
        hdr[k] = v
    for k in ("fs_hz", "bits", "encoding", "signals"):
        if k not in hdr:
            raise SndrError(f"{path}: header has no {k}=")
    try:
        fs = float(hdr["fs_hz"])
        nbits = int(hdr["bits"])
    except ValueError:
        raise SndrError(f"{path}: header fs_hz or bits is not a number") from None
    names = hdr["signals"].split(",")
    if names not in (["d"], ["q", "qb"]):
        raise SndrError(f"{path}: signals={hdr['signals']}, not d or q,qb")
    text = {n: [] for n in names}
    for i, line in enumerate(lines[1:], start=2):
        f = line.split(None, 1)
        if not f:
            continue
        if f[0] not in text:
            raise SndrError(f"{path}:{i}: line of unknown signal {f[0][:20]!r}")
        text[f[0]].append(f[1] if len(f) > 1 else "")
    sig = {n: _decode("".join(text[n]), hdr["encoding"], nbits, path, n) for n in names}
    if names == ["d"]:
        bits = sig["d"]
    else:
        bits = sig["q"]
        bad = np.count_nonzero(sig["q"] == sig["qb"])
        if bad:
            raise SndrError(f"{path}: Q equals QB in {bad} bits: not a latch's outputs")
    return bits, fs


def write_bits(path, bits, fs=FS, encoding="hex", qb=False):
    """Write a bit file (the tests' cases); qb=True writes Q and QB (QB = not Q)."""
    bits = np.asarray(bits, dtype=np.uint8)

    def enc(b):
        if encoding == "bin":
            s = "".join("1" if x else "0" for x in b)
            width = 128
        else:
            pad = (-b.size) % 4
            packed = np.packbits(np.concatenate([b, np.zeros(pad, np.uint8)]))
            s = packed.tobytes().hex()[: (b.size + pad) // 4]
            width = 128
        return [s[i:i + width] for i in range(0, len(s), width)]

    sigs = [("q", bits), ("qb", 1 - bits)] if qb else [("d", bits)]
    out = [f"# ppg bitstream fs_hz={fs:.0f} bits={bits.size} encoding={encoding} "
           f"signals={','.join(n for n, _ in sigs)}"]
    for name, b in sigs:
        out += [f"{name} {chunk}" for chunk in enc(b)]
    pathlib.Path(path).write_text("\n".join(out) + "\n")


# ---- the measurement -----------------------------------------------------------------

def spectrum(bits, fs=FS):
    """(freq_hz, power per bin, window) of the windowed bitstream, mean removed."""
    x = np.asarray(bits, dtype=float)
    if x.ndim != 1 or x.size < MIN_BITS:
        raise SndrError(f"{x.size} bits, need at least {MIN_BITS}")
    if not np.all((x == 0) | (x == 1)):
        raise SndrError("bits are not 0/1")
    w = window(x.size)
    X = np.fft.rfft((x - x.mean()) * w)
    return np.arange(X.size) * fs / x.size, np.abs(X) ** 2, w


def sndr(bits, fs=FS, freq=None, band=BAND):
    """dict: sndr_db, tone_hz, tone_dbfs, tone_phase_deg, density, bits."""
    f, p, w = spectrum(bits, fs)
    n = len(bits)
    df = fs / n
    kb = int(np.floor(band / df))
    if kb <= DC_BINS + 2 * SIG_HALF + 1:
        raise SndrError(f"band holds {kb} bins: record too short")
    if freq is None:
        k0 = DC_BINS + SIG_HALF + int(np.argmax(p[DC_BINS + SIG_HALF: kb + 1]))
    else:
        k0 = int(round(freq / df))
    if not DC_BINS + SIG_HALF <= k0 <= kb - SIG_HALF:
        raise SndrError(f"tone bin {k0} too close to DC or the band edge")
    sig = np.zeros(p.size, bool)
    sig[k0 - SIG_HALF: k0 + SIG_HALF + 1] = True
    inband = np.zeros(p.size, bool)
    inband[DC_BINS: kb + 1] = True
    ps = p[sig].sum()
    pn = p[inband & ~sig].sum()
    if pn <= 0 or ps <= 0:
        raise SndrError("no noise or no signal in band")
    # amplitude: one side of the windowed sine carries N A^2/4 sum(w^2)
    amp = np.sqrt(4 * ps / (n * np.sum(w ** 2)))
    # phase against sin(2 pi f m / fs): windowed projection at the tone's frequency
    ft = freq if freq is not None else k0 * df
    m = np.arange(n)
    x = np.asarray(bits, float) - np.mean(bits)
    si = np.sum(w * x * np.sin(2 * np.pi * ft * m / fs))
    co = np.sum(w * x * np.cos(2 * np.pi * ft * m / fs))
    return {
        "sndr_db": 10 * np.log10(ps / pn),
        "tone_hz": ft,
        "tone_dbfs": 20 * np.log10(amp / 0.5),
        "tone_phase_deg": float(np.degrees(np.arctan2(co, si))),
        "density": float(np.mean(bits)),
        "bits": n,
    }


def check_polarity(r, phase_deg=0.0, dc=None, phase_tol=PHASE_TOL, dc_tol=DC_TOL):
    """Raise SndrError when the tone's phase or the density says the stream is inverted."""
    err = (r["tone_phase_deg"] - phase_deg + 180.0) % 360.0 - 180.0
    if abs(err) > phase_tol:
        raise SndrError(f"tone phase {r['tone_phase_deg']:.1f} deg, input's {phase_deg:.1f}: "
                        "stream inverted (Q and QB read the other way round?)")
    if dc is not None and abs(r["density"] - dc) > dc_tol:
        raise SndrError(f"density {r['density']:.4f}, input's {dc:.4f}: "
                        "stream inverted or offset")


def main(argv=None):
    ap = argparse.ArgumentParser(description="SNDR of a bitstream in 20 kHz")
    ap.add_argument("bitfile")
    ap.add_argument("--freq", type=float, default=None, help="tone frequency, Hz")
    ap.add_argument("--phase-deg", type=float, default=0.0,
                    help="input's phase against sin at the first bit (default 0)")
    ap.add_argument("--dc", type=float, default=None,
                    help="input's mean as a ones-density, e.g. 0.5")
    ap.add_argument("--skip", type=int, default=0, help="settling bits to drop")
    ap.add_argument("--bits", type=int, default=None, help="bits to use after --skip")
    a = ap.parse_args(argv)
    try:
        bits, fs = read_bits(a.bitfile)
        bits = bits[a.skip:]
        if a.bits is not None:
            if bits.size < a.bits:
                raise SndrError(f"{bits.size} bits after {a.skip} skipped, need {a.bits}")
            bits = bits[: a.bits]
        r = sndr(bits, fs, a.freq)
        check_polarity(r, a.phase_deg, a.dc)
    except (SndrError, ValueError, OSError) as e:
        print(f"sndr: {e}", file=sys.stderr)
        return 2
    print(f"sndr_db = {r['sndr_db']:.3f}")
    print(f"tone_dbfs = {r['tone_dbfs']:.3f}")
    print(f"tone_hz = {r['tone_hz']:.3f}")
    print(f"tone_phase_deg = {r['tone_phase_deg']:.2f}")
    print(f"density = {r['density']:.6f}")
    print(f"bits = {r['bits']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
