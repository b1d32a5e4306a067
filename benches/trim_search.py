"""Bench `trim_search`: the trim procedure on the model of this corner's die at 27 C and 1.8 V."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import MeasError, sinc3  # noqa: E402
from trim import procedure  # noqa: E402

sys.path.append(os.path.join(ROOT, "benches"))
from modrun import RunError, env  # noqa: E402

VDD = 1.8
TEMP = 27.0
SEED = 1
CODES = range(-procedure.CODE_MAX, procedure.CODE_MAX + 1)

# two fill words and eight read, 1.25 ms of tester time. on an ideal loop the mean of eight words
# errs by at most 0.004 fF (one word: 0.05 fF), which leaves the model's own reset transient and
# leakage far more room than a step of 8 fF needs.
WORDS = 10
NBITS = WORDS * sinc3.RATIO


def reader(simulate, params, imbalance_pf):
    """read(code) on the model, as the tester reads DATA; each code is simulated once."""
    cache = {}

    def read(code):
        if code not in cache:
            bits = simulate(params, imbalance_pf, code=code, nbits=NBITS, seed=SEED, noise=False)
            cache[code] = sinc3.words(bits)
        return cache[code]

    return read


def best_code(read):
    """The code whose reading lies closest to zero, of every code; the smaller magnitude on a tie."""
    level = {c: procedure.level_pf(read(c)) for c in CODES}
    return min(CODES, key=lambda c: (abs(level[c]), abs(c)))


def figures(simulate, params, imbalance_pf):
    read = reader(simulate, params, imbalance_pf)
    result = procedure.search(read, WORDS)
    best = best_code(read)
    return {
        "code": result.code,
        "best_code": best,
        "steps_off": abs(result.code - best),
        "reading_ff": result.reading_ff,
        "step_ff": result.step_ff,
        "readings": len(result.readings),
    }


def main():
    try:
        folder = env("SIGNOFF_DIR")
        imbalance_pf = float(env("SIGNOFF_IMBALANCE_PF"))
        vref = float(env("SIGNOFF_VREF", "1.2"))
        from model import blocks, loop

        params = blocks.params(folder, VDD, vref, temp=TEMP, noise=False)
        out = figures(loop.simulate, params, imbalance_pf)
    except (MeasError, RunError, procedure.TrimError, ImportError, ValueError) as e:
        print(f"trim_search: {e}", file=sys.stderr)
        return 1
    print(f"# procedure on the model at {TEMP:g} C, {VDD} V, dC = {imbalance_pf} pF, {WORDS - sinc3.FILL} words a reading")
    print(f"code = {out['code']}")
    print(f"best_code = {out['best_code']}")
    print(f"steps_off = {out['steps_off']}")
    print(f"reading_ff = {out['reading_ff']:.3f}")
    print(f"step_ff = {out['step_ff']:.3f}")
    print(f"readings = {out['readings']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
