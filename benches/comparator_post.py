"""Post of bench `comparator`: the decision time (decide_ns) for 1 mV beyond the trip point."""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import MeasError  # noqa: E402
from meas.core import read_wrdata  # noqa: E402

OVERDRIVE_V = 1e-3


def crossings(t, v, level, rising):
    """Interpolated times at which v crosses level upwards (rising) or downwards."""
    above = v > level
    if rising:
        k = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        k = np.nonzero(above[:-1] & ~above[1:])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def first_after(times, t0, t1):
    inside = times[(times > t0) & (times < t1)]
    return inside[0] if inside.size else None


def decisions(t, lat, y, yb, over, vdd):
    """One (sign of the overdrive, decision time in s) for each strobe.

    Y must move to the side the overdrive asks for at every strobe (so the pattern must alternate), and
    Y and YB must both cross half supply before LAT falls; else the waveform cannot be judged.
    """
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasError("time is not increasing")
    half = vdd / 2
    rises = crossings(t, lat, half, True)
    falls = crossings(t, lat, half, False)
    if rises.size < 2:
        raise MeasError(f"{rises.size} strobe(s) in the record, at least 2 needed")
    out = []
    for k, ts in enumerate(rises):
        end = first_after(falls, ts, np.inf)
        if end is None:
            raise MeasError(f"strobe {k} at {ts * 1e6:.3f} us: LAT does not fall before the record ends")
        drive = float(np.interp(ts, t, over))
        if abs(abs(drive) / OVERDRIVE_V - 1) > 0.1:
            raise MeasError(f"strobe {k}: overdrive {drive * 1e3:.3f} mV, expected +-{OVERDRIVE_V * 1e3:g} mV")
        want = drive > 0
        if (np.interp(ts, t, y) > half) == want:
            raise MeasError(f"strobe {k}: Y is already where the overdrive sends it, so nothing is decided")
        ty = first_after(crossings(t, y, half, want), ts, end)
        tyb = first_after(crossings(t, yb, half, not want), ts, end)
        if ty is None or tyb is None:
            raise MeasError(f"strobe {k} at {ts * 1e6:.3f} us: no decision while LAT is high")
        if (np.interp(end, t, y) > half) != want or (np.interp(end, t, yb) > half) == want:
            raise MeasError(f"strobe {k}: Y and YB do not hold the decision until LAT falls")
        out.append((1 if want else -1, max(ty, tyb) - ts))
    return out


def worst_by_sign(results):
    """Slowest decision for each sign of the overdrive: (positive, negative), in s."""
    pos = [d for s, d in results if s > 0]
    neg = [d for s, d in results if s < 0]
    if not pos or not neg:
        raise MeasError("decisions of one sign only")
    return max(pos), max(neg)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    t, (lat, y, yb, over) = read_wrdata(os.path.join(folder, "comparator_decide.dat"), 4)
    pos, neg = worst_by_sign(decisions(t, lat, y, yb, over, vdd))
    print(f"decide_pos_ns = {pos * 1e9:.4f}")
    print(f"decide_neg_ns = {neg * 1e9:.4f}")
    print(f"decide_ns = {max(pos, neg) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasError, KeyError) as e:
        print(f"comparator_post: {e}", file=sys.stderr)
        sys.exit(1)
