"""Tests of benches/coretime.py, which prints each bench's core time in CI."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import coretime  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "coretime.py")
MODULATOR_DECK = "* x\n.include /p/benches/lib/chip_bench.spice\n.control\ntran 50n 110u\nrusage time\n.endc\n"
BLOCK_DECK = "* y\n.control\nac dec 10 1 1g\nrusage time\n.endc\n"


def run_log(seconds):
    return f"ngspice output\nTotal analysis time (seconds) = {seconds}\nTotal elapsed time (seconds) = 9.9 \n"


def put(folder, rel, deck, log):
    path = folder / rel
    path.parent.mkdir(parents=True, exist_ok=True)
    path.with_suffix(".sp").write_text(deck)
    path.with_suffix(".log").write_text(log)


def test_parse_seconds_units():
    assert coretime.parse_seconds("291.1u") == pytest.approx(291.1e-6)
    assert coretime.parse_seconds("2e-3") == pytest.approx(2e-3)
    assert coretime.parse_seconds("1.5m") == pytest.approx(1.5e-3)
    with pytest.raises(coretime.CoreTimeError):
        coretime.parse_seconds("fast")


def test_last_analysis_time_is_taken():
    text = run_log(3.0) + run_log(120.5)
    assert coretime.analysis_seconds(text, "x") == pytest.approx(120.5)


def test_cycles_only_for_the_whole_modulator():
    assert coretime.modulator_cycles(MODULATOR_DECK) == pytest.approx(100.0)
    assert coretime.modulator_cycles(BLOCK_DECK) is None


def test_bench_names_from_folders():
    j = os.path.join
    assert coretime.bench_and_corner(j("spec", "static", "ff_cold", "p250.log")) == ("static", "ff_cold")
    assert coretime.bench_and_corner(j("faults", "gate", "spec", "startup", "tt", "run.log")) == ("faults/gate/startup", "tt")
    assert coretime.bench_and_corner(j("other", "run.log")) == ("other", "")


def test_known_sums_and_order(tmp_path):
    put(tmp_path, "spec/static/tt/p250", MODULATOR_DECK, run_log(150.0))     # 1.5 s a cycle
    put(tmp_path, "spec/static/ff_cold/p250", MODULATOR_DECK, run_log(450.0))  # 4.5 s a cycle
    put(tmp_path, "spec/vcm/tt/run", BLOCK_DECK, run_log(60.0))
    (tmp_path / "spec/vcm/tt/post.log").write_text("no deck beside it: not an ngspice run\n")
    lines, total = coretime.report(coretime.collect(tmp_path))
    assert total == pytest.approx(11.0)
    assert lines[0].split()[0] == "static" and "10.0 core-minutes over 2 runs" in lines[0]
    assert lines[1].split()[0] == "vcm" and "1.0 core-minutes over 1 runs" in lines[1]
    assert "within the budget" in lines[2]
    assert any("at ff_cold: 4.50 core-seconds a cycle" in x for x in lines)
    assert any("at tt: 1.50 core-seconds a cycle" in x for x in lines)
    assert lines[-1].startswith("whole modulator: 3.00 core-seconds a cycle over 200 cycles")


def test_over_budget_is_said(tmp_path):
    put(tmp_path, "spec/offset/tt/1/run", MODULATOR_DECK, run_log(60 * 150.0))
    put(tmp_path, "spec/offset/tt/2/run", MODULATOR_DECK, run_log(60 * 60.0))
    lines, total = coretime.report(coretime.collect(tmp_path))
    assert total == pytest.approx(210.0)
    assert "OVER the budget of 200" in lines[1]


def test_run_without_time_or_garbled_fails(tmp_path):
    put(tmp_path, "spec/sine/tt/run", MODULATOR_DECK, "ngspice died\n")
    out = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert out.returncode == 1 and "no 'Total analysis time'" in out.stderr
    put(tmp_path, "spec/sine/tt/run", MODULATOR_DECK, "Total analysis time (seconds) = lots\n")
    out = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert out.returncode == 1


def test_empty_folder_fails(tmp_path):
    out = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert out.returncode == 1
    out = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "missing")], capture_output=True, text=True)
    assert out.returncode == 1
