"""Post of bench `sine`: tracking error of a 500 Hz, 0.25 pF sine, and the supply current.

The bitstream (2600 bits) is filtered by sinc3 and decimated by 125 (8 kHz words, as the decimator
does), the first 3 words (filter fill) are dropped, and a 500 Hz sine is fitted by least squares:
error_pct = rms residual in % of FS (0.5 pF); amp_pf = fitted amplitude. idd_ua = mean current from
VDD from reset release to the end. Peak v1 and v2 a side are printed as well.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import MeasError, core, modulator  # noqa: E402

NBITS = 2600
R = 125
FREQ = 500.0
T0 = 14.5e-6


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    bits = modulator.read_stream(os.path.join(folder, "sine_bs.dat"), vdd, NBITS)
    words = core.sinc3_decimate(bits, R) * core.FS_PF  # pF of dC
    # word k ends at bit (k + 3) R - 1, read at T_FIRST + that many periods; the filter's centre lags
    # its end by (3R - 3) / 2 bits
    k = np.arange(words.size)
    t_end = modulator.T_FIRST + ((k + 3) * R - 1) * modulator.PERIOD
    t_mid = t_end - (3 * R - 3) / 2 * modulator.PERIOD - T0
    keep = slice(3, None)
    off, amp, ph, res = core.sine_fit(t_mid[keep], words[keep], FREQ)
    print(f"amp_pf = {amp:.5f}")
    print(f"offset_pf = {off:.5f}")
    print(f"error_pct = {100 * res / core.FS_PF:.4f}")
    t, (i,) = core.read_wrdata(os.path.join(folder, "sine_idd.dat"), 1)
    # ngspice gives the current INTO the source's + node: the supply delivers -i
    idd = -core.mean_current(t, i, 20e-6, t[-1])
    print(f"idd_ua = {idd * 1e6:.2f}")
    t, (ca, cb, o2p, o2n) = core.read_wrdata(os.path.join(folder, "sine_nodes.dat"), 4)
    sel = t > 16e-6
    print(f"v1_peak_side_v = {np.max(np.abs(ca[sel] - cb[sel])) / 2:.4f}")
    print(f"v2_peak_side_v = {np.max(np.abs(o2p[sel] - o2n[sel])) / 2:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasError, KeyError) as e:
        print(f"sine_post: {e}", file=sys.stderr)
        sys.exit(1)
