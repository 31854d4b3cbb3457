"""Tests of measure/sndr.py on bitstreams of known SNDR.

The streams come from a first-order delta-sigma loop written here (STF = z^-1,
NTF = 1 - z^-1) fed a sine of known amplitude plus white noise of known power, with the
noise well above the loop's own in-band quantisation noise (about -54 dB at -6 dBFS and
OSR 128), so the answer is the injected noise's. The inputs are written to tests/cases/.
"""
import pathlib

import numpy as np
import pytest

from measure import sndr as sm

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FS = 5.12e6
N = 2 ** 16
K0 = 31                           # tone bin: 31 * 78.125 Hz = 2421.875 Hz, coherent
A = 0.25                          # -6.02 dBFS of a 0/1 stream (full-scale sine 0.5)
SNR_IN_DB = 36.0                  # sine over white noise in the 20 kHz band


def first_order(u):
    """One-bit first-order loop: v += u - y; y = (v > 0)."""
    y = np.zeros(u.size, dtype=np.uint8)
    v = 0.0
    yp = 0
    for i, ui in enumerate(u):
        v += ui - yp
        yp = 1 if v > 0 else 0
        y[i] = yp
    return y


def noise_sigma(snr_db, n=N):
    # signal A^2/2 over white noise sigma^2 spread evenly over 0..fs/2: in 20 kHz the
    # noise is sigma^2 * 2 * 20e3 / fs
    return np.sqrt(A ** 2 / 2 / 10 ** (snr_db / 10) / (2 * 20e3 / FS))


def stream(snr_db=SNR_IN_DB, n=N, k0=K0, dc=0.5, seed=7, sign=1.0):
    rng = np.random.default_rng(seed)
    m = np.arange(n)
    u = dc + sign * A * np.sin(2 * np.pi * k0 * m / n) + noise_sigma(snr_db) * rng.standard_normal(n)
    return first_order(u)


def expected_sndr(snr_db, n=N):
    # the measurement counts the band's bins but DC (0..4) and the tone (k0 +- 5):
    # 256 - 16 = 240 of 256 at N = 2^16, so it sees 240/256 of the band's noise
    kb = int(20e3 / (FS / n))
    counted = kb - sm.DC_BINS + 1 - (2 * sm.SIG_HALF + 1)
    return snr_db - 10 * np.log10(counted / kb)


@pytest.fixture(scope="module")
def known_case():
    CASES.mkdir(exist_ok=True)
    p = CASES / "sndr_known.bits"
    sm.write_bits(p, stream(), encoding="hex")
    return p


