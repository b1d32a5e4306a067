"""Figures from waveforms: bitstream, sinc2 mean, static line, sine fit, loop gain, noise, current."""
import math

import numpy as np

from . import MeasError

FS_PF = 0.5  # full scale of the sensor imbalance dC, pF (the feedback pair Cfb1a + Cfb1b)


def _finite(name, a):
    a = np.asarray(a, dtype=float)
    if a.size == 0:
        raise MeasError(f"{name}: empty")
    if not np.all(np.isfinite(a)):
        raise MeasError(f"{name}: non-finite values")
    return a


def read_wrdata(path, nvec):
    """Read an ngspice `wrdata` file holding nvec vectors against one scale.

    wrdata writes, per line, the pairs (scale, vector) for each vector. Returns (x, [v1, v2, ...]).
    A complex vector must be written as real() and imag() vectors.
    """
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise MeasError(f"{path}: unreadable ({e})") from None
    if raw.shape[1] != 2 * nvec:
        raise MeasError(f"{path}: {raw.shape[1]} columns, expected {2 * nvec}")
    raw = _finite(path, raw)
    x = raw[:, 0]
    for k in range(1, nvec):
        if not np.allclose(raw[:, 2 * k], x):
            raise MeasError(f"{path}: vector {k} has another scale")
    return x, [raw[:, 2 * k + 1] for k in range(nvec)]


def bits_from_wave(t, v, t_first, period, count, vdd, margin=0.2):
    """Sample a logic waveform once a cycle (t_first + k*period) and return count bits (0/1).

    A sample within margin*vdd of vdd/2 is an undecided level and fails; so does a run too short.
    """
    t = _finite("t", t)
    v = _finite("v", v)
    if t.shape != v.shape or np.any(np.diff(t) < 0):
        raise MeasError("waveform: time and value differ in length or time is not monotonic")
    ts = t_first + period * np.arange(count)
    if ts[-1] > t[-1] or ts[0] < t[0]:
        raise MeasError(f"waveform ends at {t[-1]:.4g} s, before sample {ts[-1]:.4g} s")
    vs = np.interp(ts, t, v)
    bad = np.abs(vs - vdd / 2) < margin * vdd
    if np.any(bad):
        k = int(np.argmax(bad))
        raise MeasError(f"undecided bit {k} at {ts[k]:.4g} s: {vs[k]:.3f} V")
    return (vs > vdd / 2).astype(int)


def sinc2_weights(n):
    """Triangular (sinc2) window over 2n samples, summing to 1."""
    if n < 1:
        raise MeasError("sinc2 window needs n >= 1")
    w = np.concatenate([np.arange(1, n + 1), np.arange(n, 0, -1)]).astype(float)
    return w / w.sum()


def sinc2_mean(bits, n=128):
    """sinc2-weighted mean of the last 2n bits of a 0/1 bitstream."""
    b = np.asarray(bits)
    if b.ndim != 1 or b.size < 2 * n:
        raise MeasError(f"bitstream of {b.size} bits is shorter than the {2 * n}-bit window")
    if not np.all((b == 0) | (b == 1)):
        raise MeasError("bitstream holds values other than 0 and 1")
    return float(np.dot(sinc2_weights(n), b[-2 * n:]))


def mean_to_pf(mean, fs_pf=FS_PF):
    """Read a bitstream mean as sensor imbalance: dC = (2 mean - 1) * FS."""
    if not 0.0 <= mean <= 1.0:
        raise MeasError(f"mean {mean} outside 0..1")
    return (2.0 * mean - 1.0) * fs_pf


