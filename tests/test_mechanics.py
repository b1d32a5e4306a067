import pytest

from model import mechanics
from model.loop import ModelError

WINDOWS = {"p14_high_ns": 485.0, "force14_ns": 330.0, "precharge14_ns": 155.0,
           "p23_high_ns": 485.0, "force23_ns": 330.0, "precharge23_ns": 155.0}


def test_one_volt_across_c1_alone():
    # a pair at duty 0.5 pulls as one capacitor with the voltage held: x (g - x)^2 = eps A V^2 / (2 k)
    x = mechanics.rest(1.0, 0.5, 0.0)
    assert x == pytest.approx(52.75e-9, rel=2e-3)
    assert mechanics.imbalance_pf(x) == pytest.approx(0.2111, rel=2e-3)


def test_other_side_pulls_the_other_way():
    x = mechanics.rest(1.0, 0.0, 0.5)
    assert x == pytest.approx(-52.75e-9, rel=2e-3)
    assert mechanics.imbalance_pf(x) == pytest.approx(-0.2111, rel=2e-3)


def test_balanced_bias_leaves_the_mass_at_rest():
    assert mechanics.rest(0.6, 0.485, 0.485) == pytest.approx(0.0, abs=1e-15)


def test_softening_as_the_plan_states():
    assert mechanics.stiffness(0.6, 0.485, 0.155) == pytest.approx(0.2304, rel=1e-3)
    assert mechanics.stiffness(0.6, 0.5, 0.5) == pytest.approx(0.36, rel=1e-3)


def test_response_of_a_330_ns_window():
    plus, minus, half = mechanics.response(WINDOWS, 0.6)
    assert plus == pytest.approx(48.65, rel=2e-3)
    assert minus == pytest.approx(-48.65, rel=2e-3)
    assert half == pytest.approx(48.65, rel=2e-3)


def test_unequal_windows_in_both_orders():
    w = dict(WINDOWS, precharge23_ns=100.0)
    plus, minus, half = mechanics.response(w, 0.6)
    swapped = dict(WINDOWS, precharge14_ns=100.0)
    plus2, minus2, half2 = mechanics.response(swapped, 0.6)
    # a shorter late precharge leaves more net pull on the side it belongs to
    assert minus < -48.7 and plus == pytest.approx(48.65, rel=2e-3)
    assert plus2 > 48.7 and minus2 == pytest.approx(-48.65, rel=2e-3)
    assert half == pytest.approx(half2, rel=1e-9)


def test_reading_map_applies():
    _, _, half = mechanics.response(WINDOWS, 0.6, read=lambda dc: 0.9 * dc)
    assert half == pytest.approx(0.9 * 48.65, rel=2e-3)


@pytest.mark.parametrize("bad", [{"force14_ns": float("nan")}, {"precharge14_ns": 600.0}, {"precharge23_ns": -1.0}])
def test_garbled_windows_fail(bad):
    with pytest.raises(ModelError):
        mechanics.response(dict(WINDOWS, **bad), 0.6)


def test_missing_window_fails():
    w = dict(WINDOWS)
    del w["p23_high_ns"]
    with pytest.raises(ModelError):
        mechanics.response(w, 0.6)


def test_snap_in_fails():
    with pytest.raises(ModelError):
        mechanics.rest(20.0, 1.0, 0.0)
