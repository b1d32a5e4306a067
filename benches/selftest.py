"""Bench `selftest`: the self-test's response on the bench sensor with mechanics, R+ then R- in one run."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modrun  # noqa: E402
from meas import modulator  # noqa: E402
from model import blocks, loop, mechanics  # noqa: E402

# each reading a 2 x 64 window (at most 0.9 fF of window error) after 80 cycles, in which the mass
# settles to 0.1 %
WINDOW_N = 64
SETTLE = 80
HALF = SETTLE + 2 * WINDOW_N
NBITS = 2 * HALF
# STDIR rises after the last bit of R+ is read, and is sampled as CLK next falls
T_DIR = modulator.T_FIRST + (HALF - 1) * modulator.PERIOD + 0.1e-6

# steps of at most 5 ns, as in benches/stsense.py
MAX_STEP = 5e-9

def deck(vdd, vref):
    drive = ["* self-test from the first cycle; STDIR = 0 (towards E1 and E4) for R+, then 1 for R-",
             "Vst st 0 {vdd}",
             f"Vstdir stdir 0 PWL(0 0 {T_DIR:.7g} 0 {T_DIR + 1e-9:.7g} {{vdd}})"]
    text = modrun.deck("selftest", 0.0, 0, NBITS, vdd, vref, sensor="xs e1 e2 e3 e4 pm 0 sensor_mech",
                       drive=drive, max_step=MAX_STEP)
    # without KLU, as the sine: with it the run stopped at 19.5 us on a timestep too small in the
    # sensor's behavioural sources
    if text.count(modrun.OPTIONS) != 1:
        raise modrun.RunError("the whole-modulator deck's solver options have changed")
    return text.replace(modrun.OPTIONS, modrun.OPTIONS.replace(" klu", ""))


def readings(bits):
    """(R+, R-) in pF from the two halves of the record."""
    if len(bits) != NBITS:
        raise modrun.RunError(f"{len(bits)} bits read, expected {NBITS}")
    plus = modulator.static_reading(bits[:HALF], WINDOW_N, SETTLE)[1]
    minus = modulator.static_reading(bits[HALF:], WINDOW_N, SETTLE)[1]
    return plus, minus


def main():
    folder = modrun.env("SIGNOFF_DIR")
    vdd = float(modrun.env("SIGNOFF_VDD"))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))

    # the long transient first, then the model's block runs
    modrun.run(folder, "selftest", deck(vdd, vref))
    bits = modulator.read_stream(os.path.join(folder, "selftest_bs.dat"), vdd, NBITS)
    plus, minus = readings(bits)
    response = (plus - minus) / 2 * 1e3
    print(f"r_plus_ff = {plus * 1e3:.3f}")
    print(f"r_minus_ff = {minus * 1e3:.3f}")
    print(f"response_ff = {response:.3f}")

    # the model's prediction from this corner's force windows, read through the model's loop
    model_dir = os.path.join(folder, "model")
    os.makedirs(model_dir, exist_ok=True)
    windows = mechanics.windows(model_dir, vdd, vref)
    params = blocks.params(model_dir, vdd, vref, noise=False)
    _, _, predicted = mechanics.response(
        windows, vref / 2, read=lambda dc: loop.static_mean_pf(params, dc, 0, window_n=WINDOW_N, settle=SETTLE))
    for name in mechanics.WINDOW_NAMES:
        print(f"{name} = {windows[name]:.2f}")
    print(f"model_response_ff = {predicted:.3f}")
    print(f"model_err_pct = {100 * abs(response - predicted) / predicted:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(modrun.main_guard(main, extra=(loop.ModelError,)))
