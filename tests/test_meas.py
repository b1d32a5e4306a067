"""Short tests of the measurement code: known answers, both orders where a worst is picked, bad input."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from meas import MeasError
from meas import core
from meas import modulator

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


def test_loop_recovery_known_answer_and_order():
    from meas import modulator
    t = np.arange(0, 200e-6, 0.1e-6)
    t_ret = 20e-6
    v1 = np.where((t > t_ret) & (t < t_ret + 30e-6), 0.3, 0.05)
    v2 = np.where((t > t_ret) & (t < t_ret + 55e-6), 0.2, 0.05)
    # v2 leaves last: 55 cycles, whichever vector holds the later excursion
    assert modulator.loop_recovery(t, v1, v2, t_ret, 0.13) == pytest.approx(55, abs=0.2)
    assert modulator.loop_recovery(t, v2, v1, t_ret, 0.13) == pytest.approx(55, abs=0.2)
    # a negative side counts too; an excursion before the return does not
    v3 = np.where(t < t_ret, -0.5, np.where(t < t_ret + 10e-6, -0.2, 0.0))
    assert modulator.loop_recovery(t, v3, 0 * t, t_ret, 0.13) == pytest.approx(10, abs=0.2)
    assert modulator.loop_recovery(t, 0 * t, 0 * t, t_ret, 0.13) == 0.0


def test_loop_recovery_refuses_unrecovered_or_garbled():
    from meas import modulator
    t = np.arange(0, 200e-6, 0.1e-6)
    with pytest.raises(MeasError):   # still out at the end
        modulator.loop_recovery(t, 0 * t + 0.3, 0 * t, 20e-6, 0.13)
    with pytest.raises(MeasError):
        modulator.loop_recovery(t, np.r_[np.nan, 0 * t[1:]], 0 * t, 20e-6, 0.13)
    with pytest.raises(MeasError):
        modulator.loop_recovery(t[:10], 0 * t[:10], 0 * t[:10], 20e-6, 0.13)
    with pytest.raises(MeasError):
        modulator.loop_recovery(t, 0 * t[:-1], 0 * t, 20e-6, 0.13)


def test_held_difference(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    a = 0.6 + 0.002 * t / 1e-6
    b = np.full_like(t, 0.6)
    path = tmp_path / "az.dat"
    np.savetxt(path, np.column_stack([t, a, t, b]))
    assert modulator.held_difference(str(path), 0.5e-6) == pytest.approx(0.001, rel=1e-6)
    np.savetxt(path, np.column_stack([t, b, t, a]))
    assert modulator.held_difference(str(path), 0.5e-6) == pytest.approx(-0.001, rel=1e-6)
    with pytest.raises(MeasError):
        modulator.held_difference(str(path), 2e-6)
    with pytest.raises(MeasError):
        modulator.held_difference(str(tmp_path / "missing.dat"), 0.5e-6)
    path.write_text("0 0.6 0\n1e-6 garbled\n")
    with pytest.raises(MeasError):
        modulator.held_difference(str(path), 0.5e-6)


def test_noise_rms_white_and_autozero():
    f = np.logspace(0, 8, 4001)
    white = np.full_like(f, 1e-8)
    # plain white noise from 10 kHz: density x sqrt(bandwidth)
    assert core.noise_rms(f, white, 1e4) == pytest.approx(1e-8 * math.sqrt(1e8 - 1e4), rel=1e-3)
    # the autozero's weight averages 2 below fs: 1e6 Hz counts twice
    expected = 1e-8 * math.sqrt(2 * (1e6 - 1) + (1e8 - 1e6))
    assert core.noise_rms(f, white, 1.0, fs=1e6) == pytest.approx(expected, rel=2e-3)


def test_noise_rms_flicker_removed():
    f = np.logspace(0, 8, 4001)
    flicker = 1e-6 / np.sqrt(f)
    plain = core.noise_rms(f, flicker, 1.0)
    weighted = core.noise_rms(f, flicker, 1.0, fs=1e6)
    assert plain == pytest.approx(1e-6 * math.sqrt(math.log(1e8)), rel=1e-3)
    assert weighted < 0.75 * plain


def test_noise_rms_bad_input():
    f = np.logspace(0, 8, 101)
    d = np.full_like(f, 1e-8)
    with pytest.raises(MeasError):
        core.noise_rms(f[::-1], d, 1.0)
    with pytest.raises(MeasError):
        core.noise_rms(f, -d, 1.0)
    with pytest.raises(MeasError):
        core.noise_rms(f, d, 1e9)
    with pytest.raises(MeasError):
        core.noise_rms(f, d[:-1], 1.0)
    bad = d.copy()
    bad[5] = np.nan
    with pytest.raises(MeasError):
        core.noise_rms(f, bad, 1.0)


def test_noise_rms_band_limits():
    f = np.logspace(0, 8, 4001)
    white = np.full_like(f, 1e-8)
    assert core.noise_rms(f, white, 1.0, f_hi=2e3) == pytest.approx(1e-8 * math.sqrt(2e3 - 1), rel=1e-3)
    # in the band the autozero's weight is ~(2 pi f / fs)^2: white noise below 2 kHz almost vanishes
    assert core.noise_rms(f, white, 1.0, fs=1e6, f_hi=2e3) < 0.01 * core.noise_rms(f, white, 1.0, f_hi=2e3)
    with pytest.raises(MeasError):
        core.noise_rms(f, white, 1e3, f_hi=1e2)
    with pytest.raises(MeasError):
        core.noise_rms(f, white, 1.0, f_hi=1e9)


def latch_wave(apart_at_close, vdd=1.8, cycles=4):
    """WIN high from 0.2 to 0.3 us of each 1 us cycle; OA - OB at each close as given (volts)."""
    t = np.linspace(0, cycles * 1e-6, cycles * 2000 + 1)
    phase = (t % 1e-6) / 1e-6
    win = np.where((phase > 0.2) & (phase < 0.3), vdd, 0.0)
    oa = np.zeros_like(t)
    for k, d in enumerate(apart_at_close):
        oa = np.where((t >= k * 1e-6) & (t < (k + 1) * 1e-6), d, oa)
    return t, oa, np.zeros_like(t), win


def test_undecided_cycles_known_answer_both_signs():
    from meas import modulator
    t, oa, ob, win = latch_wave([1.8, -1.8, 0.3, -1.7])
    assert modulator.undecided_cycles(t, oa, ob, win, 1.8) == (4, 1)
    t, oa, ob, win = latch_wave([0.3, -0.2, 1.8, 1.8])
    assert modulator.undecided_cycles(t, ob, oa, win, 1.8) == (4, 2)


def test_undecided_cycles_refuses_bad_records():
    from meas import modulator
    t, oa, ob, win = latch_wave([1.8, 1.8])
    with pytest.raises(MeasError):
        modulator.undecided_cycles(t, oa, ob, np.zeros_like(t), 1.8)
    with pytest.raises(MeasError):
        modulator.undecided_cycles(t[:-1], oa, ob, win, 1.8)
    oa[5] = np.nan
    with pytest.raises(MeasError):
        modulator.undecided_cycles(t, oa, ob, win, 1.8)


def test_changes_outside_the_window_known_answer_and_refusals():
    from meas import modulator
    t = np.linspace(0, 4e-6, 8001)
    phase = (t % 1e-6) / 1e-6
    win = np.where((phase > 0.2) & (phase < 0.3), 1.8, 0.0)
    # Y moves at 0.25 us (inside), at 1.25 us (inside) and at 2.6 us (outside)
    y = np.where(t > 0.25e-6, 1.8, 0.0)
    y = np.where(t > 1.25e-6, 0.0, y)
    y = np.where(t > 2.6e-6, 1.8, y)
    assert modulator.changes_outside(t, y, win, 1.8) == 1
    assert modulator.changes_outside(t, 1.8 - y, win, 1.8) == 1
    assert modulator.changes_outside(t, np.where(t > 0.25e-6, 1.8, 0.0), win, 1.8) == 0
    with pytest.raises(MeasError):
        modulator.changes_outside(t[:-1], y, win, 1.8)
    y[3] = np.inf
    with pytest.raises(MeasError):
        modulator.changes_outside(t, y, win, 1.8)


def _sense_record(path, v, t_end=2e-6, n=201):
    t = np.linspace(0, t_end, n)
    cols = []
    for level in v:
        cols += [t, np.full_like(t, level) if np.isscalar(level) else level(t)]
    np.savetxt(path, np.column_stack(cols))


def test_carried_charge_known_answer(tmp_path):
    from meas import modulator
    path = tmp_path / "sense.dat"
    _sense_record(path, (1.2, 0.0, 1.2, 0.0, 0.6))
    q = modulator.carried_charge_fc(path, 0.21, [0.5e-6, 1.5e-6])
    assert q == pytest.approx([126.0, 126.0], rel=1e-9)


def test_carried_charge_sides_and_sign(tmp_path):
    from meas import modulator
    path = tmp_path / "sense.dat"
    # E1 alone 0.1 V higher: +0.1 V x 2.0525 pF onto SA
    _sense_record(path, (1.3, 0.0, 1.2, 0.0, 0.6))
    high_e1 = modulator.carried_charge_fc(path, 0.21, [1e-6])[0]
    _sense_record(path, (1.2, 0.0, 1.3, 0.0, 0.6))
    high_e3 = modulator.carried_charge_fc(path, 0.21, [1e-6])[0]
    assert high_e1 - 126.0 == pytest.approx(205.25, rel=1e-6)
    assert high_e3 - 126.0 == pytest.approx(-194.75, rel=1e-6)
    # the mass's own potential cancels between SA and SB
    _sense_record(path, (1.2, 0.0, 1.2, 0.0, 0.61))
    assert modulator.carried_charge_fc(path, 0.21, [1e-6])[0] == pytest.approx(126.0, rel=1e-9)


def test_carried_charge_interpolates_in_time(tmp_path):
    from meas import modulator
    path = tmp_path / "sense.dat"
    _sense_record(path, (lambda t: 1.2 + 0.1 * t / 2e-6, 0.0, 1.2, 0.0, 0.6))
    q = modulator.carried_charge_fc(path, 0.0, [0.0, 1e-6, 2e-6])
    # balanced sensor: 2 pF x (V1 - 1.2 V)
    assert q == pytest.approx([0.0, 100.0, 200.0], abs=1e-9)


def test_carried_charge_fails_on_bad_records(tmp_path):
    from meas import modulator
    path = tmp_path / "sense.dat"
    _sense_record(path, (1.2, 0.0, 1.2, 0.0))
    with pytest.raises(MeasError):
        modulator.carried_charge_fc(path, 0.21, [1e-6])
    _sense_record(path, (1.2, 0.0, 1.2, 0.0, 0.6))
    with pytest.raises(MeasError):
        modulator.carried_charge_fc(path, 0.21, [3e-6])
    path.write_text("garbled line\n")
    with pytest.raises(MeasError):
        modulator.carried_charge_fc(path, 0.21, [1e-6])
    with pytest.raises(MeasError):
        modulator.carried_charge_fc(tmp_path / "missing.dat", 0.21, [1e-6])


def _pull_record(path, near, far, cycles=4, period=1e-6, high_s=0.345e-6):
    # one point every 1 ns; the given pair carries 0.6 V for the first high_s of each cycle
    t = np.arange(0, cycles * period + 1e-12, 1e-9)
    on = ((t % period) < high_s).astype(float) * 0.6
    v = {k: np.zeros_like(t) for k in (1, 2, 3, 4)}
    for k in near:
        v[k] = on.copy()
    for k in far:
        v[k] = on.copy()
    cols = []
    for k in (1, 2, 3, 4):
        cols += [t, 0.6 + (v[k] if k in (1, 3) else -v[k])]
    cols += [t, np.full_like(t, 0.6)]
    np.savetxt(path, np.column_stack(cols))


def test_pull_duty_known_answer_and_sides(tmp_path):
    path = tmp_path / "pull.dat"
    _pull_record(path, (1, 4), ())
    assert modulator.pull_duty(path, 0.6, [0.0, 1e-6]) == pytest.approx([0.345, 0.345], abs=2e-3)
    _pull_record(path, (2, 3), ())
    assert modulator.pull_duty(path, 0.6, [1e-6]) == pytest.approx([-0.345], abs=2e-3)
    # one electrode on each side: the pulls cancel
    _pull_record(path, (1, 2), ())
    assert modulator.pull_duty(path, 0.6, [1e-6]) == pytest.approx([0.0], abs=1e-9)
    _pull_record(path, (1, 4), (), high_s=0.2e-6)
    assert modulator.pull_duty(path, 0.6, [2e-6]) == pytest.approx([0.2], abs=2e-3)


def test_pull_duty_fails_on_bad_records(tmp_path):
    path = tmp_path / "pull.dat"
    _pull_record(path, (1, 4), ())
    with pytest.raises(MeasError):
        modulator.pull_duty(path, 0.6, [3.5e-6])
    with pytest.raises(MeasError):
        modulator.pull_duty(path, 0.0, [1e-6])
    path.write_text("1 2 3\n")
    with pytest.raises(MeasError):
        modulator.pull_duty(path, 0.6, [1e-6])
