"""Known-answer check of the model's noise generator (make model-test).

Runs ppg_channel_model (default block figures) on a -6 dBFS tone at 2421.875 Hz, 2^16 bits,
with noise far above the loop's own in-band error (its SNDR without noise is near 83 dB):
1. white only, 20 pA/rtHz;
2. flicker only, 200 pA/rtHz at 1 kHz, slope 1;
3. flicker only, 200 pA/rtHz at 1 kHz, slope 1.3.
The expected SNDR is the tone's power (2 uA peak) over the noise density integrated over
the bins measure/sndr.py counts (390 Hz to 20 kHz less the tone's 11 bins). Each must agree
within 1.5 dB: a factor of 2 in noise power (3 dB) fails. One record scatters by up to about
1 dB about the expectation (a flicker-heavy spectrum puts most of its in-band power in a
few low bins; seed 1 gave -0.9, +0.7 and +1.1 dB in the three cases); the generator's own
density, replayed in numpy and averaged over 40 records, was within 0.8 dB of its formula
from 390 Hz to 19 kHz for slopes 1 and 1.3 (design-time). Exits non-zero on a miss or a
failed run. About 12 s a case in Verilator (45 s in Icarus, the same bits).
"""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import sndr as sm  # noqa: E402
from model import run_model  # noqa: E402

N = 2 ** 16
K0 = 31
F0 = K0 * sm.FS / N


def expected(w, fl, alpha):
    df = sm.FS / N
    kb = int(sm.BAND / df)
    k = np.arange(sm.DC_BINS, kb + 1)
    k = k[np.abs(k - K0) > sm.SIG_HALF]
    noise = np.sum((w ** 2 + fl ** 2 * (1e3 / (k * df)) ** alpha) * df)
    return 10 * np.log10((2e-6) ** 2 / 2 / noise)


def main():
    rc = 0
    for name, w, fl, al in (("white", 20e-12, 0.0, 1.0), ("flicker", 0.0, 200e-12, 1.0),
                            ("flicker_1.3", 0.0, 200e-12, 1.3)):
        bits, secs = run_model.run(ROOT / "build/model/check_noise" / name,
                                   {"NOISE_WHITE": w, "NOISE_FLICKER": fl, "NOISE_ALPHA": al},
                                   4e-6, 2e-6, F0, 1024, N, 1)
        got = sm.sndr(bits, sm.FS, F0)["sndr_db"]
        exp = expected(w, fl, al)
        ok = abs(got - exp) <= 1.5
        rc |= not ok
        print(f"{name}: sndr_db = {got:.2f}, expected {exp:.2f} ({'ok' if ok else 'MISS'}, {secs:.0f} s)")
    return int(rc)


if __name__ == "__main__":
    sys.exit(main())
