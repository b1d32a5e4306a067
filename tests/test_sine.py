import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import sine  # noqa: E402
from meas import MeasError  # noqa: E402
from model import loop  # noqa: E402


def record(first, n, amp=sine.AMP_PF, offset=0.0):
    """Ideal-loop bits of a segment whose bit 0 is bit `first` of the one-run record."""
    t = sine.modulator.T_FIRST + (np.arange(n) + first) * sine.modulator.PERIOD
    dc = offset + amp * np.sin(2 * np.pi * sine.FREQ * (t - sine.TPH))
    return loop.simulate(loop.Params.ideal(), dc, nbits=n, noise=False)


SPLIT = (364, 364, 362)  # the bench's record cut in three, for the fit's bookkeeping of segments


def segments(spans=sine.SPANS, **kw):
    starts = [sum(spans[:j]) for j in range(len(spans))]
    return [(f, s, record(f, sine.LEAD + s, **kw)) for f, s in zip(starts, spans)]


def test_record_covers_half_a_period_and_fits_one_chain():
    assert sine.starts() == [0]
    assert sum(sine.SPANS) * sine.modulator.PERIOD >= 0.5 / sine.FREQ
    assert sine.LEAD + sum(sine.SPANS) + 6 <= 1200


def test_ideal_loop_reads_the_sine():
    off, amp, res = sine.fit(segments())
    assert amp == pytest.approx(0.25, abs=0.001)
    assert off == pytest.approx(0.0, abs=0.001)
    assert res < 0.002


def test_offset_and_amplitude_follow_the_input():
    off, amp, _ = sine.fit(segments(amp=0.125, offset=-0.05))
    assert amp == pytest.approx(0.125, abs=0.001)
    assert off == pytest.approx(-0.05, abs=0.001)


def test_segment_order_does_not_matter():
    segs = segments(SPLIT)
    assert sine.fit(segs[::-1]) == pytest.approx(sine.fit(segs))


def test_a_segment_out_of_place_shows_as_error():
    segs = segments(SPLIT)
    first, span, bits = segs[1]
    wrong = segs[:1] + [(first, span, record(first + 200, sine.LEAD + span))] + segs[2:]
    assert sine.fit(wrong)[2] > 20 * sine.fit(segs)[2]


def test_short_or_missing_segments_fail():
    segs = segments(SPLIT)
    first, span, bits = segs[0]
    with pytest.raises(MeasError):
        sine.fit([(first, span, bits[: sine.LEAD + span - 1])] + segs[1:])
    with pytest.raises(MeasError):
        sine.fit([])
