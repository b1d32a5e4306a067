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


LONG = "phases ss_cold: gap_ns=13.32, lead_ns=4.14 and 2 more\n"
LOG = ("gap_ns = 13.32\nlead_ns = 4.14\nwindow_ns = 12.09\nforce_lo_ns              =  346.02\n"
       "Total analysis time (seconds) = 24.75\n")


def test_shortened_line_reads_the_rest_from_the_log():
    f = crossings.parse_figures(LONG, "phases", "ss_cold", LOG)
    assert f == {"gap_ns": (13.32, 13.32), "lead_ns": (4.14, 4.14), "window_ns": (12.09, 12.09),
                 "force_lo_ns": (346.02, 346.02)}


def test_shortened_line_without_its_figures_fails():
    with pytest.raises(crossings.RunError):
        crossings.parse_figures(LONG, "phases", "ss_cold")
    with pytest.raises(crossings.RunError):
        crossings.parse_figures(LONG, "phases", "ss_cold", "gap_ns = 13.32\nwindow_ns = 12.09\n")
    with pytest.raises(crossings.RunError):
        crossings.parse_figures(LONG, "phases", "ss_cold", LOG + "extra_ns = 1\n")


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


def run(bench, corner, **figures):
    return {"bench": bench, "corner": corner, "ok": True,
            "figures": {k: v if isinstance(v, tuple) else (v, v) for k, v in figures.items()}}


def failed(bench, corner):
    return {"bench": bench, "corner": corner, "ok": False, "error": "no line for it"}


def test_window_known_answer():
    results = [run("comparator", c, decide_ns=2.0, decide_pos_ns=2.0) for c in crossings.CORNERS]
    results += [run("phases", c, window_ns=(14.5, 14.5)) for c in crossings.CORNERS]
    checks = crossings.window_checks(results)
    assert [c["corner"] for c in checks] == crossings.CORNERS
    c = checks[0]
    assert c["ok"] and c["decide"] == 2.0 and c["window"] == 14.5
    assert c["slack"] == pytest.approx(12.5) and c["share"] == pytest.approx(2.0 / 14.5)


def test_window_judges_slowest_decision_and_shortest_window():
    corner = crossings.CORNERS[0]
    results = [run("comparator", corner, decide_ns=(1.0, 3.1)), run("phases", corner, window_ns=(6.0, 9.0))]
    c = crossings.window_checks(results)[0]
    assert c["decide"] == 3.1 and c["window"] == 6.0 and not c["ok"]
    results = [run("comparator", corner, decide_ns=3.0), run("phases", corner, window_ns=6.0)]
    assert crossings.window_checks(results)[0]["ok"]   # exactly half the window


@pytest.mark.parametrize("results", [
    [],
    [failed("comparator", "ss_cold"), run("phases", "ss_cold", window_ns=14.0)],
    [run("comparator", "ss_cold", decide_ns=2.0), failed("phases", "ss_cold")],
    [run("comparator", "ss_cold", decide_ns=2.0), run("phases", "ss_cold", gap_ns=14.0)],
    [run("comparator", "ss_cold", window_ns=9.0), run("phases", "ss_cold", window_ns=14.0)],
    [run("comparator", "ss_cold", decide_ns=2.0), run("phases", "ss_cold", window_ns=-14.0)],
    [run("comparator", "ss_cold", decide_ns=0.0), run("phases", "ss_cold", window_ns=14.0)],
])
def test_window_missing_or_garbled_fails(results):
    c = {c["corner"]: c for c in crossings.window_checks(results)}["ss_cold"]
    assert not c["ok"] and c["note"].startswith("not judged")
    assert any(m.startswith("decision window at ss_cold") for m in crossings.misses(results, [], [c], []))


TRIM_ROW = {"name": "trim_dnl", "figure": "trim_step.dnl_ff", "min": -2.5, "max": 2.5, "samples": 20}


