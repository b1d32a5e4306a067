#!/usr/bin/env python3
"""Record of one `sine` run: its fit beside the ideal loop's on the same input, and the comparator's
decisions against the sign of v2."""
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import sine  # noqa: E402
from meas import MeasError, core, modulator  # noqa: E402
from model import loop  # noqa: E402

# The ideal loop's residual moves by +-25 % with the bit pattern, so it is read over seeds of a
# small dither (0.1 fF a cycle, 0.015 fF after the sinc3/25 filter).
SEEDS = 100
DITHER_PF = 1e-4
# v2 is read 2 ns before CLK falls, after integ2 has settled and before P1E opens
V2_LEAD_S = 2e-9
CLK_FALL_BEFORE_READ_S = 0.4e-6
# the next P1, after LAT has fallen and integ2 has taken the decision
NEXT_P1_AFTER_READ_S = 0.4e-6


def run_vdd(folder):
    """The supply of the run, from the `.param vdd=` line of its header."""
    path = os.path.join(folder, "header.spice")
    try:
        text = open(path).read()
    except OSError as e:
        raise MeasError(f"{path}: {e.strerror}") from None
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", text)
    if len(found) != 1:
        raise MeasError(f"{path}: {len(found)} '.param vdd=' lines, expected one")
    return float(found[0])


def ideal_residuals(amp_pf, offset_pf, seeds=SEEDS):
    """Residuals (pF) of the ideal loop's fit on the bench's record of a sine of amp_pf and offset_pf."""
    n = sine.LEAD + sum(sine.SPANS)
    t = modulator.T_FIRST + np.arange(n) * modulator.PERIOD
    dc = offset_pf + amp_pf * np.sin(2 * math.pi * sine.FREQ * (t - sine.TPH))
    p = loop.Params(noise_pf=DITHER_PF)
    return np.array([sine.fit([(0, n - sine.LEAD, loop.simulate(p, dc, nbits=n, seed=s))])[2]
                     for s in range(seeds)])


def decisions(bits, t, v2):
    """(against, held): decisions unlike the sign of v2 just before their CLK fall, and how many of
    those repeat the bit before. A latch that does not resolve holds the previous bit."""
    bits = np.asarray(bits)
    t = np.asarray(t, dtype=float)
    v2 = np.asarray(v2, dtype=float)
    if t.size < 2 or t.size != v2.size or not np.all(np.isfinite(v2)):
        raise MeasError("v2 record is empty, unequal in length or not finite")
    k = np.arange(sine.LEAD, bits.size)
    at = modulator.T_FIRST - CLK_FALL_BEFORE_READ_S + k * modulator.PERIOD - V2_LEAD_S
    if at[0] < t[0] or at[-1] > t[-1]:
        raise MeasError(f"v2 record {t[0]:.4g} .. {t[-1]:.4g} s does not hold the decisions")
    sign = np.interp(at, t, v2) > 0
    against = bits[k].astype(bool) != sign
    held = against & (bits[k] == bits[k - 1])
    return int(np.count_nonzero(against)), int(np.count_nonzero(held))


def late_changes(t, bs, vdd, bits):
    """Bits whose level in the next P1 differs from the one read late in P2. Integ2 then integrates
    the other decision from the one integ1 took and the bitstream holds. The record ends before the
    last bit's next P1, so that bit is left out."""
    count = len(bits) - 1
    later = core.bits_from_wave(t, bs, modulator.T_FIRST + NEXT_P1_AFTER_READ_S, modulator.PERIOD, count, vdd)
    return int(np.count_nonzero(np.asarray(bits)[sine.LEAD:count] != later[sine.LEAD:]))


def record(folder):
    vdd = run_vdd(folder)
    tb, (bs,) = core.read_wrdata(os.path.join(folder, "seg0_bs.dat"), 1)
    bits = core.bits_from_wave(tb, bs, modulator.T_FIRST, modulator.PERIOD, sine.LEAD + sum(sine.SPANS), vdd)
    offset, amp, res = sine.fit([(0, sum(sine.SPANS), bits)])
    ideal = ideal_residuals(amp, offset)
    median, high = np.median(ideal), np.percentile(ideal, 95)
    t, _, v2 = modulator.swing_sides(os.path.join(folder, "seg0_nodes.dat"))
    against, held = decisions(bits, t, v2)
    changed = late_changes(tb, bs, vdd, bits)
    excess = math.sqrt(max(res ** 2 - median ** 2, 0.0))
    fitted = bits.size - sine.LEAD
    return [
        f"Run: {os.path.abspath(folder)}, VDD {vdd:g} V.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| amplitude | {amp:.5f} pF |",
        f"| offset | {1e3 * offset:+.2f} fF |",
        f"| tracking error | {100 * res / core.FS_PF:.4f} % of FS ({1e3 * res:.3f} fF rms) |",
        f"| ideal loop on the same amplitude and offset, median and 95th percentile of {SEEDS} seeds "
        f"| {1e3 * median:.3f} fF, {1e3 * high:.3f} fF |",
        f"| excess over the ideal median (root of the difference of squares) | {1e3 * excess:.3f} fF |",
        f"| decisions against the sign of v2 2 ns before CLK falls (of them repeating the bit before) "
        f"| {against} of {fitted} ({held}) |",
        f"| bits that change between their read late in P2 and the next P1 | {changed} of {fitted - 1} |",
        "",
    ]


def main(argv):
    if len(argv) != 3:
        print(f"usage: {argv[0]} RUN_FOLDER OUT.md", file=sys.stderr)
        return 2
    try:
        lines = record(argv[1])
    except MeasError as e:
        print(f"{os.path.basename(argv[0])}: {e}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        f.write(f"# sine, {os.path.basename(os.path.normpath(argv[1]))}\n\n" + "\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
