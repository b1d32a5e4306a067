"""Bench `static`: the whole modulator on transistors at dC = -0.25, 0 and +0.25 pF, trim code 0.

Prints each point's sinc2-weighted mean (read as pF), the gain (slope of the outer points, FS per FS),
the INL (middle point's distance from that line, % of FS), and the peak v1 and v2 a side.
The model's means (model_err_pct) are not printed: the model is not built yet.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modrun  # noqa: E402
from meas import core, modulator  # noqa: E402

POINTS = {"m250": -0.25, "z000": 0.0, "p250": 0.25}
NBITS = modulator.SETTLE_BITS + 2 * modulator.WINDOW_N
SAVES = ("v(bs)",) + modulator.SWING_NODES


def main():
    folder = modrun.env("SIGNOFF_DIR")
    vdd = float(modrun.env("SIGNOFF_VDD"))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    jobs = {tag: modrun.deck(tag, dc, 0, NBITS, vdd, vref, saves=SAVES) for tag, dc in POINTS.items()}
    modrun.run_all(folder, jobs, workers=3)
    xs, ys, v1, v2 = [], [], [], []
    for tag, dc in POINTS.items():
        bits = modulator.read_stream(os.path.join(folder, f"{tag}_bs.dat"), vdd, NBITS)
        m, pf = modulator.static_reading(bits)
        print(f"mean_{tag} = {m:.6f}")
        print(f"read_{tag}_pf = {pf:.6f}")
        xs.append(dc)
        ys.append(pf)
        p1, p2 = modulator.peak_swings(os.path.join(folder, f"{tag}_nodes.dat"), 16e-6)
        v1.append(p1)
        v2.append(p2)
    gain, inl = core.static_line(xs, ys)
    print(f"gain = {gain:.5f}")
    print(f"inl_pct = {inl:.4f}")
    print(f"v1_peak_side_v = {max(v1):.4f}")
    print(f"v2_peak_side_v = {max(v2):.4f}")
    print("# model_err_pct: not printed, the model is not built yet")
    return 0


if __name__ == "__main__":
    sys.exit(modrun.main_guard(main))
