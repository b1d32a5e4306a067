"""The loop's own recovery after 100 cycles beyond full scale, trim code 0 (run by `static` at ff_cold)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modrun  # noqa: E402
from meas import modulator  # noqa: E402

OVER_PF = 0.6
BACK_PF = 0.25
OVER_BITS = 100
# the loop recovers in about 100 cycles at ff_cold; the record's last fifth must stay clear
AFTER_BITS = 140
NBITS = OVER_BITS + AFTER_BITS
# in-range peak a side at 0.4 pF, the largest stable input
LIMIT_V = 0.13
SAVES = ("v(bs)",) + modulator.SWING_NODES
TAG = "overload"
# the input steps back early in P1, after the last overloaded bit was read
T_RETURN = modulator.T_FIRST + (OVER_BITS - 1) * modulator.PERIOD + 0.2e-6


def deck(vdd, vref):
    return modrun.deck(TAG, OVER_PF, 0, NBITS, vdd, vref, saves=SAVES, step=(T_RETURN, BACK_PF))


def figures(folder, vdd):
    bits = modulator.read_stream(os.path.join(folder, f"{TAG}_bs.dat"), vdd, NBITS)
    t, v1, v2 = modulator.swing_sides(os.path.join(folder, f"{TAG}_nodes.dat"))
    return {
        "density_over": float(bits[modulator.SETTLE_BITS:OVER_BITS].mean()),
        "loop_recovery_cycles": modulator.loop_recovery(t, v1, v2, T_RETURN, LIMIT_V),
    }