def static_line(x_pf, y_pf, fs_pf=FS_PF):
    """Gain and INL of three static means.

    x_pf: the three applied imbalances (any order); y_pf: their readings. Gain is the slope of the line
    through the two outer points (FS per FS); INL is the middle point's distance from that line, in % of FS.
    """
    x = _finite("x", x_pf)
    y = _finite("y", y_pf)
    if x.size != 3 or y.size != 3:
        raise MeasError("static_line needs exactly three points")
    o = np.argsort(x)
    x, y = x[o], y[o]
    if not (x[0] < x[1] < x[2]):
        raise MeasError("static_line needs three distinct inputs")
    gain = (y[2] - y[0]) / (x[2] - x[0])
    if gain <= 0:
        raise MeasError(f"reading falls as the input rises (slope {gain:.3g}): the loop is not reading")
    line_mid = y[0] + gain * (x[1] - x[0])
    inl_pct = 100.0 * abs(y[1] - line_mid) / fs_pf
    return float(gain), float(inl_pct)


def sine_fit(t, y, freq):
    """Least-squares fit y ~ a + b sin(2 pi f t) + c cos(2 pi f t).

    Returns (offset, amplitude, phase_rad, rms_residual). At least half a period is required (with a
    known frequency the three terms stay apart over half a period).
    """
    t = _finite("t", t)
    y = _finite("y", y)
    if t.shape != y.shape or t.size < 8:
        raise MeasError("sine fit needs at least 8 samples of equal length")
    span = t[-1] - t[0] + float(np.median(np.diff(t)))  # N samples cover N sample intervals
    if freq <= 0 or span * freq < 0.5 - 1e-9:
        raise MeasError("sine fit needs at least half a period")
    w = 2 * math.pi * freq
    a = np.column_stack([np.ones_like(t), np.sin(w * t), np.cos(w * t)])
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    res = y - a @ coef
    amp = float(math.hypot(coef[1], coef[2]))
    return float(coef[0]), amp, float(math.atan2(coef[2], coef[1])), float(np.sqrt(np.mean(res ** 2)))


def phase_margin(f, t_re, t_im):
    """Phase margin of a loop gain T(f) = -return/inject (T(0) large and positive for negative feedback).

    PM = 180 + phase(T) at the first frequency where |T| falls through 1 (log-interpolated), with the
    phase unwrapped from the lowest frequency. Returns (pm_deg, f_unity, dc_gain_db).
    """
    f = _finite("f", f)
    t = _finite("re", t_re) + 1j * _finite("im", t_im)
    if f.size < 3 or np.any(np.diff(f) <= 0):
        raise MeasError("loop gain needs rising frequencies")
    mag = np.abs(t)
    if mag[0] <= 1.0:
        raise MeasError(f"|T| = {mag[0]:.3g} at the lowest frequency: no loop gain to judge")
    if np.real(t[0]) <= 0:
        raise MeasError("T is negative at low frequency: positive feedback or a swapped sign")
    ph = np.unwrap(np.angle(t))
    below = np.nonzero(mag < 1.0)[0]
    if below.size == 0:
        raise MeasError("|T| never falls below 1 in the swept range")
    k = int(below[0])
    lf = np.log10(f[k - 1:k + 1])
    lm = np.log10(mag[k - 1:k + 1])
    frac = (0.0 - lm[0]) / (lm[1] - lm[0])
    fu = 10 ** (lf[0] + frac * (lf[1] - lf[0]))
    phu = ph[k - 1] + frac * (ph[k] - ph[k - 1])
    return float(180.0 + math.degrees(phu)), float(fu), float(20 * math.log10(mag[0]))


def rss(parts):
    """Root-sum-square of named contributions {name: rms}; each must be finite and non-negative."""
    if not parts:
        raise MeasError("no noise contributions")
    vals = []
    for k, v in parts.items():
        if v is None or not math.isfinite(v) or v < 0:
            raise MeasError(f"noise contribution {k} = {v} is not a non-negative number")
        vals.append(v)
    return float(math.sqrt(sum(v * v for v in vals)))


