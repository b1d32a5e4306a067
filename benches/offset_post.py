"""Post of bench `offset`: the balanced sensor's reading, in fF of dC (offset_ff)."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import MeasError, modulator  # noqa: E402

# a 2 x 32 window: on an ideal loop it errs by at most ~3.9 fF (0.8 fF rms), which the 3 sigma of 20
# seeds carries; the static bench keeps 2 x 64 for linearity
WINDOW_N = 32
# a balanced input leaves the loop near its reset state, and the window's triangle barely weighs its
# first bits, so 8 bits of settling serve here
SETTLE = 8
NBITS = SETTLE + 2 * WINDOW_N
# late in the P1 of the cycle from 86 us, before the autozero switches open
T_AZ = 86.45e-6


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    bits = modulator.read_stream(os.path.join(folder, "offset_bs.dat"), vdd, NBITS)
    m, pf = modulator.static_reading(bits, WINDOW_N, SETTLE)
    print(f"mean = {m:.6f}")
    print(f"offset_ff = {pf * 1000:.3f}")
    vos = modulator.held_difference(os.path.join(folder, "offset_az.dat"), T_AZ)
    print(f"ota1_offset_mv = {vos * 1000:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasError, KeyError) as e:
        print(f"offset_post: {e}", file=sys.stderr)
        sys.exit(1)
