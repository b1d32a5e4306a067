"""Tests of benches/comparator_post.py: decision times from synthetic strobes with known delays."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import comparator_post as post  # noqa: E402
from meas import MeasError  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "comparator_post.py")
VDD = 1.8
EDGE = 0.2e-9


def step(t, t50, rising):
    """A logic edge of EDGE length whose 50 % point is at t50."""
    x = np.clip((t - t50) / EDGE + 0.5, 0, 1)
    return VDD * (x if rising else 1 - x)


def record(delays_y, delays_yb, signs=None, strobes=6):
    """LAT strobes at 0.5 + k us (high for 0.5 us); Y and YB move at their delays after each strobe."""
    signs = signs if signs is not None else [1 if k % 2 == 0 else -1 for k in range(strobes)]
    starts = 0.5e-6 + 1e-6 * np.arange(strobes)
    t = np.unique(np.concatenate([np.linspace(0, starts[-1] + 0.51e-6, 20001)]
                                 + [s + np.linspace(-1e-9, 10e-9, 2201) for s in starts]))
    lat = np.zeros_like(t)
    over = np.full_like(t, -1e-3 * signs[0])
    y = np.zeros_like(t)
    state = 0
    for k, s in enumerate(starts):
        lat += step(t, s, True) - step(t, s + 0.5e-6, True)
        over = np.where(t > s - 0.4e-6, 1e-3 * signs[k], over)
        want = signs[k] > 0
        if want != state:
            y = np.where(t > s, step(t, s + delays_y[k], want), y)
            state = want
    yb = np.full_like(t, VDD)
    state = 0
    for k, s in enumerate(starts):
        want = signs[k] > 0
        if want != state:
            yb = np.where(t > s, step(t, s + delays_yb[k], not want), yb)
            state = want
    return t, lat, y, yb, over


def test_known_delays_later_of_y_and_yb():
    dy = [1.3e-9, 1.1e-9, 1.3e-9, 1.1e-9, 1.3e-9, 1.1e-9]
    dyb = [1.5e-9, 1.0e-9, 1.5e-9, 1.2e-9, 1.5e-9, 1.0e-9]
    res = post.decisions(*record(dy, dyb), VDD)
    assert [s for s, _ in res] == [1, -1, 1, -1, 1, -1]
    for (_, d), a, b in zip(res, dy, dyb):
        assert d == pytest.approx(max(a, b), abs=5e-12)


@pytest.mark.parametrize("slow_strobe", [2, 3])
def test_worst_of_each_sign_in_both_orders(slow_strobe):
    fast, slow = 1.0e-9, 2.4e-9
    dy = [slow if k == slow_strobe else fast for k in range(6)]
    pos, neg = post.worst_by_sign(post.decisions(*record(dy, dy), VDD))
    if slow_strobe % 2 == 0:
        assert (pos, neg) == pytest.approx((slow, fast), abs=5e-12)
    else:
        assert (pos, neg) == pytest.approx((fast, slow), abs=5e-12)
    assert post.worst_by_sign([(1, 3e-9), (-1, 1e-9), (1, 2e-9)]) == (3e-9, 1e-9)
    assert post.worst_by_sign([(1, 2e-9), (-1, 1e-9), (1, 3e-9)]) == (3e-9, 1e-9)


def test_one_sign_only_fails():
    with pytest.raises(MeasError):
        post.worst_by_sign([(1, 1e-9), (1, 2e-9)])


def test_wrong_way_or_missing_decision_fails():
    t, lat, y, yb, over = record([1e-9] * 6, [1e-9] * 6)
    with pytest.raises(MeasError):
        post.decisions(t, lat, y, yb, -over, VDD)  # the overdrive's sign swapped
    with pytest.raises(MeasError):
        post.decisions(t, lat, np.zeros_like(y), np.full_like(yb, VDD), over, VDD)
    late = record([1e-9] * 6, [1e-9, 0.6e-6, 1e-9, 1e-9, 1e-9, 1e-9])  # YB after LAT has fallen
    with pytest.raises(MeasError):
        post.decisions(*late, VDD)


def test_wrong_overdrive_fails():
    t, lat, y, yb, over = record([1e-9] * 6, [1e-9] * 6)
    with pytest.raises(MeasError):
        post.decisions(t, lat, y, yb, 2 * over, VDD)


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    t, lat, y, yb, over = record([1.2e-9] * 6, [1.4e-9] * 6)
    np.savetxt(tmp_path / "comparator_decide.dat", np.column_stack([t, lat, t, y, t, yb, t, over]))
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stderr
    figures = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert float(figures["decide_ns"]) == pytest.approx(1.4, abs=0.001)


def test_script_fails_on_missing_or_garbled(tmp_path):
    assert run_post(tmp_path).returncode == 1
    (tmp_path / "comparator_decide.dat").write_text("0 0 0 0 0 0 0 x\n1e-9 1.8 1e-9 0 1e-9 0 1e-9 0\n")
    assert run_post(tmp_path).returncode == 1
    (tmp_path / "comparator_decide.dat").write_text("0 0 0 0\n1e-9 1.8 1e-9 0\n")
    assert run_post(tmp_path).returncode == 1
