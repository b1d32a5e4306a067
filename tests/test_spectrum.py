import math

import numpy as np
import pytest

from meas import MeasError, spectrum

FS, BW, N = 1e6, 2e3, 65536


def tone(amp, bin_, n=N):
    return amp * np.sin(2 * np.pi * bin_ * np.arange(n) / n + 0.3)


def test_coherent_frequency_is_the_nearest_bin():
    f = spectrum.coherent_frequency(500, FS, N)
    assert f == pytest.approx(33 * FS / N)
    assert spectrum.coherent_frequency(1e-3, FS, N) == pytest.approx(FS / N)


def test_sine_in_white_noise():
    # 0.5 / (1e-4 * 2 * 2 kHz / 1 MHz) = 60.97 dB, plus 0.27 dB for the 8 bins left out of the band
    x = tone(1.0, 33) + 0.01 * np.random.default_rng(3).standard_normal(N)
    assert spectrum.sndr_db(x, FS, 33 * FS / N, BW) == pytest.approx(61.24, abs=0.4)


def test_noise_scales_with_its_power():
    noise = np.random.default_rng(4).standard_normal(N)
    quiet = spectrum.sndr_db(tone(1.0, 33) + 0.01 * noise, FS, 33 * FS / N, BW)
    loud = spectrum.sndr_db(tone(1.0, 33) + 0.02 * noise, FS, 33 * FS / N, BW)
    assert quiet - loud == pytest.approx(6.02, abs=0.05)


def test_harmonic_in_band_counts_and_one_beyond_it_does_not():
    base = tone(1.0, 33) + 1e-4 * np.random.default_rng(5).standard_normal(N)
    with_second = base + tone(0.01, 66)
    # 0.5 / 5e-5 = 40 dB
    assert spectrum.sndr_db(with_second, FS, 33 * FS / N, BW) == pytest.approx(40.0, abs=0.1)
    beyond = base + tone(0.01, 200)
    assert spectrum.sndr_db(beyond, FS, 33 * FS / N, BW) > 90


def test_dc_does_not_count():
    x = tone(1.0, 33) + 0.3 + 0.01 * np.random.default_rng(3).standard_normal(N)
    assert spectrum.sndr_db(x, FS, 33 * FS / N, BW) == pytest.approx(61.24, abs=0.4)


def test_bitstream_reads_as_plus_minus_one():
    bits = (tone(1.0, 33) > 0).astype(int)
    square = 2.0 * bits - 1
    assert spectrum.bitstream_sndr_db(bits, FS, 33 * FS / N, BW) == pytest.approx(
        spectrum.sndr_db(square, FS, 33 * FS / N, BW))


@pytest.mark.parametrize("bad", [np.array([]), np.full(N, np.nan), np.zeros((2, N))])
def test_garbled_samples_raise(bad):
    with pytest.raises(MeasError):
        spectrum.sndr_db(bad, FS, 33 * FS / N, BW)


def test_off_bin_tone_and_tone_outside_band_raise():
    x = tone(1.0, 33)
    with pytest.raises(MeasError):
        spectrum.sndr_db(x, FS, 500.0, BW)
    with pytest.raises(MeasError):
        spectrum.sndr_db(x, FS, 200 * FS / N, BW)
    with pytest.raises(MeasError):
        spectrum.sndr_db(x, FS, 2 * FS / N, BW)


def test_bitstream_with_other_values_raises():
    with pytest.raises(MeasError):
        spectrum.bitstream_sndr_db(np.full(N, 2), FS, 33 * FS / N, BW)
    with pytest.raises(MeasError):
        spectrum.bitstream_sndr_db([], FS, 33 * FS / N, BW)


AMPS = [-80, -70, -60, -50, -40, -30, -20, -10, -3, -1]


def curve(dr, peak_at=-6):
    return [a + dr if a <= -20 else min(a + dr, dr + peak_at) - (5 if a > -3 else 0) for a in AMPS]


def test_dynamic_range_from_the_slope_one_line():
    assert spectrum.dynamic_range_db(AMPS, curve(75.0)) == pytest.approx(75.0)
    assert spectrum.dynamic_range_db(AMPS[::-1], curve(75.0)[::-1]) == pytest.approx(75.0)
    assert spectrum.dynamic_range_db(AMPS, curve(68.0)) == pytest.approx(68.0)


def test_dynamic_range_averages_the_low_points():
    s = curve(75.0)
    s[0] += 2
    s[1] -= 1
    assert spectrum.dynamic_range_db(AMPS, s) == pytest.approx(75.0 + 1 / 6)


def test_dynamic_range_needs_low_points_of_slope_one():
    with pytest.raises(MeasError):
        spectrum.dynamic_range_db([-20, -10, -3], [55, 65, 70])
    with pytest.raises(MeasError):
        spectrum.dynamic_range_db(AMPS, [40.0] * len(AMPS))
    with pytest.raises(MeasError):
        spectrum.dynamic_range_db(AMPS, curve(75.0)[:-1])
    with pytest.raises(MeasError):
        spectrum.dynamic_range_db([3] + AMPS[1:], curve(75.0))
    with pytest.raises(MeasError):
        spectrum.dynamic_range_db(AMPS, [math.nan] + curve(75.0)[1:])
