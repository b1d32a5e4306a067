"""Bench `sens_trim`: the sensitivity trim on the model of this corner's die at 27 C and 1.8 V, the codes
held at the corner's supply and temperature, and the trimmed range."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modrun  # noqa: E402
import trim_hold  # noqa: E402
import trim_search  # noqa: E402
from meas import MeasError, sinc3  # noqa: E402
from meas.core import FS_PF  # noqa: E402
from trim import procedure, sensitivity  # noqa: E402

FACTORS = (0.85, 1.0, 1.15)
WORDS = trim_search.WORDS
NBITS = WORDS * sinc3.RATIO
IMBALANCE_PF = trim_hold.IMBALANCE_PF

# the confirming reading takes its words half a word later after reset than the + reading, so that
# it is a second sample of the same input rather than the same bits again
CONFIRM_DELAY = sinc3.RATIO // 2

# rtl/sinc3.sv: OVL is high from the 65th identical bit in a row
RUN_LIMIT = 64
WORD_HIGH = 2 ** (sinc3.WIDTH - 1) - 1
WORD_LOW = -2 ** (sinc3.WIDTH - 1)

# trimmed range: the stable input, 0.4 pF of the nominal 0.5 pF full scale, scales with the die's own
# feedback pair, and the largest sensor factor reaches it first
STABLE_SHARE = procedure.STABLE_PF / FS_PF
WIDEST = max(FACTORS)

# beyond the range the reading must be flagged (OVL or a saturated word) or still right. an 8-word
# mean of the model errs by under 0.01 fF up to 0.95 of full scale, so 1 fF off the loop's own line
# is a wrong word
SWEEP_STEP_PF = 0.005
SWEEP_TO_PF = 0.6
WRONG_FF = 1.0


def label(factor):
    return f"s{round(100 * factor):03d}"


def reading(simulate, params, dc_pf, offset_code, delay=0):
    """(words, bits) of one reading from reset, its words starting delay bits after reset."""
    bits = simulate(params, dc_pf, code=offset_code, nbits=delay + NBITS, seed=trim_search.SEED, noise=False)
    return sinc3.words(bits[delay:]), bits


def stimulus_pf(factor, side, nominal_pf=sensitivity.STIMULUS_PF):
    return round(IMBALANCE_PF + side * nominal_pf * factor, 9)


def gained_words(words, code):
    return [sensitivity.gained(w, code) for w in words]


def trim_die(simulate, die, offset_code, factor):
    """The procedure on the die at 27 C and 1.8 V with the sensor factor: its Result."""
    plus = reading(simulate, die, stimulus_pf(factor, 1), offset_code)[0]
    minus = reading(simulate, die, stimulus_pf(factor, -1), offset_code)[0]
    calibration = sensitivity.calibrate(plus, minus, WORDS)
    again = reading(simulate, die, stimulus_pf(factor, 1), offset_code, CONFIRM_DELAY)[0]
    return sensitivity.confirm(calibration, gained_words(again, calibration.code), WORDS)


def held_error_pct(simulate, corner, offset_code, code, factor):
    """Sensitivity with both codes held on the corner's die, against TARGET, in %."""
    means = []
    for side in (1, -1):
        words = reading(simulate, corner, stimulus_pf(factor, side), offset_code)[0]
        means.append(sensitivity.mean_word(gained_words(words, code), WORDS))
    held = (means[0] - means[1]) / (2 * sensitivity.STIMULUS_PF)
    return 100 * (held / sensitivity.TARGET - 1)


def worst(errors):
    """The largest magnitude of errors."""
    errors = list(errors)
    if not errors or not all(math.isfinite(e) for e in errors):
        raise MeasError(f"no worst of {errors}")
    return max(abs(e) for e in errors)


def longest_run(bits):
    longest = run = 0
    last = None
    for b in bits:
        run = run + 1 if b == last else 1
        last = b
        longest = max(longest, run)
    return longest


def overloaded(bits):
    return longest_run(bits) > RUN_LIMIT


