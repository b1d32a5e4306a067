"""Bench `swing`: peak v1 and v2 a side with the input at +0.4 pF (0.8 of full scale), trim code 0."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modrun  # noqa: E402
from meas import modulator  # noqa: E402

# the loop's orbit at 0.4 pF is about 20 cycles: three of them after settling
NBITS = 80
DC_PF = 0.4
SAVES = ("v(bs)",) + modulator.SWING_NODES


def main():
    folder = modrun.env("SIGNOFF_DIR")
    vdd = float(modrun.env("SIGNOFF_VDD"))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    modrun.run(folder, "swing", modrun.deck("swing", DC_PF, 0, NBITS, vdd, vref, saves=SAVES))
    bits = modulator.read_stream(os.path.join(folder, "swing_bs.dat"), vdd, NBITS)
    t_from = modulator.T_FIRST + modulator.SETTLE_BITS * modulator.PERIOD
    v1, v2 = modulator.peak_swings(os.path.join(folder, "swing_nodes.dat"), t_from)
    print(f"density = {bits[modulator.SETTLE_BITS:].mean():.4f}")
    print(f"v1_peak_side_v = {v1:.4f}")
    print(f"v2_peak_side_v = {v2:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(modrun.main_guard(main))
