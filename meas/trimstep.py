"""Trim array steps: each bit's capacitance from the charge a code dumps in P2, and the array's DNL."""
import numpy as np

from . import MeasError
from .core import read_wrdata

PERIOD = 1e-6
T_HOLD = 480e-9  # last of P1, ahead of P1E
T_DUMP = 985e-9  # end of P2, ahead of P2B rising
WARMUP = 1
# code 0 again at the end shows the bench's own drift
CODES = (0, 1, 2, 4, 8, 16, -1, -2, -4, -8, -16, 31, -31, 0)
BITS = 5
FULL = 2 ** BITS - 1


def read_run(path):
    """Columns of trim_step.dat: time, then qa qb (C) and vref vcm vss (V)."""
    t, (qa, qb, vref, vcm, vss) = read_wrdata(path, 5)
    return t, qa - qb, vref, vcm, vss


def transfers(t, q, count, first=WARMUP):
    """Charge from T_HOLD to T_DUMP of cycles first .. first + count - 1."""
    t = np.asarray(t, dtype=float)
    if t.size < 2 or np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasError("time is not increasing")
    starts = PERIOD * (first + np.arange(count))
    if starts[0] + T_HOLD < t[0] or starts[-1] + T_DUMP > t[-1]:
        raise MeasError(f"the record ends at {t[-1] * 1e6:.3f} us, before cycle {first + count - 1} is dumped")
    return np.interp(starts + T_DUMP, t, q) - np.interp(starts + T_HOLD, t, q)


def code_caps(t, q, vref, vcm, vss, codes=CODES):
    """Signed capacitance in fF that each code adds to code 0, in the order of codes.

    A positive code swings its units by vref - vcm, a negative one by vcm - vss. The first code must be
    0, and its own charge is taken off every code. Also returns that charge, in fF of a positive code.
    """
    if not codes or codes[0] != 0:
        raise MeasError("the first code must be 0, the reference")
    dq = transfers(t, q, len(codes))
    hold = PERIOD * (WARMUP + np.arange(len(codes))) + T_HOLD
    swing_pos = np.interp(hold, t, vref) - np.interp(hold + T_DUMP - T_HOLD, t, vcm)
    swing_neg = np.interp(hold + T_DUMP - T_HOLD, t, vcm) - np.interp(hold, t, vss)
    if np.any(swing_pos < 0.1) or np.any(swing_neg < 0.1):
        raise MeasError("VREF, VCM and VSS are not in order: the swing of a unit is under 0.1 V")
    caps = []
    for k, c in enumerate(codes):
        swing = swing_pos[k] if c >= 0 else swing_neg[k]
        caps.append((dq[k] - dq[0]) / swing * 1e15)
    return caps, dq[0] / swing_pos[0] * 1e15


def bit_values(codes, caps):
    """Each bit's capacitance in fF for a positive (pos) and a negative (neg) code, both positive."""
    if len(codes) != len(caps):
        raise MeasError(f"{len(caps)} values for {len(codes)} codes")
    table = {}
    for c, v in zip(codes, caps):
        if not np.isfinite(v):
            raise MeasError(f"code {c}: no value")
        table.setdefault(c, v)
    pos, neg = [], []
    for k in range(BITS):
        if 2 ** k not in table or -2 ** k not in table:
            raise MeasError(f"bit {k} is not stepped in both signs")
        pos.append(table[2 ** k])
        neg.append(-table[-2 ** k])
    return np.array(pos), np.array(neg)


def code_value(code, pos, neg):
    """Signed capacitance of a code in fF, by superposition of its bits."""
    if not -FULL <= code <= FULL:
        raise MeasError(f"code {code} is outside -{FULL}..{FULL}")
    bits = [(abs(code) >> k) & 1 for k in range(BITS)]
    if code >= 0:
        return float(np.dot(bits, pos))
    return -float(np.dot(bits, neg))


def signed_worst(values):
    """Index and value of the entry with the largest magnitude, sign kept."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise MeasError("no finite values to judge")
    k = int(np.argmax(np.abs(v)))
    return k, float(v[k])


def mean_step(pos, neg):
    """Full scale over its 62 steps, from -31 to +31."""
    return (code_value(FULL, pos, neg) - code_value(-FULL, pos, neg)) / (2 * FULL)


def departures(pos, neg):
    """Codes c = -31..30 and the departure in fF of each step c -> c + 1 from the mean step."""
    step = mean_step(pos, neg)
    lows = np.arange(-FULL, FULL)
    return lows, np.array([code_value(c + 1, pos, neg) - code_value(c, pos, neg) - step for c in lows])


def dnl(pos, neg):
    """Worst departure in fF of a step from the mean step, and the code c of its step c -> c + 1."""
    lows, steps = departures(pos, neg)
    k, worst = signed_worst(steps)
    return worst, int(lows[k])
