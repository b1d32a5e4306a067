"""Post of bench `sine`: tracking error of a 500 Hz, 0.25 pF sine, and the supply current.

The bitstream (1200 bits) is filtered by sinc3 and decimated by 25 (40 kHz words), words that reach
back before bit 100 are dropped (reset settling and filter fill), and a 500 Hz sine is fitted by least
squares over the remaining half period (the input runs from -0.99 to +0.99 of its amplitude there):
error_pct = rms residual in % of FS (0.5 pF); amp_pf = fitted amplitude. idd_ua = mean current from
VDD from 20 us to the end. Peak v1 and v2 a side are printed as well.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import MeasError, core, modulator  # noqa: E402

NBITS = 1200
R = 25
FREQ = 500.0
FIRST_BIT = 100


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    bits = modulator.read_stream(os.path.join(folder, "sine_bs.dat"), vdd, NBITS)
    words = core.sinc3_decimate(bits, R) * core.FS_PF  # pF of dC
    # word k ends at bit (k + 3) R - 1 and starts 3R - 3 bits earlier; its centre is read at
    # T_FIRST plus that many periods
    k = np.arange(words.size)
    last = (k + 3) * R - 1
    t_mid = modulator.T_FIRST + (last - (3 * R - 3) / 2) * modulator.PERIOD
    keep = last - (3 * R - 3) >= FIRST_BIT
    off, amp, ph, res = core.sine_fit(t_mid[keep], words[keep], FREQ)
    print(f"amp_pf = {amp:.5f}")
    print(f"offset_pf = {off:.5f}")
    print(f"error_pct = {100 * res / core.FS_PF:.4f}")
    t, (i,) = core.read_wrdata(os.path.join(folder, "sine_idd.dat"), 1)
    # ngspice gives the current INTO the source's + node: the supply delivers -i
    idd = -core.mean_current(t, i, 20e-6, t[-1])
    print(f"idd_ua = {idd * 1e6:.2f}")
    v1, v2 = modulator.peak_swings(os.path.join(folder, "sine_nodes.dat"), 16e-6)
    print(f"v1_peak_side_v = {v1:.4f}")
    print(f"v2_peak_side_v = {v2:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasError, KeyError) as e:
        print(f"sine_post: {e}", file=sys.stderr)
        sys.exit(1)
