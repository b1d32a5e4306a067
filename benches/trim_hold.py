"""Bench `trim`: residual offset with a +0.21 pF imbalance, the code found at 27 C and 1.8 V on this die."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modrun  # noqa: E402
import trim_search  # noqa: E402
from meas import modulator  # noqa: E402
from model import blocks, loop  # noqa: E402
from trim import procedure  # noqa: E402

IMBALANCE_PF = 0.21
# a 2 x 32 window errs by at most ~3.9 fF on an ideal loop (0.8 fF rms), inside the +-15 fF row
WINDOW_N = 32
SETTLE = 8
NBITS = SETTLE + 2 * WINDOW_N


def main():
    folder = modrun.env("SIGNOFF_DIR")
    vdd = float(modrun.env("SIGNOFF_VDD"))
    temp = float(modrun.env("SIGNOFF_TEMP"))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))

    # the tester's step: the procedure on this die's model at 27 C and 1.8 V
    model_dir = os.path.join(folder, "model")
    os.makedirs(model_dir, exist_ok=True)
    params = blocks.params(model_dir, trim_search.VDD, vref, temp=trim_search.TEMP, noise=False)
    read = trim_search.reader(loop.simulate, params, IMBALANCE_PF)
    found = procedure.search(read, trim_search.WORDS)
    print(f"# code from the trim procedure on the model of this die at {trim_search.TEMP:g} C, {trim_search.VDD} V")
    print(f"code = {found.code}")
    print(f"model_reading_ff = {found.reading_ff:.3f}")
    print(f"model_step_ff = {found.step_ff:.3f}")

    # the code held at the corner's supply and temperature, on transistors
    modrun.run(folder, "hold", modrun.deck("hold", IMBALANCE_PF, found.code, NBITS, vdd, vref, temp=temp))
    bits = modulator.read_stream(os.path.join(folder, "hold_bs.dat"), vdd, NBITS)
    held = modulator.static_reading(bits, WINDOW_N, SETTLE)[1]
    print(f"residual_ff = {held * 1000:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(modrun.main_guard(main, extra=(procedure.TrimError,)))
