"""Tests of benches/crossings.py: reading signoff sim's figure line and judging it against rows."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import crossings  # noqa: E402

OUTPUT = ("comparator ss_cold: offset_mv=-0.5, decide_ns=2.3125, ron=1.0229e+06, at_end=0.6004..0.60072\n"
          "Not a sign-off. Schematic of comparator; runs in /tmp/x/spec\n")


def test_known_figures():
    f = crossings.parse_figures(OUTPUT, "comparator", "ss_cold")
    assert f == {"offset_mv": (-0.5, -0.5), "decide_ns": (2.3125, 2.3125), "ron": (1.0229e6, 1.0229e6),
                 "at_end": (0.6004, 0.60072)}


def test_other_bench_or_corner_is_missing():
    with pytest.raises(crossings.RunError):
        crossings.parse_figures(OUTPUT, "comparator", "tt")
    with pytest.raises(crossings.RunError):
        crossings.parse_figures(OUTPUT, "switches", "ss_cold")
    with pytest.raises(crossings.RunError):
        crossings.parse_figures("", "comparator", "ss_cold")


@pytest.mark.parametrize("line", [
    "comparator ss_cold: no line 'name = number' was printed",
    "comparator ss_cold: ngspice: Error: incomplete or empty netlist; see run.log",
    "comparator ss_cold: decide_ns=2.4..1.2",
    "comparator ss_cold: decide_ns=1.2..",
    "comparator ss_cold: offset_mv=-3.7..0.86(sigma 2.4)",
    "comparator ss_cold: decide_ns=nan",
    "comparator ss_cold: decide_ns=1.2, decide_ns=1.3",
    "comparator ss_cold: decide_ns=",
])
def test_garbled_or_failed_line_fails(line):
    with pytest.raises(crossings.RunError):
        crossings.parse_figures(line + "\n", "comparator", "ss_cold")


def test_judge_limits():
    assert crossings.judge(19.9, {"max": 20.0})
    assert not crossings.judge(20.1, {"max": 20.0})
    assert not crossings.judge(-1.0, {"max": 20.0})   # a lone max met only by being negative
    assert crossings.judge(-1.0, {"min": -5.0, "max": 20.0})
    assert not crossings.judge(59.9, {"min": 60.0})
    assert crossings.judge(60.0, {"min": 60.0})


def test_rows_by_bench_and_corner():
    rows = [
        {"name": "a", "figure": "startup.start_us", "max": 20.0},
        {"name": "b", "figure": "startup.final_err_pct", "max": 5.0, "corners": ["tt"]},
        {"name": "c", "figure": "offset.offset_ff", "min": -20.0, "max": 20.0, "samples": 20},
        {"name": "d", "figure": "vcm.pm_deg", "min": 60.0},
    ]
    assert [r["name"] for _, r in crossings.rows_for(rows, "startup", "ss_cold")] == ["a"]
    assert [r["name"] for _, r in crossings.rows_for(rows, "startup", "tt")] == ["a", "b"]
    assert crossings.rows_for(rows, "offset", "tt") == []


def test_verdict_pass_fail_missing():
    rows = [("start_us", {"name": "a", "max": 20.0}), ("final_err_pct", {"name": "b", "max": 5.0})]
    assert crossings.verdict({"start_us": (3.0, 3.0), "final_err_pct": (1.0, 1.0)}, rows) == ("pass", [])
    v, notes = crossings.verdict({"start_us": (30.0, 30.0), "final_err_pct": (1.0, 1.0)}, rows)
    assert v == "FAIL" and notes[0].startswith("a:")
    v, notes = crossings.verdict({"start_us": (3.0, 3.0), "final_err_pct": (1.0, 6.0)}, rows)
    assert v == "FAIL" and notes[0].startswith("b:") and "1..6" in notes[0]
    v, notes = crossings.verdict({"start_us": (3.0, 3.0)}, rows)
    assert v == "FAIL" and "not printed" in notes[0]
    assert crossings.verdict({"x": (1.0, 1.0)}, []) == ("no row", [])
    stretch = [("dr_db", {"name": "s", "min": 74.0, "stretch": True})]
    assert crossings.verdict({"dr_db": (70.0, 70.0)}, stretch)[0] == "pass, stretch missed"
