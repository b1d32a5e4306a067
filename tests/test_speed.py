"""Tests of benches/speed.py, which prints the whole modulator's simulation speed in CI."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pytest  # noqa: E402
import speed  # noqa: E402


def test_parse_seconds_units():
    assert speed.parse_seconds("291.1u") == pytest.approx(291.1e-6)
    assert speed.parse_seconds("46u") == pytest.approx(46e-6)
    assert speed.parse_seconds("2e-3") == pytest.approx(2e-3)
    assert speed.parse_seconds("1.5m") == pytest.approx(1.5e-3)


def test_speed_known_answer_and_missing(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "x.speed").write_text("600.0 0.0003\n")   # 2 s per simulated us
    (tmp_path / "y.speed").write_text("100.0 100u\n")           # 1 s per simulated us
    out = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "speed.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert out.returncode == 0
    assert "whole modulator: 1.75 s of wall time per simulated us over 2 runs" in out.stdout
    empty = tmp_path / "none"
    empty.mkdir()
    out = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "speed.py"), str(empty)],
                         capture_output=True, text=True)
    assert out.returncode == 1


def test_speed_garbled_file_fails(tmp_path):
    (tmp_path / "bad.speed").write_text("fast\n")
    out = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "speed.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert out.returncode != 0