def beyond_range(simulate, corner, offset_code, code, factor=WIDEST):
    """The trimmed range, and the readings of stimuli beyond it on the corner's die, both signs.

    Returns (stable_pf, range_pf, overload_from_pf, wrong): the stable input in pF of dC, the range
    in nominal pF, the least stimulus whose reading is flagged, and how many unflagged readings miss
    the loop's own line by more than WRONG_FF.
    """
    stable = STABLE_SHARE * corner.cfb1_pf
    limit = stable / WIDEST
    scale = (1 + code / sensitivity.UNIT) * sinc3.GAIN / corner.cfb1_pf
    first = math.ceil(limit / SWEEP_STEP_PF - 1e-9)
    last = math.floor(SWEEP_TO_PF / SWEEP_STEP_PF + 1e-9)
    flagged_from = math.inf
    wrong = 0
    for k in range(first, last + 1):
        nominal = k * SWEEP_STEP_PF
        for side in (1, -1):
            dc = stimulus_pf(factor, side, nominal)
            words, bits = reading(simulate, corner, dc, offset_code)
            settled = gained_words(words, code)[sinc3.FILL:]
            if overloaded(bits) or any(w in (WORD_HIGH, WORD_LOW) for w in settled):
                flagged_from = min(flagged_from, nominal)
                continue
            line = scale * (dc - offset_code * corner.trim_step_pf + corner.offset_pf)
            miss_ff = (math.fsum(settled) / len(settled) - line) / scale * 1e3
            if abs(miss_ff) > WRONG_FF:
                wrong += 1
    if not math.isfinite(flagged_from):
        raise MeasError(f"no reading flagged up to {SWEEP_TO_PF} nominal pF with s = {factor}")
    return stable, limit, flagged_from, wrong


def figures(simulate, die, corner):
    offset = procedure.search(trim_search.reader(simulate, die, IMBALANCE_PF), trim_search.WORDS)
    out = {"offset_code": offset.code}
    errors = []
    widest_code = None
    for factor in FACTORS:
        result = trim_die(simulate, die, offset.code, factor)
        err = held_error_pct(simulate, corner, offset.code, result.code, factor)
        out[f"code_{label(factor)}"] = result.code
        out[f"confirmed_{label(factor)}"] = result.confirmed
        out[f"err_{label(factor)}_pct"] = err
        errors.append(err)
        if factor == WIDEST:
            widest_code = result.code
    out["err_pct"] = worst(errors)
    stable, limit, flagged, wrong = beyond_range(simulate, corner, offset.code, widest_code)
    out.update(stable_pf=stable, range_pf=limit, overload_from_pf=flagged, beyond_wrong=wrong)
    return out


def main():
    folder = modrun.env("SIGNOFF_DIR")
    vdd = float(modrun.env("SIGNOFF_VDD"))
    temp = float(modrun.env("SIGNOFF_TEMP"))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    from model import blocks, loop

    def model_at(tag, supply, temperature):
        where = os.path.join(folder, tag)
        os.makedirs(where, exist_ok=True)
        return blocks.params(where, supply, vref, temp=temperature, noise=False,
                             report=lambda line: print(f"# {tag}: {line}"))

    # the die at the procedure's conditions, then at the corner's own (one set of runs at tt)
    die = model_at("model_27c", trim_search.VDD, trim_search.TEMP)
    same = (vdd, temp) == (trim_search.VDD, trim_search.TEMP)
    corner = die if same else model_at("model_corner", vdd, temp)
    out = figures(loop.simulate, die, corner)

    print(f"# sensitivity trim on the model of this die at {trim_search.TEMP:g} C, {trim_search.VDD} V "
          f"(+{IMBALANCE_PF} pF at zero g), held at {temp:g} C, {vdd} V; {WORDS - sinc3.FILL} words a reading")
    print(f"offset_code = {out['offset_code']}")
    for factor in FACTORS:
        tag = label(factor)
        print(f"code_{tag} = {out[f'code_{tag}']}")
        print(f"confirmed_{tag} = {out[f'confirmed_{tag}']:.1f}")
        print(f"err_{tag}_pct = {out[f'err_{tag}_pct']:.4f}")
    print(f"err_pct = {out['err_pct']:.4f}")
    print(f"# trimmed range: stable input {STABLE_SHARE:g} of this die's full scale over s = {WIDEST}; "
          f"stimuli beyond it read with s = {WIDEST} to {SWEEP_TO_PF} nominal pF")
    print(f"stable_pf = {out['stable_pf']:.4f}")
    print(f"range_pf = {out['range_pf']:.4f}")
    print(f"overload_from_pf = {out['overload_from_pf']:.3f}")
    print(f"beyond_wrong = {out['beyond_wrong']}")
    return 0


if __name__ == "__main__":
    sys.exit(modrun.main_guard(main, extra=(procedure.TrimError,)))
