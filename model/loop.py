"""The modulator's loop, cycle by cycle, in the circuit's own charges and voltages.

v1 is the voltage across Cint1 and v2 across Cint2, both differential, and both rise with dC. A cycle
n runs P2 then P1:

    v1[n+1] = k1 (v1[n] + s1 VSTEP (x[n] - y[n] Cfb1) / Cint1)
    v2[n+1] = p2 v2[n] + g2 (Cs2 h1 v1[n+1] - VSTEP y[n] Cfb2) / Cint2
    y[n+1]  = sgn(v2[n] + s2 (v2[n+1] - v2[n]) - Vcmp)

with x = dC - code step + offset + noise in pF, Cfb1 = Cfb1a + Cfb1b the full scale and Cfb2 = Cfb2a +
Cfb2b. With the nominal capacitors every term is 0.03 V a unit of loop state, so b2 = a1 a2 and
NTF = (1 - z^-1)^2.
"""
import dataclasses
import math

import numpy as np

from meas import MeasError
from meas.core import mean_to_pf, sinc2_mean

CODE_MAX = 31
INF = math.inf


class ModelError(MeasError):
    pass


UNITS = {
    "cint1_pf": "pF a side", "cfb1_pf": "pF (Cfb1a + Cfb1b, full scale)", "trim_step_pf": "pF",
    "cs2_pf": "pF a side", "cint2_pf": "pF a side", "cfb2_pf": "pF (Cfb2a + Cfb2b)",
    "csum1_pf": "pF a side", "vstep_v": "V", "gain1": "V/V", "gain2": "V/V",
    "settle1": "of a step in P2", "settle2": "of a step in P1", "offset_pf": "pF of dC",
    "cmp_offset_v": "V differential", "v1_limit_v": "V a side", "v2_limit_v": "V a side",
    "noise_pf": "pF rms a cycle",
}


@dataclasses.dataclass(frozen=True)
class Params:
    cint1_pf: float = 10.0
    cfb1_pf: float = 0.5
    trim_step_pf: float = 0.010
    cs2_pf: float = 4.0
    cint2_pf: float = 4.0
    cfb2_pf: float = 0.2
    # SA's capacitance in P2 (electrodes, pads, Cfb1, trim, Ch and OTA1's input), lost at each reset
    csum1_pf: float = 7.8
    vstep_v: float = 0.6
    gain1: float = INF
    gain2: float = INF
    settle1: float = 1.0
    settle2: float = 1.0
    offset_pf: float = 0.0
    cmp_offset_v: float = 0.0
    v1_limit_v: float = INF
    v2_limit_v: float = INF
    noise_pf: float = 0.0

    @classmethod
    def ideal(cls):
        return cls()

    def __post_init__(self):
        for f in dataclasses.fields(self):
            v = getattr(self, f.name)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or math.isnan(v):
                raise ModelError(f"{f.name} = {v!r} is not a number")
        positive = ("cint1_pf", "cfb1_pf", "trim_step_pf", "cs2_pf", "cint2_pf", "cfb2_pf", "vstep_v",
                    "gain1", "gain2", "v1_limit_v", "v2_limit_v")
        for name in positive:
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} = {getattr(self, name)} must be positive")
        for name in ("csum1_pf", "noise_pf"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} = {getattr(self, name)} is negative")
        for name in ("settle1", "settle2"):
            if not 0 < getattr(self, name) <= 1:
                raise ModelError(f"{name} = {getattr(self, name)} is outside (0, 1]")
        for name in ("offset_pf", "cmp_offset_v", "cint1_pf", "cfb1_pf", "trim_step_pf", "cs2_pf",
                     "cint2_pf", "cfb2_pf", "csum1_pf", "vstep_v", "noise_pf"):
            if math.isinf(getattr(self, name)):
                raise ModelError(f"{name} is infinite")

    def lines(self):
        """A '# name: unit' line and a 'name = value' line for each parameter."""
        out = []
        for f in dataclasses.fields(self):
            out += [f"# {f.name}: {UNITS[f.name]}", f"{f.name} = {getattr(self, f.name):.6g}"]
        return out

    def coefficients(self):
        """(k1, h1, p2, g2): integ1's leak and step factor, its output over its state, integ2's pole and gain.

        A finite gain A leaves -v/A on a summing node. SA is reset every P1, so its charge there is lost
        each cycle. XA is never reset, and integ2 follows the usual finite-gain integrator.
        """
        a1, a2 = self.gain1, self.gain2
        k1 = 1.0 / (1.0 + self.csum1_pf / ((a1 + 1.0) * self.cint1_pf)) if a1 < INF else 1.0
        h1 = a1 / (a1 + 1.0) if a1 < INF else 1.0
        if a2 < INF:
            cp2 = self.cs2_pf + self.cfb2_pf / 2
            p2 = (1.0 + 1.0 / a2) / (1.0 + 1.0 / a2 + cp2 / (a2 * self.cint2_pf))
            g2 = 1.0 / (1.0 + (1.0 + cp2 / self.cint2_pf) / a2)
        else:
            p2, g2 = 1.0, 1.0
        return k1, h1, p2, g2


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not -CODE_MAX <= code <= CODE_MAX:
        raise ModelError(f"trim code {code!r} is not an integer in -{CODE_MAX}..{CODE_MAX}")
    return int(code)


