"""Reading the whole modulator's transient: the bitstream and its static mean."""
import numpy as np

from . import MeasError
from .core import bits_from_wave, mean_to_pf, read_wrdata, sinc2_mean

PERIOD = 1e-6
T_FIRST = 15.9e-6
WINDOW_N = 128          # sinc2 window: 2 x 128 bits
SETTLE_BITS = 20        # bits after reset before the window may start
SWING_NODES = ("v(xdut.xint1.ca)", "v(xdut.xint1.cb)", "v(xdut.out2p)", "v(xdut.out2n)")
LATCH_NODES = ("v(xdut.xcmp.oa)", "v(xdut.xcmp.ob)", "v(xdut.win)", "v(xdut.y)")


def tstop(nbits):
    """Transient stop time that holds nbits read bits."""
    return T_FIRST + (nbits - 1) * PERIOD + 0.2e-6


def read_stream(path, vdd, nbits):
    """Bits from a `wrdata FILE v(bs)` record."""
    t, (v,) = read_wrdata(path, 1)
    return bits_from_wave(t, v, T_FIRST, PERIOD, nbits, vdd)


def static_reading(bits, n=WINDOW_N, settle=SETTLE_BITS):
    """(mean, dC in pF) of the last 2 x n bits, read as dC = (2 mean - 1) 0.5 pF."""
    if len(bits) < settle + 2 * n:
        raise MeasError(f"{len(bits)} bits: fewer than {settle} settling bits plus the window")
    m = sinc2_mean(bits, n)
    return m, mean_to_pf(m)


def swing_sides(path):
    """(t, v1, v2), half the differential swings (V a side), from a wrdata file of the SWING_NODES."""
    t, (ca, cb, o2p, o2n) = read_wrdata(path, 4)
    return t, (ca - cb) / 2, (o2p - o2n) / 2


def peak_swings(path, t_from):
    """Peak v1 and v2 a side after t_from."""
    t, v1, v2 = swing_sides(path)
    sel = t > t_from
    if not np.any(sel):
        raise MeasError(f"{path}: the record ends before {t_from:.4g} s")
    return float(np.max(np.abs(v1[sel]))), float(np.max(np.abs(v2[sel])))


def loop_recovery(t, v1_side, v2_side, t_return, limit_v, guard=0.2):
    """Cycles from t_return to the last time v1 or v2 (V a side) lies beyond limit_v.

    A record whose last excursion falls in its final guard share has not shown a recovery, so it
    raises: the loop may still be out of range when the record ends.
    """
    t = np.asarray(t, dtype=float)
    v1_side, v2_side = np.asarray(v1_side, dtype=float), np.asarray(v2_side, dtype=float)
    if t.size == 0 or t.size != v1_side.size or t.size != v2_side.size:
        raise MeasError("recovery: empty record or vectors of unequal length")
    if not (np.all(np.isfinite(v1_side)) and np.all(np.isfinite(v2_side))):
        raise MeasError("recovery: non-finite values")
    after = t > t_return
    if not np.any(after) or t[-1] - t_return < 10 * PERIOD:
        raise MeasError(f"recovery: the record ends before {t_return + 10 * PERIOD:.4g} s")
    out = after & ((np.abs(v1_side) > limit_v) | (np.abs(v2_side) > limit_v))
    if not np.any(out):
        return 0.0
    t_last = float(t[out][-1])
    if t_last > t[-1] - guard * (t[-1] - t_return):
        raise MeasError(f"recovery: still beyond {limit_v} V at {t_last:.4g} s, near the record's end")
    return (t_last - t_return) / PERIOD


def held_difference(path, t_at):
    """v(a) - v(b) at t_at (V), from a wrdata file of two nodes a and b."""
    t, (a, b) = read_wrdata(path, 2)
    if not t[0] <= t_at <= t[-1]:
        raise MeasError(f"{path}: {t_at:.4g} s lies outside the record ({t[0]:.4g} .. {t[-1]:.4g} s)")
    return float(np.interp(t_at, t, a - b))


