"""The decimator's words as rtl/sinc3.sv gives them on DATA: sinc3 by 125, 22-bit two's complement."""
import numpy as np

from . import MeasError

RATIO = 125
GAIN = RATIO ** 3  # a word of a +-1 stream held at one level
WIDTH = 22
FILL = 2  # words 1 and 2 after reset reach back before the first bit


def weights(ratio=RATIO):
    """Integer weights of three boxcars of ratio, 3 ratio - 2 taps summing to ratio^3."""
    box = np.ones(ratio, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def words(bits, ratio=RATIO):
    """Words 1, 2, ... after reset of a 0/1 bitstream whose first bit is the first after reset.

    Word k weighs the bits up to bit ratio * k (counted from 1) and reads bits before the first as 0,
    as the RTL does from reset, so the first FILL words are partial. Integers, exactly the RTL's.
    """
    b = np.asarray(bits)
    if b.ndim != 1 or not np.all((b == 0) | (b == 1)):
        raise MeasError("bitstream holds values other than 0 and 1")
    if ratio < 1 or b.size < ratio:
        raise MeasError(f"{b.size} bits: too few for one word of {ratio}")
    x = 2 * b.astype(np.int64) - 1
    full = np.convolve(x, weights(ratio))[: x.size]
    out = full[ratio - 1::ratio]
    if np.any(np.abs(out) >= 2 ** (WIDTH - 1)):
        raise MeasError(f"a word does not fit {WIDTH} bits: ratio {ratio} is too large")
    return out