def noise_rms(f, density, f_lo, fs=None, f_hi=None):
    """rms of a noise density (per root hertz) integrated from f_lo up (to f_hi if given).

    With fs, the density below fs is weighted by the autozero's transfer |2 sin(pi f / fs)|^2, which
    takes out the low-frequency part held on Ch and subtracted in the next phase.
    """
    f = _finite("frequency", f)
    density = _finite("density", density)
    if f.shape != density.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise MeasError("noise spectrum: frequency and density differ in length or frequency does not rise")
    if np.any(density < 0) or f[0] <= 0:
        raise MeasError("noise spectrum: negative density or a frequency at or below zero")
    if not f[0] <= f_lo < f[-1]:
        raise MeasError(f"noise spectrum: {f_lo:g} Hz lies outside {f[0]:g} .. {f[-1]:g} Hz")
    if f_hi is not None and not f_lo < f_hi <= f[-1]:
        raise MeasError(f"noise spectrum: upper limit {f_hi:g} Hz is not inside {f_lo:g} .. {f[-1]:g} Hz")
    top = f[-1] if f_hi is None else f_hi
    inside = (f > f_lo) & (f < top)
    ends = np.array([f_lo, top])
    ff = np.concatenate([[f_lo], f[inside], [top]])
    edge = np.exp(np.interp(np.log(ends), np.log(f), np.log(np.maximum(density, 1e-300))))
    power = np.concatenate([[edge[0]], density[inside], [edge[1]]]) ** 2
    if fs is not None:
        power = power * np.where(ff < fs, (2 * np.sin(np.pi * ff / fs)) ** 2, 1.0)
    area = np.trapezoid(power, ff) if hasattr(np, "trapezoid") else np.trapz(power, ff)
    return float(math.sqrt(area))


def charge_rms(f, current_density, f_lo, f_hi=None):
    """rms of the charge that a current noise density (A per root hertz) moves, from f_lo up (to f_hi).

    A charge is the current's integral, so its density is the current's over 2 pi f.
    """
    f = _finite("frequency", f)
    current_density = _finite("density", current_density)
    if f.shape != current_density.shape or f.size < 2 or f[0] <= 0:
        raise MeasError("noise spectrum: frequency and density differ in length or start at or below zero")
    return noise_rms(f, current_density / (2 * np.pi * f), f_lo, f_hi=f_hi)


def mean_current(t, i, t0, t1):
    """Time-averaged current over [t0, t1] (trapezoidal). The window must lie inside the record."""
    t = _finite("t", t)
    i = _finite("i", i)
    if t.shape != i.shape:
        raise MeasError("time and current differ in length")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasError(f"window {t0:.4g}..{t1:.4g} s is not inside the record {t[0]:.4g}..{t[-1]:.4g} s")
    m = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[m], [t1]])
    ii = np.concatenate([[np.interp(t0, t, i)], i[m], [np.interp(t1, t, i)]])
    return float(np.trapezoid(ii, tt) / (t1 - t0)) if hasattr(np, "trapezoid") else float(np.trapz(ii, tt) / (t1 - t0))


def worst(values, sense):
    """The worst of several figures: sense 'min' for a lower bound (worst = smallest), 'max' for an upper."""
    v = [float(x) for x in values]
    if not v or not all(math.isfinite(x) for x in v):
        raise MeasError("worst() needs finite values")
    if sense == "min":
        return min(v)
    if sense == "max":
        return max(v)
    raise MeasError(f"unknown sense {sense}")


def sinc3_decimate(bits, r):
    """sinc3 filter and decimate a 0/1 bitstream by r, read as +-1: words in -1..1 (unit DC gain).

    Word k is the sinc3-weighted mean of the 3r - 2 bits ending at bit (k + 3) r - 1; the first word
    needs 3r - 2 bits, so len(bits) // r - 2 words come out.
    """
    b = np.asarray(bits)
    if b.ndim != 1 or not np.all((b == 0) | (b == 1)):
        raise MeasError("bitstream holds values other than 0 and 1")
    if r < 1 or b.size < 3 * r:
        raise MeasError(f"{b.size} bits: too few for a sinc3 filter of {r}")
    x = 2.0 * b - 1.0
    h = np.ones(r)
    h3 = np.convolve(np.convolve(h, h), h)
    h3 /= h3.sum()
    full = np.convolve(x, h3)[: x.size]  # causal: output n uses bits n-(3r-3)..n
    idx = np.arange(3 * r - 1, x.size, r)
    return full[idx]
