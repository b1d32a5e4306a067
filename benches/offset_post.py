"""Post of bench `offset`: the balanced sensor's reading, in fF of dC (offset_ff)."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import MeasError, modulator  # noqa: E402

# a 2 x 32 window: on an ideal loop it errs by at most ~3 fF (0.8 fF rms), which the 3 sigma of 20
# seeds carries; the static bench keeps 2 x 128 for linearity
WINDOW_N = 32
NBITS = modulator.SETTLE_BITS + 2 * WINDOW_N


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    bits = modulator.read_stream(os.path.join(folder, "offset_bs.dat"), vdd, NBITS)
    m, pf = modulator.static_reading(bits, WINDOW_N)
    print(f"mean = {m:.6f}")
    print(f"offset_ff = {pf * 1000:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasError, KeyError) as e:
        print(f"offset_post: {e}", file=sys.stderr)
        sys.exit(1)
