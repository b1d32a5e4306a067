"""Offset trim of one part at 27 C and 1.8 V, from its decimated zero-g output at each trim code."""
import math
import numbers
from dataclasses import dataclass

from meas import sinc3
from meas.core import FS_PF

STABLE_PF = 0.4
CODE_MAX = 31
BITS = 5

# the unit is 10 fF. readings that step by less than half or more than twice that do not come from a
# working trim array (a stopped clock repeats one word at every code)
STEP_RANGE_FF = (5.0, 20.0)


class TrimError(ValueError):
    """A reading or a search result that the procedure refuses."""


@dataclass(frozen=True)
class Reading:
    code: int
    words: int
    reading_ff: float


@dataclass(frozen=True)
class Result:
    code: int
    reading_ff: float
    step_ff: float
    readings: tuple


def level_pf(words):
    """Mean of the words after the filter's fill, in pF of dC."""
    settled = words[sinc3.FILL:]
    if len(settled) == 0:
        raise TrimError("no word after the filter's fill")
    return math.fsum(settled) / len(settled) / sinc3.GAIN * FS_PF


def checked_words(words, count):
    """The words as integers, or TrimError if any is garbled or the count is wrong."""
    if words is None or isinstance(words, (str, bytes)) or not hasattr(words, "__len__"):
        raise TrimError(f"the reading is not a sequence of words: {words!r:.60}")
    words = list(words)
    if len(words) != count:
        raise TrimError(f"{len(words)} words, expected {count}")
    limit = 2 ** (sinc3.WIDTH - 1)
    out = []
    for k, w in enumerate(words):
        if isinstance(w, bool) or not isinstance(w, numbers.Real):
            raise TrimError(f"word {k} is not a number: {w!r:.60}")
        if not math.isfinite(w):
            raise TrimError(f"word {k} is {w}")
        if w != int(w):
            raise TrimError(f"word {k} is not an integer: {w}")
        w = int(w)
        if not -limit <= w < limit:
            raise TrimError(f"word {k} = {w} does not fit {sinc3.WIDTH} bits")
        if abs(w) > sinc3.GAIN:
            raise TrimError(f"word {k} = {w} lies beyond the decimator's full scale {sinc3.GAIN}")
        out.append(w)
    return out


def reading_pf(words, count):
    """One reading of dC in pF from count decimated words, the first sinc3.FILL of them the fill."""
    if count <= sinc3.FILL:
        raise TrimError(f"{count} words leave none after the filter's fill of {sinc3.FILL}")
    words = checked_words(words, count)
    settled = words[sinc3.FILL:]
    for rail in (sinc3.GAIN, -sinc3.GAIN):
        if all(w == rail for w in settled):
            raise TrimError(f"every word sits at the rail {rail}: the loop is held or overloaded")
    level = level_pf(words)
    if abs(level) > STABLE_PF:
        raise TrimError(f"the reading {level * 1e3:.1f} fF lies beyond the stable input of {STABLE_PF * 1e3:.0f} fF")
    return level


def fitted_step_ff(readings):
    """Step per code in fF, from a least-squares line through the readings against their codes."""
    codes = [r.code for r in readings]
    values = [r.reading_ff for r in readings]
    n = len(codes)
    mean_code = sum(codes) / n
    mean_value = math.fsum(values) / n
    spread = sum((c - mean_code) ** 2 for c in codes)
    if spread == 0:
        raise TrimError("every reading was taken at one code: no step to estimate")
    slope = math.fsum((c - mean_code) * (v - mean_value) for c, v in zip(codes, values)) / spread
    return -slope


def search(read, count, step_ff=None):
    """Trim code -31..31 that cancels the part's imbalance, and every reading taken.

    read(code) returns the decimated words of the zero-g output at that code, count of them, the
    first sinc3.FILL being the filter's fill. step_ff, if given, bounds the final reading in place of
    the step estimated from the readings.
    """
    if step_ff is not None and not step_ff > 0:
        raise TrimError(f"step {step_ff} fF is not positive")
    taken = {}
    readings = []

    def at(code):
        if code not in taken:
            taken[code] = reading_pf(read(code), count) * 1e3
            readings.append(Reading(code, count, taken[code]))
        return taken[code]

    # sign, then bits 4..0 while the residual keeps its sign
    sign = 1 if at(0) >= 0 else -1
    magnitude = 0
    for bit in reversed(range(BITS)):
        trial = magnitude | 1 << bit
        if sign * at(sign * trial) >= 0:
            magnitude = trial

    # the search stops at or below the ideal magnitude, so only the next code up can be better
    code = sign * magnitude
    neighbour = sign * min(magnitude + 1, CODE_MAX)
    if abs(at(neighbour)) < abs(at(code)):
        code = neighbour

    estimated = fitted_step_ff(readings)
    low, high = STEP_RANGE_FF
    if not low <= estimated <= high:
        raise TrimError(f"the readings step by {estimated:.2f} fF a code, outside {low:g} to {high:g} fF")
    limit = estimated if step_ff is None else step_ff
    if abs(taken[code]) > limit:
        raise TrimError(f"code {code} leaves {taken[code]:.2f} fF, more than one step of {limit:.2f} fF")
    return Result(code, taken[code], estimated, tuple(readings))
