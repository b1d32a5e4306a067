"""Tests of meas/trimstep.py and benches/trim_step_post.py on synthetic integrator records."""
import os
import subprocess
import sys

import numpy as np
import pytest

from meas import MeasError
from meas import trimstep

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "trim_step_post.py")
IDEAL = np.array([10.0, 20.0, 40.0, 80.0, 160.0])

# unequal swings, so a code normalised by the other sign's swing is caught
VREF, VCM, VSS = 1.3, 0.6, 0.05


def code_charge(code, pos, neg):
    """Charge of a code in C, from bit values in fF."""
    bits = [(abs(code) >> k) & 1 for k in range(5)]
    if code >= 0:
        return np.dot(bits, pos) * 1e-15 * (VREF - VCM)
    return -np.dot(bits, neg) * 1e-15 * (VCM - VSS)


def record(pos, neg, codes=trimstep.CODES, cycles=None, injection=0.2e-15):
    """qa, qb, vref, vcm, vss against time, as the deck writes them.

    Each cycle moves q in P1 (not counted), by the injection common to every code in the non-overlap,
    by the code's charge in P2, and again after P2 (not counted).
    """
    codes = [0] * trimstep.WARMUP + list(codes)
    cycles = cycles or len(codes)
    t = np.linspace(0, cycles * trimstep.PERIOD, cycles * 2000 + 1)
    qa = np.zeros_like(t)
    for n in range(cycles):
        c = codes[n] if n < len(codes) else 0
        q = code_charge(c, pos, neg)
        start = n * trimstep.PERIOD
        qa -= np.where(t > start + 10e-9, 0.7 * q + 1e-15, 0)
        qa += np.where(t > start + 495e-9, injection, 0)
        qa += np.where(t > start + 600e-9, q, 0)
        qa += np.where(t > start + 992e-9, 0.1 * q + 3e-16, 0)
    drift = 1e-9 * t
    return t, qa + drift, drift, np.full_like(t, VREF), np.full_like(t, VCM), np.full_like(t, VSS)


def write(path, t, *vectors):
    cols = []
    for v in vectors:
        cols += [t, v]
    np.savetxt(path, np.column_stack(cols), fmt="%.12e")


def values(pos, neg):
    t, qa, qb, vref, vcm, vss = record(pos, neg)
    caps, zero = trimstep.code_caps(t, qa - qb, vref, vcm, vss)
    return caps, zero


def test_bits_known_in_both_signs():
    pos = IDEAL * np.array([1.0, 1.01, 0.99, 1.02, 0.98])
    neg = IDEAL * np.array([1.03, 0.97, 1.0, 1.01, 0.995])
    caps, zero = values(pos, neg)
    p, n = trimstep.bit_values(trimstep.CODES, caps)
    assert p == pytest.approx(pos, abs=1e-6)
    assert n == pytest.approx(neg, abs=1e-6)
    assert zero == pytest.approx(0.2 / (VREF - VCM), abs=1e-6)
    assert caps[-1] == pytest.approx(0.0, abs=1e-6)
    full = trimstep.CODES.index(31), trimstep.CODES.index(-31)
    assert caps[full[0]] == pytest.approx(pos.sum(), abs=1e-6)
    assert caps[full[1]] == pytest.approx(-neg.sum(), abs=1e-6)


def test_ideal_array_has_no_dnl():
    worst, _ = trimstep.dnl(IDEAL, IDEAL)
    assert trimstep.mean_step(IDEAL, IDEAL) == pytest.approx(10.0)
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_major_carry_known_answers_both_signs():
    big = IDEAL.copy()
    big[4] = 170.0
    worst, low = trimstep.dnl(big, IDEAL)
    assert trimstep.mean_step(big, IDEAL) == pytest.approx(630 / 62)
    assert (worst, low) == (pytest.approx(20 - 630 / 62), 15)

    small = IDEAL.copy()
    small[4] = 150.0
    worst, low = trimstep.dnl(IDEAL, small)
    assert (worst, low) == (pytest.approx(0 - 610 / 62), -16)


def test_departures_cover_every_step_to_both_ends():
    pos, neg = IDEAL.copy(), IDEAL.copy()
    pos[0], neg[0] = 12.0, 9.0
    lows, steps = trimstep.departures(pos, neg)
    mean = (312 + 309) / 62
    assert list(lows) == list(range(-31, 31))
    assert steps[0] == pytest.approx(9.0 - mean)     # -31 -> -30
    assert steps[31] == pytest.approx(12.0 - mean)   # 0 -> 1
    assert steps[-1] == pytest.approx(12.0 - mean)   # 30 -> 31
    assert steps.sum() == pytest.approx(0.0, abs=1e-9)


