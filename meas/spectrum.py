"""In-band SNDR of a bitstream from a Hann-windowed FFT, and the dynamic range of an amplitude sweep."""
import math

import numpy as np

from . import MeasError

SIGNAL_BINS = 2     # a coherent tone under Hann fills its bin and one either side
DC_BINS = 2
MIN_LOW_POINTS = 3


def coherent_frequency(f, fs, n):
    """The frequency of the FFT bin nearest f (at least bin 1) for n samples at fs."""
    if not (f > 0 and fs > 0 and n >= 8):
        raise MeasError(f"no bin for f = {f}, fs = {fs}, n = {n}")
    return max(1, round(f * n / fs)) * fs / n


def hann(n):
    """Periodic Hann window, so that a coherent tone falls in exactly three bins."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)


def sndr_db(x, fs, f_sig, bw):
    """SNDR in dB of samples x in the band up to bw, for a tone at f_sig on an FFT bin.

    Everything in the band but DC and the tone's bins counts against it, harmonics included.
    """
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 64:
        raise MeasError(f"{x.size} samples: too few for a spectrum")
    if not np.all(np.isfinite(x)):
        raise MeasError("samples hold non-finite values")
    n = x.size
    k_exact = f_sig * n / fs
    k = round(k_exact)
    if abs(k_exact - k) > 1e-6:
        raise MeasError(f"{f_sig} Hz is not on a bin of {n} samples at {fs} Hz (bin {k_exact:.4f})")
    k_bw = int(math.floor(bw * n / fs + 1e-9))
    if k - SIGNAL_BINS <= DC_BINS or k + SIGNAL_BINS > k_bw:
        raise MeasError(f"tone bin {k} does not lie inside the band (bins {DC_BINS + 1}..{k_bw})")
    power = np.abs(np.fft.rfft((x - x.mean()) * hann(n))) ** 2
    signal = power[k - SIGNAL_BINS:k + SIGNAL_BINS + 1].sum()
    rest = power[DC_BINS + 1:k_bw + 1].sum() - signal
    if signal <= 0:
        raise MeasError("no tone in the record")
    if rest <= 0:
        raise MeasError("nothing in the band but the tone: SNDR cannot be read")
    return float(10 * math.log10(signal / rest))


def bitstream_sndr_db(bits, fs, f_sig, bw):
    """sndr_db of a 0/1 bitstream read as +-1."""
    b = np.asarray(bits)
    if b.ndim != 1 or b.size == 0 or not np.all((b == 0) | (b == 1)):
        raise MeasError("bitstream is empty or holds values other than 0 and 1")
    return sndr_db(2.0 * b - 1.0, fs, f_sig, bw)


def dynamic_range_db(amps_dbfs, sndrs_db, low_dbfs=-30.0):
    """Dynamic range in dB: from the amplitude where SNDR = 0 dB to full scale (0 dBFS).

    The zero crossing comes from the points at or below low_dbfs, along a line of slope 1 through
    their mean. Their own slope must be near 1, or they are not the small-signal part of the curve.
    """
    a = np.asarray(amps_dbfs, dtype=float)
    s = np.asarray(sndrs_db, dtype=float)
    if a.ndim != 1 or a.shape != s.shape or a.size == 0:
        raise MeasError("amplitudes and SNDRs differ in length or are empty")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(s))):
        raise MeasError("non-finite amplitude or SNDR")
    if np.any(a > 0):
        raise MeasError("an amplitude above full scale")
    low = a <= low_dbfs
    if np.count_nonzero(low) < MIN_LOW_POINTS or np.ptp(a[low]) < 10:
        raise MeasError(f"fewer than {MIN_LOW_POINTS} points spanning 10 dB at or below {low_dbfs} dBFS")
    slope = np.polyfit(a[low], s[low], 1)[0]
    if not 0.7 < slope < 1.3:
        raise MeasError(f"the low-amplitude SNDRs rise {slope:.2f} dB a dB, not about 1")
    return float(np.mean(s[low] - a[low]))
