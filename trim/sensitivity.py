"""Sensitivity trim of one part at 27 C and 1.8 V, after its offset trim: the gain code G that brings
its words to 4,000,000 LSB a nominal pF, from readings of two known stimuli."""
import argparse
import math
import sys
from dataclasses import dataclass

from meas import gain, sinc3
from meas.core import FS_PF

from .procedure import TrimError, checked_words, reading_pf

STIMULUS_PF = 0.25
TARGET = 4_000_000
NOMINAL = sinc3.GAIN / FS_PF
UNIT = 1024
CODE_LOW, CODE_HIGH = -512, 511

# the two stimuli read 2 x 0.25 pF apart on a nominal part. a quarter of that is no working sensor: a
# stuck mass or an open electrode, where the code would otherwise only land out of range
EXPECTED_DIFFERENCE = 2 * STIMULUS_PF * NOMINAL
LEAST_DIFFERENCE = EXPECTED_DIFFERENCE / 4

# confirming tolerance. the code is rounded to the nearest integer, so the gained sensitivity can lie
# half a code (S/2048) from the target. the gain stage rounds each word, which moves the difference
# of two means by under 1 LSB. the confirming reading repeats the + reading only to the modulator's
# noise: 100 aF rms in 2 kHz, through the mean of n words at 8 kHz (noise bandwidth 4 kHz / n), and
# the tolerance holds 4 sigma of the difference of the two + readings
NOISE_AF = 100.0
BAND_HZ = 2000.0
WORD_HZ = 8000.0
NOISE_SIGMAS = 4.0


@dataclass(frozen=True)
class Calibration:
    code: int
    sensitivity: float
    plus: float
    minus: float
    minus_words: tuple


@dataclass(frozen=True)
class Result:
    code: int
    sensitivity: float
    confirmed: float
    tolerance: float
    plus: float
    minus: float
    confirm: float


def gained(word, code):
    """One word on DATA with the gain code written, from the gain stage's reference."""
    return gain.apply(int(word), int(code))


def settled_words(words, count):
    """The words after the filter's fill, checked as the offset procedure checks a reading."""
    reading_pf(words, count)
    return checked_words(words, count)[sinc3.FILL:]


def mean_word(words, count):
    settled = settled_words(words, count)
    return math.fsum(settled) / len(settled)


def noise_lsb(count):
    """Noise of one reading's mean in LSB (rms), at the specified in-band noise."""
    settled = count - sinc3.FILL
    return NOISE_AF * 1e-6 * math.sqrt(WORD_HZ / (2 * settled) / BAND_HZ) * NOMINAL


def tolerance(sensitivity, code, count):
    """Largest distance of the confirmed sensitivity from TARGET, LSB a nominal pF."""
    factor = 1 + code / UNIT
    span = 2 * STIMULUS_PF
    rounding = sensitivity / (2 * UNIT)
    words = 1.0 / span
    noise = NOISE_SIGMAS * math.sqrt(2) * noise_lsb(count) * factor / span
    return rounding + words + noise


def code_for(sensitivity):
    """round(1024 (TARGET / S - 1)), ties away from zero; TrimError outside -512..511."""
    if not (math.isfinite(sensitivity) and sensitivity > 0):
        raise TrimError(f"sensitivity {sensitivity!r} is not a positive number")
    exact = UNIT * (TARGET / sensitivity - 1)
    code = int(math.copysign(math.floor(abs(exact) + 0.5), exact))
    if not CODE_LOW <= code <= CODE_HIGH:
        raise TrimError(f"the part reads {sensitivity:.0f} LSB a pF, which needs code {code}, "
                        f"outside {CODE_LOW}..{CODE_HIGH}")
    return code


def calibrate(plus_words, minus_words, count):
    """The code from the readings of the + and - stimuli, both taken with GAIN = 0."""
    plus_settled = settled_words(plus_words, count)
    minus_settled = settled_words(minus_words, count)
    plus = math.fsum(plus_settled) / len(plus_settled)
    minus = math.fsum(minus_settled) / len(minus_settled)
    if not plus > minus:
        raise TrimError(f"the + stimulus reads {plus:.0f} LSB, the - stimulus {minus:.0f}: wrong order "
                        "(stimuli or electrodes swapped)")
    if not (plus > 0 and minus < 0):
        raise TrimError(f"the + stimulus reads {plus:.0f} LSB, the - stimulus {minus:.0f}: not either side "
                        "of zero after the offset trim")
    if plus - minus < LEAST_DIFFERENCE:
        raise TrimError(f"the stimuli read {plus - minus:.0f} LSB apart, under a quarter of the "
                        f"{EXPECTED_DIFFERENCE:.0f} expected (stuck mass or open electrode)")
    sensitivity = (plus - minus) / (2 * STIMULUS_PF)
    return Calibration(code_for(sensitivity), sensitivity, plus, minus, tuple(minus_settled))


def confirm(calibration, words, count):
    """Result from the confirming reading of the + stimulus with the code written.

    Its other end is the - reading already taken, through the gain reference, so one reading is
    enough.
    """
    code = calibration.code
    confirm_mean = mean_word(words, count)
    minus = math.fsum(gained(w, code) for w in calibration.minus_words) / len(calibration.minus_words)
    confirmed = (confirm_mean - minus) / (2 * STIMULUS_PF)
    limit = tolerance(calibration.sensitivity, code, count)
    if not abs(confirmed - TARGET) <= limit:
        raise TrimError(f"with code {code} the part reads {confirmed:.0f} LSB a pF, more than "
                        f"{limit:.0f} from {TARGET}")
    return Result(code, calibration.sensitivity, confirmed, limit, calibration.plus, calibration.minus,
                  confirm_mean)


def run(read, count):
    """The whole trim. read(side, code) returns count words of the + (side 1) or - (side -1) stimulus
    with the gain code written, the first sinc3.FILL being the filter's fill."""
    calibration = calibrate(read(1, 0), read(-1, 0), count)
    return confirm(calibration, read(1, calibration.code), count)


# the tester's command

def read_file(path):
    """Words from a text file, whitespace apart; anything that is not an integer is refused."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise TrimError(f"{path}: {e.strerror}") from None
    words = []
    for item in text.split():
        try:
            words.append(int(item))
        except ValueError:
            raise TrimError(f"{path}: {item!r:.40} is not a word") from None
    return words


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim.sensitivity",
                                     description="Gain code of one part from its + and - readings, and "
                                                 "the check of its confirming reading when given.")
    parser.add_argument("plus", help="words of the + stimulus, GAIN = 0")
    parser.add_argument("minus", help="words of the - stimulus, GAIN = 0")
    parser.add_argument("confirm", nargs="?", help="words of the + stimulus with the code written")
    parser.add_argument("--words", type=int, default=10, help="words a reading, the fill included")
    args = parser.parse_args(argv)
    try:
        calibration = calibrate(read_file(args.plus), read_file(args.minus), args.words)
        print(f"sensitivity = {calibration.sensitivity:.1f}")
        print(f"code = {calibration.code}")
        if args.confirm:
            result = confirm(calibration, read_file(args.confirm), args.words)
            print(f"confirmed = {result.confirmed:.1f}")
            print(f"tolerance = {result.tolerance:.1f}")
    except TrimError as e:
        print(f"refused: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
