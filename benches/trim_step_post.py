"""Post of bench `trim_step`: each bit's capacitance in both signs, the mean step and the DNL, in fF."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import MeasError, trimstep  # noqa: E402


def main():
    folder = os.environ["SIGNOFF_DIR"]
    codes = trimstep.CODES
    caps, zero = trimstep.code_caps(*trimstep.read_run(os.path.join(folder, "trim_step.dat")), codes)
    pos, neg = trimstep.bit_values(codes, caps)
    for k in range(trimstep.BITS):
        print(f"bit{k}_pos_ff = {pos[k]:.4f}")
        print(f"bit{k}_neg_ff = {neg[k]:.4f}")

    # the full scale as run, against its bits summed
    full = trimstep.FULL
    run_pos = caps[codes.index(full)]
    run_neg = caps[codes.index(-full)]
    sum_pos = trimstep.code_value(full, pos, neg)
    sum_neg = trimstep.code_value(-full, pos, neg)
    print(f"full_pos_ff = {run_pos:.4f}")
    print(f"full_neg_ff = {run_neg:.4f}")
    print(f"superposition_ff = {trimstep.signed_worst([run_pos - sum_pos, run_neg - sum_neg])[1]:.4f}")

    # code 0 itself, and code 0 again after the sweep
    print(f"zero_ff = {zero:.4f}")
    print(f"zero_drift_ff = {caps[-1]:.4f}")

    worst, low = trimstep.dnl(pos, neg)
    print(f"mean_step_ff = {trimstep.mean_step(pos, neg):.4f}")
    print(f"dnl_ff = {worst:.4f}")
    print(f"dnl_from_code = {low}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasError, KeyError, ValueError) as e:
        print(f"trim_step_post: {e}", file=sys.stderr)
        sys.exit(1)
