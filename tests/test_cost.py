import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import cost  # noqa: E402

OUT = """cost tt: base_s_cycle=1.2, base_iterations_cycle=1237, base_points_cycle=225, now_s_cycle=0.5, now_iterations_cycle=900, now_points_cycle=150, speedup=2.4
cost ff_cold: base_s_cycle=3.8, base_iterations_cycle=3357, base_points_cycle=289, now_s_cycle=0.6, now_iterations_cycle=950, now_points_cycle=160, speedup=6.333
Not a sign-off.
options tt: ref_m250_ff=-239.801, now_m250_ff=-239.634, move_m250_ff=0.167, ref_z000_ff=-0.882, now_z000_ff=-1.049, move_z000_ff=-0.167, ref_p250_ff=238.068, now_p250_ff=238.114, move_p250_ff=0.046, worst_move_ff=0.167
"""


def log(seconds, iterations, points):
    return (f"Total analysis time (seconds) = {seconds[0]}\nTransient iterations = {iterations[0]}\n"
            f"Accepted timepoints = {points[0]}\nTotal analysis time (seconds) = {seconds[1]}\n"
            f"Transient iterations = {iterations[1]}\nAccepted timepoints = {points[1]}\n")


def test_per_cycle_known_answer():
    cpu, iters, points = cost.per_cycle(log((5.0, 30.0), (1000, 26000), (200, 5200)), "x")
    assert cpu == pytest.approx(1.0) and iters == pytest.approx(1000.0) and points == pytest.approx(200.0)


def test_per_cycle_refuses_an_unfinished_or_garbled_log():
    with pytest.raises(cost.CostError):
        cost.per_cycle("Total analysis time (seconds) = 5.0\n", "x")
    with pytest.raises(cost.CostError):
        cost.per_cycle(log((5.0, 3.0), (1000, 26000), (200, 5200)), "x")
    with pytest.raises(cost.CostError):
        cost.per_cycle(log(("5.0", "x"), (1000, 26000), (200, 5200)), "x")


def test_record_reads_both_corners_and_writes_the_table(tmp_path):
    figures = cost.read_record(OUT)
    assert figures["ff_cold"]["speedup"] == pytest.approx(6.333)
    cost.write_record(OUT, tmp_path / "cost.md", "a test machine")
    text = (tmp_path / "cost.md").read_text()
    assert "| tt | 1.200 | 0.500 | 2.40 | 1237 / 900 | 225 / 150 |" in text
    assert "ff_cold costs 1.20x tt a cycle in this tree, against 3.17x" in text
    assert "| 0 | -0.882 | -1.049 | -0.167 |" in text
    assert "Worst move 0.167 fF: within the gate of 0.3 fF." in text


def test_record_says_when_a_move_is_over_the_gate(tmp_path):
    # a negative move over the gate, then a positive one, beside smaller ones of the other sign
    for old, new in (("move_m250_ff=0.167", "move_m250_ff=-1.262"), ("move_p250_ff=0.046", "move_p250_ff=0.5")):
        cost.write_record(OUT.replace(old, new), tmp_path / "cost.md", "a test machine")
        text = (tmp_path / "cost.md").read_text()
        worst = new.split("=")[1].lstrip("-")
        assert f"Worst move {float(worst):.3f} fF: over the gate of 0.3 fF." in text


def test_record_refuses_a_missing_corner_or_figure():
    with pytest.raises(cost.CostError):
        cost.read_record(OUT.splitlines()[0])
    with pytest.raises(cost.CostError):
        cost.read_record(OUT.replace("now_s_cycle=0.6, ", ""))
    with pytest.raises(cost.CostError):
        cost.read_record(OUT.replace("speedup=2.4", "speedup=fast"))


def test_options_line_is_required_and_read():
    moves = cost.read_options(OUT)
    assert moves["p250"] == (238.068, 238.114, 0.046)
    with pytest.raises(cost.CostError):
        cost.read_options(OUT.replace("options tt:", "other tt:"))
    with pytest.raises(cost.CostError):
        cost.read_options(OUT.replace("move_z000_ff=-0.167, ", ""))
