"""Reading the whole modulator's transient: the bitstream and its static mean.

The bench (benches/lib/chip_bench.spice) starts CLK at 10 us and releases RSTN at 14.5 us; bit k is
read at T_FIRST + k * PERIOD, late in P2, after the comparator has decided.
"""
import numpy as np

from . import MeasError
from .core import bits_from_wave, mean_to_pf, read_wrdata, sinc2_mean

PERIOD = 1e-6
T_FIRST = 15.9e-6
WINDOW_N = 128          # sinc2 window: 2 x 128 bits
SETTLE_BITS = 20        # bits after reset before the window may start
SWING_NODES = ("v(xdut.xint1.ca)", "v(xdut.xint1.cb)", "v(xdut.out2p)", "v(xdut.out2n)")


def tstop(nbits):
    """Transient stop time that holds nbits read bits."""
    return T_FIRST + (nbits - 1) * PERIOD + 0.2e-6


def read_stream(path, vdd, nbits):
    """Bits from a `wrdata FILE v(bs)` record."""
    t, (v,) = read_wrdata(path, 1)
    return bits_from_wave(t, v, T_FIRST, PERIOD, nbits, vdd)


def static_reading(bits, n=WINDOW_N):
    """(mean, dC in pF) of the last 2 x n bits, read as dC = (2 mean - 1) 0.5 pF."""
    if len(bits) < SETTLE_BITS + 2 * n:
        raise MeasError(f"{len(bits)} bits: fewer than {SETTLE_BITS} settling bits plus the window")
    m = sinc2_mean(bits, n)
    return m, mean_to_pf(m)


def peak_swings(path, t_from):
    """Peak v1 and v2, half the differential swing (V a side), after t_from.

    path is a wrdata file of the SWING_NODES: Cint1's output plates, then OTA2's outputs.
    """
    t, (ca, cb, o2p, o2n) = read_wrdata(path, 4)
    sel = t > t_from
    if not np.any(sel):
        raise MeasError(f"{path}: the record ends before {t_from:.4g} s")
    return float(np.max(np.abs(ca[sel] - cb[sel])) / 2), float(np.max(np.abs(o2p[sel] - o2n[sel])) / 2)
