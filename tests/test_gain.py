"""Tests of meas/gain.py, the reference of the sensitivity trim's gain stage."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas import MeasError, gain  # noqa: E402


# known answers
def test_unity_code_passes_the_word():
    for word in (0, 1, -1, 12345, -12345, gain.HIGH, gain.LOW):
        assert gain.apply(word, 0) == word


def test_scale_and_sign():
    assert gain.apply(100000, 256) == 125000
    assert gain.apply(-100000, 256) == -125000
    assert gain.apply(100000, -256) == 75000
    assert gain.apply(-100000, -256) == -75000
    assert gain.apply(1000000, 102) == 1099609


def test_rounds_to_nearest_not_down():
    # 1000 x 1.09765625 = 1097.656, -1000 x 0.90234375 = -902.34
    assert gain.apply(1000, 100) == 1098
    assert gain.apply(-1000, 100) == -1098
    assert gain.apply(1000, -100) == 902
    assert gain.apply(-1000, -100) == -902


def test_ties_go_away_from_zero():
    assert gain.apply(2, 256) == 3
    assert gain.apply(-2, 256) == -3
    assert gain.apply(1, -512) == 1
    assert gain.apply(-1, -512) == -1
    assert gain.apply(3, -512) == 2
    assert gain.apply(-3, -512) == -2
    assert gain.apply(gain.HIGH, -512) == 1048576


def test_ends_of_the_code():
    assert gain.apply(1000000, 511) == 1499023
    assert gain.apply(-1000000, 511) == -1499023
    assert gain.apply(1000000, -512) == 500000
    assert gain.apply(-1000001, -512) == -500001
    assert gain.apply(1, 511) == 1
    assert gain.apply(-1, 511) == -1


def test_saturates_at_both_limits():
    assert gain.apply(1953125, 511) == gain.HIGH == 2097151
    assert gain.apply(-1953125, 511) == gain.LOW == -2097152
    assert gain.apply(gain.HIGH, 511) == gain.HIGH
    assert gain.apply(gain.LOW, 511) == gain.LOW
    assert gain.apply(1399011, 511) == 2097150
    assert gain.apply(1399012, 511) == gain.HIGH
    assert gain.apply(-1399012, 511) == gain.LOW
    assert gain.apply(-1399013, 511) == gain.LOW


def test_numpy_integers_are_taken():
    assert gain.apply(np.int64(-1000), np.int16(100)) == -1098


# garbled input
@pytest.mark.parametrize("word, code", [
    (1.0, 0), (1000, 1.5), ("1000", 0), (1000, None), (True, 0), (1000, False), (float("nan"), 0),
    (gain.HIGH + 1, 0), (gain.LOW - 1, 0), (1000, 512), (1000, -513), (1000, 1023),
])
def test_garbled_input_raises(word, code):
    with pytest.raises(MeasError):
        gain.apply(word, code)


# bench vectors
def test_vectors_hold_the_known_pairs_and_a_fixed_draw():
    rows = gain.vectors(200)
    assert len(rows) == len(gain.KNOWN) + 200
    assert rows == gain.vectors(200)
    assert all(expected == gain.apply(w, c) for w, c, expected in rows)
    codes = {c for _, c, _ in rows}
    assert {gain.CODE_LOW, gain.CODE_HIGH, 0} <= codes
    assert any(expected == gain.HIGH for *_, expected in rows)
    assert any(expected == gain.LOW for *_, expected in rows)
    assert any(w < 0 for w, _, _ in rows[len(gain.KNOWN):])
    with pytest.raises(MeasError):
        gain.vectors(-1)