def test_known_sndr_from_the_command_line(known_case, capsys):
    assert sm.main([str(known_case), "--freq", str(K0 * FS / N), "--dc", "0.5"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # 1 dB: a factor of 2 in noise power (3 dB) or signal over noise upside down fails
    assert float(out["sndr_db"]) == pytest.approx(expected_sndr(SNR_IN_DB), abs=1.0)
    assert float(out["tone_dbfs"]) == pytest.approx(20 * np.log10(A / 0.5), abs=0.2)
    assert abs(float(out["tone_phase_deg"])) < 5.0
    assert int(out["bits"]) == N


def test_noise_power_doubled_moves_sndr_by_3db():
    r1 = sm.sndr(stream(SNR_IN_DB), FS, K0 * FS / N)
    r2 = sm.sndr(stream(SNR_IN_DB - 3.0103, seed=8), FS, K0 * FS / N)
    assert r1["sndr_db"] - r2["sndr_db"] == pytest.approx(3.0, abs=1.0)
    assert r2["sndr_db"] == pytest.approx(expected_sndr(SNR_IN_DB - 3.0103), abs=1.0)


def test_tone_found_without_its_frequency():
    r = sm.sndr(stream(), FS)
    assert r["tone_hz"] == pytest.approx(K0 * FS / N)


def test_harmonics_count_as_distortion():
    # a third harmonic 40 dB below the tone, no noise beyond the loop's: SNDR near 40 dB
    n = N
    m = np.arange(n)
    u = 0.5 + A * np.sin(2 * np.pi * K0 * m / n) + 0.01 * A * np.sin(2 * np.pi * 3 * K0 * m / n)
    r = sm.sndr(first_order(u), FS, K0 * FS / n)
    assert r["sndr_db"] == pytest.approx(40.0, abs=1.0)


def diff_case(name, swap, n=2 ** 14, k0=11, dc=0.5):
    """A Q/QB record of 2^14 bits; swap=True writes the streams under each other's name."""
    bits = stream(n=n, k0=k0, dc=dc, seed=3)
    p = CASES / name
    CASES.mkdir(exist_ok=True)
    sm.write_bits(p, 1 - bits if swap else bits, qb=True)
    return p, k0 * FS / n


def test_differential_outputs_in_order_pass(capsys):
    p, f = diff_case("sndr_q_qb.bits", swap=False)
    assert sm.main([str(p), "--freq", str(f), "--dc", "0.5"]) == 0
    assert "sndr_db" in capsys.readouterr().out


def test_swapped_differential_outputs_fail(capsys):
    p, f = diff_case("sndr_q_qb_swapped.bits", swap=True)
    bits, _ = sm.read_bits(p)
    r = sm.sndr(bits, FS, f)
    # the spectrum alone can't tell: the phase is 180 deg off, and the reader says so
    assert abs(abs(r["tone_phase_deg"]) - 180.0) < 10.0
    with pytest.raises(sm.SndrError, match="inverted"):
        sm.check_polarity(r, 0.0, 0.5)
    assert sm.main([str(p), "--freq", str(f), "--dc", "0.5"]) != 0
    assert "sndr_db" not in capsys.readouterr().out


def test_inverted_stream_off_mid_scale_fails_on_density():
    # input mean 3 uA (density 0.375): inverted, the density reads 0.625
    ok = sm.sndr(stream(n=2 ** 14, k0=11, dc=0.375, sign=1.0), FS, 11 * FS / 2 ** 14)
    sm.check_polarity(ok, 0.0, 0.375)
    inv = dict(ok, density=1.0 - ok["density"])
    with pytest.raises(sm.SndrError, match="density"):
        sm.check_polarity(inv, 0.0, 0.375)


def test_phase_check_both_signs():
    # a tone lagging by 50 deg passes, by 70 deg fails, on either side
    sm.check_polarity({"tone_phase_deg": 50.0, "density": 0.5})
    sm.check_polarity({"tone_phase_deg": -50.0, "density": 0.5})
    for ph in (70.0, -70.0, 179.0, -179.0):
        with pytest.raises(sm.SndrError):
            sm.check_polarity({"tone_phase_deg": ph, "density": 0.5})


def test_truncated_record_fails(capsys):
    p, f = diff_case("sndr_truncated.bits", swap=False)
    lines = p.read_text().splitlines()
    p.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(sm.SndrError, match="bits, header says"):
        sm.read_bits(p)
    assert sm.main([str(p)]) != 0
    assert "sndr_db" not in capsys.readouterr().out


def test_garbled_record_fails():
    p, _ = diff_case("sndr_garbled.bits", swap=False)
    lines = p.read_text().splitlines()
    lines[3] = lines[3][:20] + "zz" + lines[3][22:]
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(sm.SndrError):
        sm.read_bits(p)
    assert sm.main([str(p)]) != 0


def test_q_equal_to_qb_fails(tmp_path):
    bits = stream(n=2 ** 14, k0=11)
    p = tmp_path / "same.bits"
    sm.write_bits(p, bits, qb=True)
    text = p.read_text().replace("\nqb ", "\nxx ")
    q_lines = [l for l in text.splitlines() if l.startswith("q ")]
    text = "\n".join([text.splitlines()[0]] + q_lines + ["qb " + l[2:] for l in q_lines]) + "\n"
    p.write_text(text)
    with pytest.raises(sm.SndrError, match="Q equals QB"):
        sm.read_bits(p)


@pytest.mark.parametrize("text", [
    "",
    "0101\n",
    "# ppg bitstream fs_hz=5120000 encoding=bin signals=d\nd 0101\n",
    "# ppg bitstream fs_hz=5120000 bits=8 encoding=bin signals=d\nd 0101\n",
    "# ppg bitstream fs_hz=5120000 bits=4 encoding=oct signals=d\nd 0101\n",
    "# ppg bitstream fs_hz=5120000 bits=4 encoding=bin signals=d\nd 0121\n",
])
def test_bad_files_fail(tmp_path, text):
    p = tmp_path / "bad.bits"
    p.write_text(text)
    with pytest.raises(sm.SndrError):
        sm.read_bits(p)


def test_missing_file_fails(tmp_path, capsys):
    assert sm.main([str(tmp_path / "none.bits")]) != 0
    assert "sndr_db" not in capsys.readouterr().out


def test_short_record_fails():
    with pytest.raises(sm.SndrError):
        sm.sndr(np.zeros(1000, int) + (np.arange(1000) % 2), FS)