def undecided_cycles(t, oa, ob, win, vdd):
    """(decisions, undecided): at each close of the decision window WIN, the latch counts as decided
    when its outputs OA and OB lie more than half the supply apart."""
    t = np.asarray(t, dtype=float)
    oa, ob, win = (np.asarray(v, dtype=float) for v in (oa, ob, win))
    if t.size < 2 or not t.size == oa.size == ob.size == win.size:
        raise MeasError("latch record: empty or vectors of unequal length")
    if not (np.all(np.isfinite(oa)) and np.all(np.isfinite(ob)) and np.all(np.isfinite(win))):
        raise MeasError("latch record: non-finite values")
    high = win > vdd / 2
    closes = np.nonzero(high[:-1] & ~high[1:])[0]
    if closes.size == 0:
        raise MeasError("latch record: the decision window never closes")
    tc = t[closes] + (vdd / 2 - win[closes]) * (t[closes + 1] - t[closes]) / (win[closes + 1] - win[closes])
    apart = np.abs(np.interp(tc, t, oa) - np.interp(tc, t, ob))
    return int(tc.size), int(np.count_nonzero(apart < vdd / 2))


def changes_outside(t, y, win, vdd):
    """Times that Y crosses half the supply while the decision window WIN is low, where the SR latch
    cannot move: a decision lost after it was made."""
    t, y, win = (np.asarray(v, dtype=float) for v in (t, y, win))
    if t.size < 2 or not t.size == y.size == win.size:
        raise MeasError("latch record: empty or vectors of unequal length")
    if not (np.all(np.isfinite(y)) and np.all(np.isfinite(win))):
        raise MeasError("latch record: non-finite values")
    high = y > vdd / 2
    k = np.nonzero(high[:-1] != high[1:])[0]
    closed = (win[k] < vdd / 2) & (win[k + 1] < vdd / 2)
    return int(np.count_nonzero(closed))


def latch_record(path, vdd, t_from):
    """(decisions, undecided strobes, Y changes outside the window) of a wrdata file of the
    LATCH_NODES, from t_from on."""
    t, (oa, ob, win, y) = read_wrdata(path, 4)
    keep = t >= t_from
    n, undecided = undecided_cycles(t[keep], oa[keep], ob[keep], win[keep], vdd)
    return n, undecided, changes_outside(t[keep], y[keep], win[keep], vdd)


SENSE_NODES = ("v(xs.f1)", "v(xs.f2)", "v(xs.f3)", "v(xs.f4)", "v(xs.m)")


def carried_charge_fc(path, dc_pf, times):
    """Differential charge (fC) that the electrodes carry into P2, at each of times (ends of P1).

    The rigid sensor's capacitors C1 = C4 = 2 pF + dC/4 and C2 = C3 = 2 pF - dC/4 hold, against the
    mass, the charge that P2 moves onto SA (E1, E2) and SB (E3, E4).
    """
    t, (v1, v2, v3, v4, vm) = read_wrdata(path, 5)
    times = np.asarray(times, dtype=float)
    if times.size == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise MeasError(f"{path}: the record does not span the sampling times")
    c = np.array([2 + dc_pf / 4, 2 - dc_pf / 4, 2 - dc_pf / 4, 2 + dc_pf / 4]) * 1e-12
    at = [np.interp(times, t, v) for v in (v1, v2, v3, v4, vm)]
    q = [ck * (vk - at[4]) for ck, vk in zip(c, at[:4])]
    return (q[0] + q[1] - q[2] - q[3]) * 1e15


def pull_duty(path, v0, starts, period=PERIOD):
    """Net electrostatic pull towards E1 and E4 over whole cycles, as a duty of 2 v0^2 a cycle.

    ((V1^2 + V4^2) - (V2^2 + V3^2)) across the sense capacitors, integrated over each cycle from
    starts and divided by 2 v0^2 period: the fraction of the clock for which one pair alone is biased.
    """
    t, (v1, v2, v3, v4, vm) = read_wrdata(path, 5)
    starts = np.asarray(starts, dtype=float)
    if starts.size == 0 or starts.min() < t[0] or starts.max() + period > t[-1]:
        raise MeasError(f"{path}: the record does not span the cycles")
    if not v0 > 0:
        raise MeasError(f"v0 = {v0}: no bias to compare with")
    net = (v1 - vm) ** 2 + (v4 - vm) ** 2 - (v2 - vm) ** 2 - (v3 - vm) ** 2
    out = []
    for a in starts:
        grid = np.concatenate(([a], t[(t > a) & (t < a + period)], [a + period]))
        out.append(np.trapezoid(np.interp(grid, t, net), grid) / (2 * v0 * v0 * period))
    return np.array(out)
