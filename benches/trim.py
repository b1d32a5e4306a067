"""Bench `trim`: residual offset with a +0.21 pF imbalance, the code found at 27 C and 1.8 V on this die.

Each process corner stands for its own die (process, res and cap corner), trimmed with its own reading.
The trim procedure that runs on the model is not built yet: the code here comes from ONE transistor
reading of this die at 27 C and 1.8 V with trim code 0, rounded to the nearest 10 fF step
(code = round(reading / 10 fF), clamped to -31..31; a positive code cancels a positive imbalance).
The code is then held at the corner's supply and temperature and read again on transistors:
residual_ff = that reading, in fF of dC as the modulator reads it (nominal feedback capacitance).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modrun  # noqa: E402
from meas import modulator  # noqa: E402

IMBALANCE_PF = 0.21
STEP_PF = 0.010
NBITS = modulator.SETTLE_BITS + 2 * modulator.WINDOW_N


def reading(folder, tag, code, vdd, vref, temp):
    text = modrun.deck(tag, IMBALANCE_PF, code, NBITS, vdd, vref, temp=temp)
    modrun.run(folder, tag, text)
    bits = modulator.read_stream(os.path.join(folder, f"{tag}_bs.dat"), vdd, NBITS)
    return modulator.static_reading(bits)[1]


def main():
    folder = modrun.env("SIGNOFF_DIR")
    vdd = float(modrun.env("SIGNOFF_VDD"))
    temp = float(modrun.env("SIGNOFF_TEMP"))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    r0 = reading(folder, "find", 0, 1.8, vref, 27)
    code = max(-31, min(31, round(r0 / STEP_PF)))
    print("# code from one transistor reading at 27 C, 1.8 V (the model's search is not built yet)")
    print(f"reading0_ff = {r0 * 1000:.3f}")
    print(f"code = {code}")
    r1 = reading(folder, "hold", code, vdd, vref, temp)
    print(f"residual_ff = {r1 * 1000:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(modrun.main_guard(main))
