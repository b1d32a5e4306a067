"""Tests of tb/rtl.py, which runs the sinc3 benches and reads their figures."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import rtl  # noqa: E402

SCRIPT = os.path.join(ROOT, "tb", "rtl.py")
NAMES = ("failures", "words")
GOOD = "ONES 1000 per mille: 0 errors\ndata_errors = 2\nfailures = 3\nwords = 280\nbench.sv:145: $finish called\n"


def bench(folder, body):
    path = folder / "small_tb.sv"
    path.write_text(f"module small_tb;\n    initial begin\n{body}\n    end\nendmodule\n")
    return str(path)


def test_known_output():
    assert rtl.read_figures(GOOD, NAMES, "x") == {"failures": 3, "words": 280}


@pytest.mark.parametrize("line", ["failures = 3x", "failures =", "failures = -1", "failures = 2.0", "failures = x"])
def test_garbled_line_raises(line):
    with pytest.raises(rtl.RtlError):
        rtl.read_figures(f"{line}\nwords = 280\n", NAMES, "x")


def test_missing_line_raises():
    with pytest.raises(rtl.RtlError, match="words"):
        rtl.read_figures("failures = 0\n", NAMES, "x")
    with pytest.raises(rtl.RtlError):
        rtl.read_figures("", NAMES, "x")


def test_repeated_line_raises():
    with pytest.raises(rtl.RtlError, match="twice"):
        rtl.read_figures("failures = 0\nwords = 5\nfailures = 1\n", NAMES, "x")


def test_simulator_error_line_raises():
    text = "VVP ERROR: %cmp/u operand width mismatch\nfailures = 0\nwords = 280\n"
    with pytest.raises(rtl.RtlError, match="VVP ERROR"):
        rtl.read_figures(text, NAMES, "x")


def test_small_bench_is_read(tmp_path):
    path = bench(tmp_path, '        $display("failures = 7");\n        $display("words = 12");')
    assert rtl.simulate(path, NAMES, str(tmp_path), sources=[]) == {"failures": 7, "words": 12}


def test_failed_compile_raises(tmp_path):
    path = bench(tmp_path, '        $display("failures = 0")\n        $display("words = 1");')
    with pytest.raises(rtl.RtlError, match="iverilog exit"):
        rtl.simulate(path, NAMES, str(tmp_path), sources=[])


def test_vvp_exit_code_raises(tmp_path):
    path = bench(tmp_path, '        $display("failures = 0");\n        $display("words = 1");\n        $fatal(1, "stop");')
    with pytest.raises(rtl.RtlError, match="vvp exit"):
        rtl.simulate(path, NAMES, str(tmp_path), sources=[])


def test_unreadable_bench_is_an_error_exit(monkeypatch, capsys):
    def broken(*args, **kwargs):
        raise rtl.RtlError("sinc3_tb.sv: no line for failures")

    monkeypatch.setattr(rtl, "simulate", broken)
    assert rtl.main() == 1
    assert "failures" not in capsys.readouterr().out


def test_nothing_checked_is_an_error_exit(monkeypatch, capsys):
    monkeypatch.setattr(rtl, "simulate", lambda *a, **k: {"failures": 0, "words": 0, "edges": 10, "unknown_outputs": 0})
    assert rtl.main() == 1
    assert capsys.readouterr().out == ""


def test_decimator_passes():
    done = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    figures = rtl.read_figures(done.stdout, ("failures", "words", "unknown_outputs", "edges"), "rtl.py")
    assert figures == {"failures": 0, "words": 280, "unknown_outputs": 0, "edges": 6000}