def test_code_value_superposes_with_sign():
    pos = np.array([11.0, 20.0, 40.0, 80.0, 160.0])
    neg = np.array([9.0, 20.0, 40.0, 80.0, 160.0])
    assert trimstep.code_value(5, pos, neg) == pytest.approx(51.0)
    assert trimstep.code_value(-5, pos, neg) == pytest.approx(-49.0)
    assert trimstep.code_value(0, pos, neg) == 0.0
    with pytest.raises(MeasError):
        trimstep.code_value(32, pos, neg)


@pytest.mark.parametrize("a, b, k, want", [
    (2.0, -5.0, 1, -5.0), (-5.0, 2.0, 0, -5.0), (5.0, -2.0, 0, 5.0), (-2.0, 5.0, 1, 5.0)])
def test_signed_worst_in_both_orders(a, b, k, want):
    assert trimstep.signed_worst([a, b]) == (k, want)


def test_dnl_worst_of_two_errors_in_both_orders():
    pos, neg = IDEAL.copy(), IDEAL.copy()
    pos[4], neg[4] = 175.0, 140.0
    worst, low = trimstep.dnl(pos, neg)
    assert (worst, low) == (pytest.approx(-10 - 615 / 62), -16)
    worst, low = trimstep.dnl(neg, pos)
    assert (worst, low) == (pytest.approx(-10 - 615 / 62), 15)
    pos[4], neg[4] = 185.0, 155.0
    worst, low = trimstep.dnl(pos, neg)
    assert (worst, low) == (pytest.approx(35 - 640 / 62), 15)
    worst, low = trimstep.dnl(neg, pos)
    assert (worst, low) == (pytest.approx(35 - 640 / 62), -16)


def test_missing_or_garbled_input_raises(tmp_path):
    t, qa, qb, vref, vcm, vss = record(IDEAL, IDEAL)
    with pytest.raises(MeasError):
        trimstep.read_run(str(tmp_path / "none.dat"))
    bad = tmp_path / "four.dat"
    write(bad, t, qa, qb, vref, vcm)
    with pytest.raises(MeasError):
        trimstep.read_run(str(bad))
    nan = qa.copy()
    nan[100] = np.nan
    write(tmp_path / "nan.dat", t, nan, qb, vref, vcm, vss)
    with pytest.raises(MeasError):
        trimstep.read_run(str(tmp_path / "nan.dat"))
    short = t < 10e-6
    with pytest.raises(MeasError):
        trimstep.code_caps(t[short], (qa - qb)[short], vref[short], vcm[short], vss[short])
    with pytest.raises(MeasError):
        trimstep.code_caps(t[::-1], qa - qb, vref, vcm, vss)
    with pytest.raises(MeasError):
        trimstep.code_caps(t, qa - qb, vcm, vref, vss)
    with pytest.raises(MeasError):
        trimstep.code_caps(t, qa - qb, vref, vcm, vss, codes=(1, 0))
    codes = [c for c in trimstep.CODES if c != -4]
    with pytest.raises(MeasError):
        trimstep.bit_values(codes, np.ones(len(codes)))
    with pytest.raises(MeasError):
        trimstep.bit_values(trimstep.CODES, [np.nan] * len(trimstep.CODES))


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True, cwd=ROOT)


def test_post_prints_figures_and_fails_without_record(tmp_path):
    pos = IDEAL.copy()
    pos[4] = 165.0
    write(tmp_path / "trim_step.dat", *record(pos, IDEAL))
    out = run_post(tmp_path)
    assert out.returncode == 0, out.stderr
    figures = dict(line.split(" = ") for line in out.stdout.splitlines())
    assert float(figures["bit4_pos_ff"]) == pytest.approx(165.0, abs=1e-3)
    assert float(figures["bit3_neg_ff"]) == pytest.approx(80.0, abs=1e-3)
    assert float(figures["mean_step_ff"]) == pytest.approx(625 / 62, abs=1e-3)
    assert float(figures["dnl_ff"]) == pytest.approx(15 - 625 / 62, abs=1e-3)
    assert int(figures["dnl_from_code"]) == 15
    assert float(figures["superposition_ff"]) == pytest.approx(0.0, abs=1e-3)

    os.remove(tmp_path / "trim_step.dat")
    out = run_post(tmp_path)
    assert out.returncode != 0
    assert "dnl_ff" not in out.stdout