def test_trim_dnl_against_its_row():
    results = [run("trim_step", "ss_res_low", dnl_ff=0.0, mean_step_ff=8.19),
               run("trim_step", "ff_res_high", dnl_ff=-2.6, mean_step_ff=12.16),
               run("trim_step", "ss_cold", mean_step_ff=12.16),
               failed("trim_step", "ff_hot_low")]
    checks = {c["corner"]: c for c in crossings.trim_checks(results, [TRIM_ROW])}
    assert checks["ss_res_low"]["ok"] and checks["ss_res_low"]["step"] == (8.19, 8.19)
    assert not checks["ff_res_high"]["ok"]
    assert not checks["ss_cold"]["ok"] and "dnl_ff" in checks["ss_cold"]["note"]
    assert not checks["ff_hot_low"]["ok"]
    assert all(not c["ok"] for c in crossings.trim_checks(results, []))
    # the mismatch row itself is never judged on a nominal run
    assert crossings.rows_for([TRIM_ROW], "trim_step", "tt") == []


def test_settling_known_answer():
    tau, n, left = crossings.settling(5909.0, 10e-12, 480.0)
    assert tau == pytest.approx(59.09) and n == pytest.approx(8.1232, rel=1e-4)
    assert left == pytest.approx(2.966e-4, rel=1e-3)
    tau, n, left = crossings.settling(2 * 28440.0, 0.25e-12)
    assert tau == pytest.approx(14.22) and left < 1e-14
    for bad in [(0.0, 10e-12), (-1.0, 10e-12), (1e3, 0.0), (float("nan"), 1e-12)]:
        with pytest.raises(ValueError):
            crossings.settling(*bad)


def test_worst_gate_over_corners():
    results = [run("switches", "ss_cold", ron_max_tg4_ohm=5909.0, ron_ratio_tg4=22.2),
               run("switches", "ff_res_high", ron_max_tg4_ohm=285.7, ron_max_tg1_ohm=1238.0),
               failed("switches", "ss_res_low")]
    worst = crossings.worst_gates(results)
    assert worst["tg4"] == (5909.0, 22.2, "ss_cold")
    assert worst["tg1"][0] == 1238.0 and worst["tg1"][2] == "ff_res_high"
    assert set(worst) == {"tg4", "tg1"}


def test_margins():
    rows = [{"name": "w", "figure": "phases.window_ns", "min": 5.0},
            {"name": "r", "figure": "integ1_alone.ratio", "min": 0.0245, "max": 0.0255},
            {"name": "g", "figure": "ota.gain_db", "min": 66.0, "unit": "dB"}]
    results = [run("phases", "ss_cold", window_ns=5.75), run("phases", "ff_hot_low", window_ns=12.0),
               run("integ1_alone", "ss_cold", ratio=(0.02468, 0.0247)),
               run("ota", "ss_cold", gain_db=67.0), run("ota", "ff_hot_low", gain_db=73.3),
               run("phases", "ff_res_high", window_ns=4.0)]
    close = {(b, c): room for b, c, _, _, _, room in crossings.margins(results, rows)}
    assert close[("phases", "ss_cold")] == pytest.approx(0.15)
    assert close[("integ1_alone", "ss_cold")] == pytest.approx(0.18)
    assert close[("ota", "ss_cold")] == pytest.approx(10 ** (1 / 20) - 1)
    assert ("phases", "ff_hot_low") not in close and ("ota", "ff_hot_low") not in close
    assert ("phases", "ff_res_high") not in close   # a miss, listed with the misses


def test_document_lists_every_figure_and_miss():
    rows = [{"name": "phases_window", "figure": "phases.window_ns", "min": 5.0}, TRIM_ROW]
    results = []
    for c in crossings.CORNERS:
        results += [run("phases", c, window_ns=4.0 if c == "ff_res_high" else 14.0, gap_ns=12.0),
                    run("comparator", c, decide_ns=3.0, offset_mv=0.0156),
                    run("trim_step", c, dnl_ff=0.0, mean_step_ff=10.0),
                    run("switches", c, ron_max_tg4_ohm=5909.0, ron_max_tg1_ohm=28440.0, ron_max_tg2_ohm=13100.0,
                        ron_max_tgsel_ohm=1e3)]
    results.append(failed("vcm", "ss_cold"))
    text = crossings.render(results, rows)
    for r in results:
        for name in r.get("figures", {}):
            assert f"{name} = " in text
    misses = text.split("## Misses")[1].split("\n## ")[0]
    assert "phases at ff_res_high: FAIL, phases_window: window_ns = 4 against min 5" in misses
    assert "decision window at ff_res_high" in misses and "75%" in misses
    assert "vcm at ss_cold: the run failed" in misses
    assert "decision window at ss_cold" not in misses
    assert "| tg4 | 4 / 4 um |" in text and "| 59.1 |" in text and "| 166 |" in text
    assert "worst on-resistance of a gate in use is tg1's 28.4 kohm at ff_hot_low" in text

    clean = [r for r in results if r["ok"] and r["bench"] != "phases"]
    clean += [run("phases", c, window_ns=14.0) for c in crossings.CORNERS]
    misses = crossings.render(clean, rows).split("## Misses")[1].split("\n## ")[0]
    assert "None: every figure" in misses

    # a switches run that lost a gate still renders, and says so
    partial = [r for r in clean if r["bench"] != "switches"] + [run("switches", "ss_cold", ron_max_tg4_ohm=5909.0)]
    assert "tg1 not printed" in crossings.render(partial, rows)


