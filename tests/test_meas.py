"""Short tests of the measurement code: known answers, both orders where a worst is picked, bad input."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from meas import MeasError
from meas import core

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_sinc2_weights_are_a_triangle_summing_to_one():
    w = core.sinc2_weights(4)
    assert np.allclose(w * 20, [1, 2, 3, 4, 4, 3, 2, 1])


def test_sinc2_mean_known_density():
    bits = np.array([1, 1, 1, 0] * 200)  # density 3/4
    assert core.sinc2_mean(bits, 128) == pytest.approx(0.75, abs=0.004)
    # the window takes the LAST 2n bits: a stream that was 0 early and 1 late reads 1
    assert core.sinc2_mean(np.r_[np.zeros(300, int), np.ones(256, int)], 128) == 1.0


def test_sinc2_mean_refuses_short_or_garbled():
    with pytest.raises(MeasError):
        core.sinc2_mean(np.ones(255, int), 128)
    with pytest.raises(MeasError):
        core.sinc2_mean(np.r_[np.ones(255, int), [2]], 128)


def test_mean_to_pf_sign_and_scale():
    assert core.mean_to_pf(0.75) == pytest.approx(0.25)   # rises with density
    assert core.mean_to_pf(0.25) == pytest.approx(-0.25)
    with pytest.raises(MeasError):
        core.mean_to_pf(1.2)


def test_static_line_known_gain_and_inl_in_any_order():
    x = [-0.25, 0.0, 0.25]
    y = [-0.25 * 0.9 + 0.01, 0.01 + 0.002, 0.25 * 0.9 + 0.01]  # gain 0.9, middle 2 fF above the line
    g, inl = core.static_line(x, y)
    assert g == pytest.approx(0.9)
    assert inl == pytest.approx(100 * 0.002 / 0.5)
    g2, inl2 = core.static_line(x[::-1], y[::-1])
    assert (g2, inl2) == pytest.approx((g, inl))


def test_static_line_refuses_inverted_or_bad():
    with pytest.raises(MeasError):
        core.static_line([-0.25, 0, 0.25], [0.25, 0, -0.25])
    with pytest.raises(MeasError):
        core.static_line([-0.25, 0], [0, 0])
    with pytest.raises(MeasError):
        core.static_line([-0.25, 0, 0.25], [0, float("nan"), 0.1])


def test_sine_fit_known_amplitude_and_residual():
    t = np.arange(0, 2e-3, 1 / 8000)
    y = 0.1 + 0.25 * np.sin(2 * np.pi * 500 * t + 0.3) + 0.01 * np.where(np.arange(t.size) % 2, 1, -1)
    off, amp, ph, res = core.sine_fit(t, y, 500)
    assert off == pytest.approx(0.1, abs=1e-6)
    assert amp == pytest.approx(0.25, rel=1e-6)
    assert res == pytest.approx(0.01, rel=1e-3)
    with pytest.raises(MeasError):
        core.sine_fit(t[:4], y[:4], 500)
    with pytest.raises(MeasError):
        core.sine_fit(t[:7], y[:7], 500)  # less than half a period
    # half a period, from -A to +A, still gives the known amplitude and residual
    th = np.arange(-0.5e-3, 0.5e-3, 1 / 40000)
    yh = 0.25 * np.sin(2 * np.pi * 500 * th) + 0.01 * np.where(np.arange(th.size) % 2, 1, -1)
    off, amp, ph, res = core.sine_fit(th, yh, 500)
    assert amp == pytest.approx(0.25, rel=5e-3)
    assert res == pytest.approx(0.01, rel=5e-2)


def _one_pole_two_pole(a0=1000.0, p1=1e3, p2=1e6):
    f = np.logspace(0, 9, 2000)
    s = 1j * f
    t = a0 / ((1 + s / p1) * (1 + s / p2))
    return f, t


def test_phase_margin_known_answer():
    # a0 = 1000, poles at 1 kHz and 1 MHz: unity near 786 kHz; PM = 180 - atan(fu/1k) - atan(fu/1M)
    f, t = _one_pole_two_pole()
    pm, fu, a0 = core.phase_margin(f, t.real, t.imag)
    mag = lambda x: 1000 / abs((1 + 1j * x / 1e3) * (1 + 1j * x / 1e6))
    assert mag(fu) == pytest.approx(1.0, rel=1e-3)
    expect = 180 - math.degrees(math.atan(fu / 1e3)) - math.degrees(math.atan(fu / 1e6))
    assert pm == pytest.approx(expect, abs=0.2)
    assert a0 == pytest.approx(60.0, abs=0.01)


def test_phase_margin_refuses_swapped_sign_and_no_crossing():
    f, t = _one_pole_two_pole()
    with pytest.raises(MeasError):
        core.phase_margin(f, -t.real, -t.imag)
    with pytest.raises(MeasError):
        core.phase_margin(f[:100], t.real[:100], t.imag[:100])


def test_worst_picks_in_both_orders():
    assert core.worst([61.0, 55.0], "min") == 55.0
    assert core.worst([55.0, 61.0], "min") == 55.0
    assert core.worst([3.0, 7.0], "max") == 7.0
    assert core.worst([7.0, 3.0], "max") == 7.0
    with pytest.raises(MeasError):
        core.worst([], "min")


def test_rss_known_and_refuses_negative():
    assert core.rss({"a": 3.0, "b": 4.0}) == pytest.approx(5.0)
    with pytest.raises(MeasError):
        core.rss({"a": -1.0})
    with pytest.raises(MeasError):
        core.rss({})


def test_mean_current_known_and_window():
    t = np.linspace(0, 1e-3, 1001)
    i = np.where(t < 0.5e-3, 100e-6, 300e-6)
    assert core.mean_current(t, i, 0.5e-3, 1e-3) == pytest.approx(300e-6, rel=1e-3)
    assert core.mean_current(t, i, 0.0, 1e-3) == pytest.approx(200e-6, rel=1e-2)
    with pytest.raises(MeasError):
        core.mean_current(t, i, 0.5e-3, 2e-3)


def test_bits_from_wave_edges_and_undecided():
    period = 1e-6
    t = np.linspace(0, 10e-6, 10001)
    v = np.where((t % period) < 0.5e-6, 1.8, 0.0)  # high in the first half of each cycle
    assert list(core.bits_from_wave(t, v, 0.25e-6, period, 5, 1.8)) == [1] * 5
    assert list(core.bits_from_wave(t, v, 0.75e-6, period, 5, 1.8)) == [0] * 5
    with pytest.raises(MeasError):
        core.bits_from_wave(t, np.full_like(t, 0.9), 0.25e-6, period, 5, 1.8)
    with pytest.raises(MeasError):
        core.bits_from_wave(t, v, 0.25e-6, period, 50, 1.8)


def test_read_wrdata_and_loopgain_cli(tmp_path):
    f, t = _one_pole_two_pole()
    good = tmp_path / "lg.dat"
    np.savetxt(good, np.column_stack([f, t.real, f, t.imag]))
    x, (re, im) = core.read_wrdata(good, 2)
    assert np.allclose(re + 1j * im, t)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=ROOT)
    out = subprocess.run([sys.executable, "-m", "meas.loopgain", "pm_deg", "lg.dat"],
                         capture_output=True, text=True, env=env, cwd=ROOT)
    assert out.returncode == 0, out.stderr
    assert [l for l in out.stdout.splitlines() if l.startswith("pm_deg =")]
    garbled = tmp_path / "bad.dat"
    garbled.write_text("1 2 3\nfoo bar\n")
    out = subprocess.run([sys.executable, "-m", "meas.loopgain", "pm_deg", "bad.dat"],
                         capture_output=True, text=True, env=env, cwd=ROOT)
    assert out.returncode == 1 and "pm_deg =" not in out.stdout
    out = subprocess.run([sys.executable, "-m", "meas.loopgain", "pm_deg", "missing.dat"],
                         capture_output=True, text=True, env=env, cwd=ROOT)
    assert out.returncode == 1


def test_sinc3_decimate_known_dc_and_edge():
    bits = np.array([1, 1, 1, 0] * 1000)  # density 3/4 -> +0.5 in +-1 terms
    w = core.sinc3_decimate(bits, 125)
    assert np.allclose(w, 0.5, atol=0.02)
    assert w.size == bits.size // 125 - 2
    step = np.r_[np.zeros(1000, int), np.ones(1000, int)]
    w = core.sinc3_decimate(step, 100)
    assert w[0] == pytest.approx(-1.0) and w[-1] == pytest.approx(1.0)
    assert np.all(np.diff(w) >= -1e-12)  # a rising step reads rising, not falling
    with pytest.raises(MeasError):
        core.sinc3_decimate(np.ones(200, int), 125)
    with pytest.raises(MeasError):
        core.sinc3_decimate(np.r_[np.ones(500, int), [3]], 125)


def test_static_reading_window_sizes_and_short_stream():
    from meas import modulator
    bits = np.array([1, 1, 1, 0] * 100)  # density 3/4: +0.25 pF
    m, pf = modulator.static_reading(bits[:84], 32)
    assert (m, pf) == pytest.approx((0.75, 0.25), abs=0.02)
    # the window is the last 2n bits: a late step to all ones reads full scale with n = 32, not with 128
    step = np.r_[bits[:212], np.ones(64, int)]
    assert modulator.static_reading(step, 32)[1] == pytest.approx(0.5)
    assert modulator.static_reading(step)[1] < 0.45
    with pytest.raises(MeasError):
        modulator.static_reading(bits[:83], 32)


def test_trim_stand_in_reads_the_die_step():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import trim
    # a low-cap die: steps read 9.4 fF, so nominal 10 fF steps stop two short of the best code
    assert trim.secant_code(0.2444, 24, 0.2444 - 24 * 0.0094) == 26
    assert trim.secant_code(-0.2444, -24, -0.2444 + 24 * 0.0094) == -26
    # a high-cap die: 12.1 fF steps
    assert trim.secant_code(0.2100, 21, 0.2100 - 21 * 0.0121) == 17
    assert trim.secant_code(0.5, 31, 0.5 - 31 * 0.0121) == 31
    assert trim.secant_code(0.003, 0, 0.003) == 0


def test_trim_stand_in_refuses_a_dead_or_inverted_array():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import trim
    with pytest.raises(MeasError):
        trim.secant_code(0.21, 21, 0.21)            # no step at all
    with pytest.raises(MeasError):
        trim.secant_code(0.21, 21, 0.21 + 21 * 0.01)  # the array adds to the imbalance


def test_peak_swings_half_differential_after_the_start(tmp_path):
    from meas import modulator
    t = np.linspace(0, 40e-6, 401)
    ca = 0.6 + 0.05 * np.sin(2e5 * t)
    cb = 1.2 - ca                                # v1 = 0.1 V peak differential: 0.05 V a side
    o2p = np.where(t < 10e-6, 1.5, 0.6 + 0.02)   # a large early transient must be left out
    o2n = np.where(t < 10e-6, 0.0, 0.6 - 0.02)   # v2 = 0.04 V differential after 10 us
    path = tmp_path / "nodes.dat"
    np.savetxt(path, np.column_stack([t, ca, t, cb, t, o2p, t, o2n]))
    v1, v2 = modulator.peak_swings(str(path), 10e-6)
    assert v1 == pytest.approx(0.05, rel=0.01)
    assert v2 == pytest.approx(0.02)
    with pytest.raises(MeasError):
        modulator.peak_swings(str(path), 50e-6)
    np.savetxt(path, np.column_stack([t, ca, t, cb]))
    with pytest.raises(MeasError):
        modulator.peak_swings(str(path), 10e-6)
