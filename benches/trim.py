"""Bench `trim`: residual offset with a +0.21 pF imbalance, the code found at 27 C and 1.8 V on this die.

Each process corner stands for its own die (process, res and cap corner), trimmed with its own readings.
The trim procedure that runs on the model is not built yet. The code here comes from two transistor
readings of this die at 27 C and 1.8 V: one at code 0, one at the code that nominal 10 fF steps would
give, whose difference reads this die's own step (the MIM corners move a unit against the feedback
pair). The code is then held at the corner's supply and temperature and read again: residual_ff is
that reading, in fF of dC as the modulator reads it (nominal feedback capacitance).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modrun  # noqa: E402
from meas import MeasError, modulator  # noqa: E402

IMBALANCE_PF = 0.21
STEP_PF = 0.010
WINDOW_N = 64  # errs by at most ~0.8 fF on an ideal loop
NBITS = modulator.SETTLE_BITS + 2 * WINDOW_N


def reading(folder, tag, code, vdd, vref, temp):
    text = modrun.deck(tag, IMBALANCE_PF, code, NBITS, vdd, vref, temp=temp)
    modrun.run(folder, tag, text)
    bits = modulator.read_stream(os.path.join(folder, f"{tag}_bs.dat"), vdd, NBITS)
    return modulator.static_reading(bits, WINDOW_N)[1]


def nearest_code(steps):
    return max(-31, min(31, round(steps)))


def secant_code(r0, first, r1):
    """Code that cancels reading r0 (at code 0), given reading r1 at code `first`, both in pF."""
    if first == 0:
        return 0
    step = (r0 - r1) / first
    if not STEP_PF / 2 < step < 2 * STEP_PF:
        raise MeasError(f"the trim step reads {step * 1000:.2f} fF: the array does not act as a 10 fF step")
    return nearest_code(r0 / step)


def main():
    folder = modrun.env("SIGNOFF_DIR")
    vdd = float(modrun.env("SIGNOFF_VDD"))
    temp = float(modrun.env("SIGNOFF_TEMP"))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    r0 = reading(folder, "find0", 0, 1.8, vref, 27)
    first = nearest_code(r0 / STEP_PF)
    r1 = reading(folder, "find1", first, 1.8, vref, 27) if first else r0
    code = secant_code(r0, first, r1)
    print("# code from two transistor readings at 27 C, 1.8 V (the model's search is not built yet)")
    print(f"reading0_ff = {r0 * 1000:.3f}")
    print(f"first_code = {first}")
    print(f"reading1_ff = {r1 * 1000:.3f}")
    print(f"code = {code}")
    held = reading(folder, "hold", code, vdd, vref, temp)
    print(f"residual_ff = {held * 1000:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(modrun.main_guard(main))
