"""Bench `static`: the whole modulator on transistors at dC = -0.25, 0 and +0.25 pF, trim code 0."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modrun  # noqa: E402
import overload  # noqa: E402
from meas import core, modulator  # noqa: E402
from model import blocks, loop  # noqa: E402

POINTS = {"m250": -0.25, "z000": 0.0, "p250": 0.25}
# a 2 x 128 window errs by at most 0.25 fF on an ideal loop, so the model's means can be read
# against the transistors' to 0.5 % of FS; its triangle barely weighs the first of 8 settling bits
WINDOW_N = 128
SETTLE = 8
NBITS = SETTLE + 2 * WINDOW_N
SAVES = ("v(bs)",) + modulator.SWING_NODES


def main():
    folder = modrun.env("SIGNOFF_DIR")
    vdd = float(modrun.env("SIGNOFF_VDD"))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    jobs = {tag: modrun.deck(tag, dc, 0, NBITS, vdd, vref, saves=SAVES, latch=True) for tag, dc in POINTS.items()}

    # the overload record of the cap-low die rides on this bench, after the three points, because
    # signoff starts the project's own rows last and a bench of its own would start late in CI
    fast_cold = os.environ.get("SIGNOFF_PROCESS") == "ff" and float(modrun.env("SIGNOFF_TEMP")) < 0
    if fast_cold:
        jobs[overload.TAG] = overload.deck(vdd, vref)
    modrun.run_all(folder, jobs)
    xs, ys, v1, v2 = [], [], [], []
    decisions = undecided = lost = 0
    for tag, dc in POINTS.items():
        bits = modulator.read_stream(os.path.join(folder, f"{tag}_bs.dat"), vdd, NBITS)
        m, pf = modulator.static_reading(bits, WINDOW_N, SETTLE)
        print(f"mean_{tag} = {m:.6f}")
        print(f"read_{tag}_pf = {pf:.6f}")
        xs.append(dc)
        ys.append(pf)
        p1, p2 = modulator.peak_swings(os.path.join(folder, f"{tag}_nodes.dat"), modulator.T_FIRST)
        v1.append(p1)
        v2.append(p2)
        n, u, c = modulator.latch_record(os.path.join(folder, f"{tag}_latch.dat"), vdd, modulator.T_FIRST)
        decisions += n
        undecided += u
        lost += c
    gain, inl = core.static_line(xs, ys)

    # the model of this corner from its own block simulations, noise off, read over the same window
    model_dir = os.path.join(folder, "model")
    os.makedirs(model_dir, exist_ok=True)
    params = blocks.params(model_dir, vdd, vref, noise=False)
    errs = []
    for (tag, dc), pf in zip(POINTS.items(), ys):
        mp = loop.static_mean_pf(params, dc, 0, window_n=WINDOW_N, settle=SETTLE)
        print(f"model_read_{tag}_pf = {mp:.6f}")
        errs.append(abs(mp - pf))
    print(f"gain = {gain:.5f}")
    print(f"inl_pct = {inl:.4f}")
    print(f"v1_peak_side_v = {max(v1):.4f}")
    print(f"v2_peak_side_v = {max(v2):.4f}")
    print(f"model_err_pct = {100 * max(errs) / core.FS_PF:.4f}")
    print(f"decisions = {decisions}")
    print(f"undecided_cycles = {undecided}")
    print(f"lost_decisions = {lost}")
    if fast_cold:
        for name, value in overload.figures(folder, vdd).items():
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(modrun.main_guard(main))