def test_each_run_is_nominal_and_single(monkeypatch):
    seen = []

    class Done:
        returncode = 0
        stdout = "trim_step ss_cold: dnl_ff=0, mean_step_ff=12.16\n"
        stderr = ""

    monkeypatch.setattr(crossings.subprocess, "run", lambda cmd, **kw: seen.append(cmd) or Done())
    r = crossings.run_one("trim_step", "ss_cold", "/tmp/out")
    assert r["ok"] and r["figures"]["mean_step_ff"] == (12.16, 12.16)
    cmd = seen[0]
    assert cmd[cmd.index("--samples") + 1] == "0" and cmd[cmd.index("-j") + 1] == "1"
    Done.returncode = 1
    assert not crossings.run_one("trim_step", "ss_cold", "/tmp/out")["ok"]


def test_benches_and_order():
    assert "trim_step" in crossings.BENCHES and set(crossings.ABOUT) == set(crossings.BENCHES)
    assert "window_ns" not in crossings.ABOUT["comparator"]
    jobs = [(b, c) for b in crossings.BENCHES for c in crossings.CORNERS]
    order = crossings.run_order(jobs)
    assert sorted(order) == sorted(jobs) and order[0][0] == crossings.RUN_FIRST[0]
    assert {b for b, _ in order[: 4 * len(crossings.CORNERS)]} == set(crossings.RUN_FIRST)
    assert crossings.WORKERS <= 2


def test_render_only_from_saved_results(tmp_path):
    import json
    rows = crossings.load_rows(crossings.ROW_FILES + crossings.BLOCK_ROW_FILES)
    results = [run("phases", c, window_ns=12.0, gap_ns=13.0, lead_ns=4.0, force_lo_ns=330.0, force_hi_ns=340.0,
                   precharge_ns=140.0) for c in crossings.CORNERS]
    results += [run("comparator", c, decide_ns=2.0) for c in crossings.CORNERS]
    results += [run("trim_step", c, dnl_ff=0.0, mean_step_ff=10.0) for c in crossings.CORNERS]
    (tmp_path / "results.json").write_text(json.dumps(results))
    doc = tmp_path / "crossings.md"
    # the runs' stamp is required: a document must name its run
    with pytest.raises(FileNotFoundError):
        crossings.main(["--render-only", "--out", str(tmp_path), "--doc", str(doc)])
    stamp = "Run by `make crossings` on 2026-01-01 00:00 UTC, on the tree of commit abc1234."
    (tmp_path / "stamp.txt").write_text(stamp + "\n")
    assert crossings.main(["--render-only", "--out", str(tmp_path), "--doc", str(doc)]) == 0
    assert doc.read_text() == crossings.render(results, rows, stamp)
    assert stamp in doc.read_text()

    results[0]["figures"]["window_ns"] = (4.0, 4.0)
    (tmp_path / "results.json").write_text(json.dumps(results))
    assert crossings.main(["--render-only", "--out", str(tmp_path), "--doc", str(doc)]) == 1
    assert "phases at ff_hot_low: FAIL" in doc.read_text()

    (tmp_path / "results.json").write_text("[{\"bench\": \"phases\"")
    with pytest.raises(ValueError):
        crossings.main(["--render-only", "--out", str(tmp_path), "--doc", str(doc)])
    (tmp_path / "results.json").unlink()
    with pytest.raises(FileNotFoundError):
        crossings.main(["--render-only", "--out", str(tmp_path), "--doc", str(doc)])
