"""The sensitivity trim's gain stage as rtl/gain.sv computes it on DATA: a 22-bit word times 1 + G/1024."""
import numbers
import random

from . import MeasError

WIDTH = 22
CODE_WIDTH = 10
UNIT = 1 << CODE_WIDTH
HIGH = (1 << (WIDTH - 1)) - 1
LOW = -(1 << (WIDTH - 1))
CODE_HIGH = (1 << (CODE_WIDTH - 1)) - 1
CODE_LOW = -(1 << (CODE_WIDTH - 1))

# ties, the signs, the ends of the code, and either side of both saturation limits
KNOWN = [
    (0, CODE_HIGH), (1, 0), (-1, 0), (HIGH, 0), (LOW, 0),
    (1000, 100), (-1000, 100), (1000, -100), (-1000, -100),
    (2, 256), (-2, 256), (1, CODE_LOW), (-1, CODE_LOW), (3, CODE_LOW), (-3, CODE_LOW),
    (1, 511), (-1, 511), (1, -511), (-1, -511),
    (1953125, CODE_HIGH), (-1953125, CODE_HIGH), (1953125, CODE_LOW), (-1953125, CODE_LOW),
    (HIGH, CODE_HIGH), (LOW, CODE_HIGH), (HIGH, CODE_LOW), (LOW, CODE_LOW),
    (1399011, CODE_HIGH), (1399012, CODE_HIGH), (-1399012, CODE_HIGH), (-1399013, CODE_HIGH),
]


def integer(value, low, high, what):
    """value as an int within low..high; anything else raises."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise MeasError(f"{what} {value!r} is not an integer")
    if not low <= value <= high:
        raise MeasError(f"{what} {value} lies outside {low}..{high}")
    return int(value)


def apply(word, code):
    """word x (1 + code/1024), rounded to nearest with ties away from zero, held within 22 bits."""
    word = integer(word, LOW, HIGH, "word")
    code = integer(code, CODE_LOW, CODE_HIGH, "gain code")
    product = word * (UNIT + code)
    quotient, remainder = divmod(abs(product), UNIT)
    if 2 * remainder >= UNIT:
        quotient += 1
    value = quotient if product >= 0 else -quotient
    return min(max(value, LOW), HIGH)


def vectors(count=2000, seed=0x5EED6A1):
    """(word, code, gained word) for the known pairs, then count random pairs from a fixed seed.

    A quarter of the random words are small, where a rounding step is a large part of the word.
    """
    count = integer(count, 0, 1 << 20, "count")
    rng = random.Random(seed)
    pairs = list(KNOWN)
    for i in range(count):
        word = rng.randint(-2000, 2000) if i % 4 == 0 else rng.randint(LOW, HIGH)
        pairs.append((word, rng.randint(CODE_LOW, CODE_HIGH)))
    return [(w, c, apply(w, c)) for w, c in pairs]
