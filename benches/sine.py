"""Bench `sine`: the whole modulator reading a 500 Hz sine of 0.25 pF amplitude (dC), trim code 0."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modrun  # noqa: E402
from meas import MeasError, core, modulator  # noqa: E402

AMP_PF = 0.25
FREQ = 500.0
TPH = 666e-6
R = 25
# one record, CI's longest chain: 100 bits of settling and sinc3 fill, then 1090 fitted bits, over
# which the sine (rising through zero at 666 us) runs from -0.99 to +0.99 of its amplitude. Only
# words whose whole window follows the lead-in are fitted.
LEAD = 100
SPANS = (1090,)
SAVES = ("v(bs)", "i(vdd)") + modulator.SWING_NODES


def starts():
    """First bit of each segment in the one-run record."""
    return [sum(SPANS[:j]) for j in range(len(SPANS))]


def segment_deck(tag, first, span, vdd, vref):
    text = modrun.deck(tag, 0.0, 0, LEAD + span, vdd, vref, saves=SAVES)
    tph = TPH - first * modulator.PERIOD
    text = text.replace("xs e1 e2 e3 e4 pm 0 sensor dc=0.0p",
                        f"xs e1 e2 e3 e4 pm 0 sensor_sine amp={AMP_PF}p freq={FREQ:g} tph={tph:.9g}")
    # KLU with the sensor's behavioural sources takes ~2 ns steps, more than 8x slower
    text = text.replace(modrun.OPTIONS, modrun.OPTIONS.replace(" klu", ""))
    text = text.replace(f"wrdata {tag}_bs.dat v(bs)", f"wrdata {tag}_bs.dat v(bs)\nwrdata {tag}_idd.dat i(vdd)")
    text = text.replace(f"wrdata {tag}_nodes.dat i(vdd) ", f"wrdata {tag}_nodes.dat ")
    return text


def fitted_words(bits, first, span):
    """(bit index in the one-run record of each word's centre, word in pF) of the words that fall
    wholly inside bits LEAD .. LEAD + span - 1 of a segment that starts at record bit `first`."""
    words = core.sinc3_decimate(bits, R) * core.FS_PF
    last = (np.arange(words.size) + 3) * R - 1
    keep = (last - (3 * R - 3) >= LEAD) & (last <= LEAD + span - 1)
    if np.count_nonzero(keep) < 3:
        raise MeasError(f"segment at bit {first}: {np.count_nonzero(keep)} words inside its span")
    centre = last[keep] - (3 * R - 3) / 2 + first
    return centre, words[keep]


def fit(segments):
    """(offset, amplitude, residual rms) in pF of the sine fitted over every segment's words.

    segments: [(first, span, bits)] with bits from that segment's reset on.
    """
    if len(segments) == 0:
        raise MeasError("no segments")
    centres, words = [], []
    for first, span, bits in segments:
        if len(bits) < LEAD + span:
            raise MeasError(f"segment at bit {first}: {len(bits)} bits, {LEAD + span} needed")
        c, w = fitted_words(np.asarray(bits)[: LEAD + span], first, span)
        centres.append(c)
        words.append(w)
    centre = np.concatenate(centres)
    order = np.argsort(centre)
    t = modulator.T_FIRST + centre[order] * modulator.PERIOD
    off, amp, _, res = core.sine_fit(t, np.concatenate(words)[order], FREQ)
    return off, amp, res


def main():
    folder = modrun.env("SIGNOFF_DIR")
    vdd = float(modrun.env("SIGNOFF_VDD"))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    tags = [f"seg{j}" for j in range(len(SPANS))]
    jobs = {tag: segment_deck(tag, first, span, vdd, vref) for tag, first, span in zip(tags, starts(), SPANS)}
    modrun.run_all(folder, jobs)

    segments, currents, v1, v2 = [], [], [], []
    for tag, first, span in zip(tags, starts(), SPANS):
        bits = modulator.read_stream(os.path.join(folder, f"{tag}_bs.dat"), vdd, LEAD + span)
        segments.append((first, span, bits))
        t, (i,) = core.read_wrdata(os.path.join(folder, f"{tag}_idd.dat"), 1)
        t0 = modulator.T_FIRST + LEAD * modulator.PERIOD
        # ngspice gives the current into the source's + node: the supply delivers -i
        currents.append((span, -core.mean_current(t, i, t0, t0 + (span - 1) * modulator.PERIOD)))
        p1, p2 = modulator.peak_swings(os.path.join(folder, f"{tag}_nodes.dat"), modulator.T_FIRST)
        v1.append(p1)
        v2.append(p2)
    off, amp, res = fit(segments)
    idd = sum(n * i for n, i in currents) / sum(n for n, _ in currents)
    print(f"segments = {len(segments)}")
    print(f"amp_pf = {amp:.5f}")
    print(f"offset_pf = {off:.5f}")
    print(f"error_pct = {100 * res / core.FS_PF:.4f}")
    print(f"idd_ua = {idd * 1e6:.2f}")
    print(f"v1_peak_side_v = {max(v1):.4f}")
    print(f"v2_peak_side_v = {max(v2):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(modrun.main_guard(main))
