"""Tests of measure/startup_time.py on bitstreams with known start-up clocks.

The wave files are written in tests/cases/ (startup_*.dat) by the tests themselves."""
import pathlib

import numpy as np
import pytest

from measure import startup_time as st
from measure.density import DensityError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
T = 195.3125e-9

# 40 clocks on the rail (ones), then a first-order pattern of density 0.25 (2 uA).
# By hand: the window from bit 37 holds bits 37-39 (3 ones) and bits 40-100 (ones at 40,
# 44, .., 100: 16), 19 ones = 0.297, beyond 0.25 + 0.0356; the window from bit 38 holds
# 2 + 16 = 18 ones = 0.281, within; every later window holds 17 or 16. So k = 38.
RAILED = [1] * 40 + [1, 0, 0, 0] * 50
K = 38


def wave_file(name, bits, pre=10, vdd=1.2, per=T):
    """A wrdata-like file in tests/cases/: `pre` clocks of 0/1 before t0 = pre * per, then
    `bits`. CLKL is high in the first half of each period, DOUT holds the period's bit,
    four points a period: each falling CLKL edge crosses 0.6 V at 0.375 of its period."""
    allbits = np.concatenate([np.arange(pre) % 2, np.asarray(bits)])
    n = allbits.size
    t = np.arange(4 * n + 1) * per / 4
    clk = np.where((np.arange(t.size) % 4) < 2, vdd, 0.0)
    dout = allbits[np.minimum(np.arange(t.size) // 4, n - 1)] * vdd
    p = CASES / name
    CASES.mkdir(exist_ok=True)
    with open(p, "w") as fh:
        fh.write(" time v(clkl) time v(dout)\n")
        for a, b, c in zip(t, clk, dout):
            fh.write(f"{a:.5e} {b:.2f} {a:.5e} {c:.2f}\n")
    return p


def figures(text):
    out = {}
    for line in text.splitlines():
        if " = " in line:
            k, v = line.split(" = ")
            out[k.strip()] = float(v)
    return out


def test_known_start_clock():
    r = st.startup(RAILED, 0.25, confirm=128)
    assert r["clocks"] == K
    assert r["settled"]
    assert r["windows"] == len(RAILED) - 64 + 1 - K
    # bits 38 .. 239: 2 ones of the rail and 50 of the pattern
    assert r["tail_density_err"] == pytest.approx(52 / 202 - 0.25)


def test_factor_of_two_and_swapped_sign_never_settle():
    for share in (0.5, 0.125):          # the input read twice or half as large
        r = st.startup(RAILED, share, confirm=128)
        assert not r["settled"]
    inverted = 1 - np.array(RAILED)     # the bit's sense swapped
    assert not st.startup(inverted, 0.25, confirm=128)["settled"]
    r = st.startup(inverted, 0.75, confirm=128)
    assert r["settled"] and r["clocks"] == K


def test_confirm_needs_enough_good_windows():
    # 139 good windows follow bit 38: enough for 128, not for the default 256
    assert st.startup(RAILED, 0.25, confirm=139)["settled"]
    assert not st.startup(RAILED, 0.25, confirm=140)["settled"]


def test_late_bad_window_moves_the_start():
    bits = list(RAILED)
    bits[150:160] = [1] * 10            # a burst late in the run
    r = st.startup(bits, 0.25, confirm=16)
    assert r["clocks"] > 150 - 64
    assert r["last_bad"] == r["clocks"] - 1


def test_railed_low_passes_at_the_bottom_edge():
    # at 0.1 uA (share 0.0125) a window of zeros lies within tol: the tail says so
    r = st.startup([0] * 400, 0.1e-6 / 8e-6)
    assert r["settled"] and r["clocks"] == 0
    assert r["tail_density_err"] == pytest.approx(-0.0125)
    assert r["first_toggle"] is None            # it never left the rail
    assert st.startup([0] * 100 + [1] + [0] * 299, 0.0125)["first_toggle"] == 100


def test_wave_end_to_end(capsys):
    p = wave_file("startup_known.dat", RAILED)
    assert st.main([str(p), "--iin", "2u", "--t0", f"{10 * T}", "--confirm", "128"]) == 0
    f = figures(capsys.readouterr().out)
    assert f["settled"] == 1
    assert f["startup_clocks"] == K
    assert f["startup_us"] == pytest.approx((K + 0.375) * T * 1e6, abs=1e-4)
    assert f["ready_us"] == pytest.approx((K + 63 + 0.375) * T * 1e6, abs=1e-4)
    assert f["startup_bits"] == len(RAILED)
    # bit 41 is the first 0 after the rail's 40 ones and the pattern's 1 at bit 40
    assert f["first_toggle_us"] == pytest.approx((41 + 0.375) * T * 1e6, abs=1e-4)


def test_wave_not_settled_prints_no_time(capsys):
    p = wave_file("startup_known.dat", RAILED)
    # 139 good windows follow the last bad one: not enough for 150
    assert st.main([str(p), "--iin", "2u", "--t0", f"{10 * T}", "--confirm", "150"]) == 0
    f = figures(capsys.readouterr().out)
    assert f["settled"] == 0
    assert "startup_us" not in f
    assert f["last_bad_us"] == pytest.approx((K - 1 + 0.375) * T * 1e6, abs=1e-4)


def test_bad_inputs_fail(capsys):
    assert st.main([str(CASES / "startup_missing.dat"), "--iin", "2u"]) == 2
    g = CASES / "startup_garbled.dat"
    g.write_text(" time v(clkl) time v(dout)\n0 1.2 0 0\n1e-9 1.2 1e-9 x\n")
    assert st.main([str(g), "--iin", "2u", "--t0", "0"]) == 2
    g3 = CASES / "startup_three_columns.dat"
    g3.write_text("0 1.2 0\n1e-9 0 1e-9\n")
    assert st.main([str(g3), "--iin", "2u", "--t0", "0"]) == 2
    short = wave_file("startup_short.dat", RAILED[:100])
    assert st.main([str(short), "--iin", "2u", "--t0", f"{10 * T}", "--confirm", "64"]) == 2
    p = wave_file("startup_known.dat", RAILED)
    assert st.main([str(p), "--iin", "9u", "--t0", f"{10 * T}"]) == 2   # beyond full scale
    assert st.main([str(p), "--iin", "2u", "--t0", "1"]) == 2          # t0 after the run
    with pytest.raises(DensityError):
        st.startup([0, 1, 2] * 200, 0.25)


def test_no_input_current_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_IIN", raising=False)
    p = wave_file("startup_known.dat", RAILED)
    assert st.main([str(p), "--t0", f"{10 * T}", "--confirm", "128"]) == 2