def inputs(dc_pf, nbits):
    """Per-cycle imbalances as a float array of nbits, from a scalar or an array."""
    x = np.asarray(dc_pf, dtype=float)
    if x.ndim == 0:
        if nbits is None:
            raise ModelError("a static input needs nbits")
        x = np.full(int(nbits), float(x))
    elif x.ndim != 1:
        raise ModelError("dc_pf must be a scalar or a 1-D array")
    elif nbits is not None and int(nbits) != x.size:
        raise ModelError(f"{x.size} inputs for {nbits} bits")
    if nbits is not None and (isinstance(nbits, bool) or int(nbits) != nbits):
        raise ModelError(f"nbits = {nbits!r} is not an integer")
    if x.size == 0:
        raise ModelError("no cycles to simulate")
    if not np.all(np.isfinite(x)):
        raise ModelError("dc_pf holds non-finite values")
    return x


def simulate(p, dc_pf, code=0, nbits=None, seed=1, noise=True):
    """Bitstream (0/1 array) of the loop from reset, dC in pF a scalar or one value a cycle."""
    return trace(p, dc_pf, code, nbits, seed, noise, record=False)[0]


def trace(p, dc_pf, code=0, nbits=None, seed=1, noise=True, record=True):
    """(bits, v1, v2): the bitstream and, with record, v1 and v2 a side (V) after each cycle."""
    if not isinstance(p, Params):
        raise ModelError("p must be a Params")
    code = check_code(code)
    x = inputs(dc_pf, nbits) - code * p.trim_step_pf + p.offset_pf
    if noise and p.noise_pf > 0:
        x = x + p.noise_pf * np.random.default_rng(seed).standard_normal(x.size)

    k1, h1, p2, g2 = p.coefficients()
    a1 = k1 * p.settle1 * p.vstep_v / p.cint1_pf
    fb1 = p.cfb1_pf
    a2 = g2 * p.cs2_pf * h1 / p.cint2_pf
    b2 = g2 * p.vstep_v * p.cfb2_pf / p.cint2_pf
    s2 = p.settle2
    lim1, lim2 = 2 * p.v1_limit_v, 2 * p.v2_limit_v
    vcmp = p.cmp_offset_v

    v1 = v2 = 0.0
    y = 1.0 if v2 > vcmp else -1.0
    out = np.empty(x.size, dtype=np.int8)
    v1s, v2s = [], []
    for n, xn in enumerate(x.tolist()):
        out[n] = y > 0
        v1 = k1 * v1 + a1 * (xn - y * fb1)
        if v1 > lim1:
            v1 = lim1
        elif v1 < -lim1:
            v1 = -lim1
        new = p2 * v2 + a2 * v1 - b2 * y
        if new > lim2:
            new = lim2
        elif new < -lim2:
            new = -lim2
        y = 1.0 if v2 + s2 * (new - v2) > vcmp else -1.0
        v2 = new
        if record:
            v1s.append(v1)
            v2s.append(v2)
    if not record:
        return out, None, None
    return out, np.array(v1s) / 2, np.array(v2s) / 2


def static_mean_pf(p, dc_pf, code=0, window_n=64, settle=20):
    """sinc2 reading in pF of a static input, noise off, over the 2 x window_n bits after settle bits."""
    if np.ndim(dc_pf) != 0:
        raise ModelError("static_mean_pf takes one static imbalance")
    if isinstance(window_n, bool) or int(window_n) != window_n or window_n < 1 or settle < 0:
        raise ModelError(f"window {window_n} or settling {settle} bits is not usable")
    bits = simulate(p, float(dc_pf), code, nbits=int(settle) + 2 * int(window_n), noise=False)
    return mean_to_pf(sinc2_mean(bits, int(window_n)))
