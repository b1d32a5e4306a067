"""Tests of tb/rtl.py, which runs the gain stage's and the sinc3's benches and reads their figures."""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import rtl  # noqa: E402

SCRIPT = os.path.join(ROOT, "tb", "rtl.py")
NAMES = ("failures", "words")
FIGURES = ("gain_failures", "gain_words", "failures", "words", "unknown_outputs", "edges")
CLEAN = {"gain_failures": 0, "gain_words": 2031, "failures": 0, "words": 440, "unknown_outputs": 0, "edges": 6000}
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


@pytest.mark.parametrize("figures", [
    {"gain_failures": 0, "gain_words": 2031, "failures": 0, "words": 0, "edges": 10, "unknown_outputs": 0},
    {"gain_failures": 0, "gain_words": 0, "failures": 0, "words": 440, "edges": 10, "unknown_outputs": 0},
    {"gain_failures": 0, "gain_words": 2030, "failures": 0, "words": 440, "edges": 10, "unknown_outputs": 0},
])
def test_nothing_checked_is_an_error_exit(monkeypatch, capsys, figures):
    monkeypatch.setattr(rtl, "simulate", lambda *a, **k: figures)
    assert rtl.main() == 1
    assert capsys.readouterr().out == ""


# gain vectors
def test_vector_line_packs_word_code_and_answer():
    assert rtl.vector_line(1, 0, 1) == "00000100000001"
    assert rtl.vector_line(-1, -512, -1) == "3fffff803fffff"
    assert rtl.vector_line(-2097152, 511, -2097152) == "2000007fe00000"


def test_vectors_are_written_for_the_bench(tmp_path):
    count = rtl.write_vectors(str(tmp_path))
    lines = (tmp_path / rtl.VECTORS).read_text().splitlines()
    assert count == len(lines) == 2031
    assert all(len(line) == 14 and int(line, 16) < 1 << 54 for line in lines)


def test_short_vector_file_fails_the_bench(tmp_path):
    rtl.write_vectors(str(tmp_path))
    path = tmp_path / rtl.VECTORS
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:100]))
    figures = rtl.simulate(os.path.join(ROOT, "tb", "gain_tb.sv"), ("gain_failures", "gain_words"), str(tmp_path),
                           sources=rtl.GAIN_RTL, arguments=["+vectors=200"])
    assert figures["gain_failures"] >= 100


def test_missing_vector_count_is_fatal(tmp_path):
    rtl.write_vectors(str(tmp_path))
    with pytest.raises(rtl.RtlError):
        rtl.simulate(os.path.join(ROOT, "tb", "gain_tb.sv"), ("gain_failures", "gain_words"), str(tmp_path),
                     sources=rtl.GAIN_RTL)


# whole runs
def test_decimator_passes():
    done = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    assert rtl.read_figures(done.stdout, FIGURES, "rtl.py") == CLEAN


def test_planted_truncation_is_caught(tmp_path):
    # the patch goes into a copy of the sources, never into the product
    for folder in ("rtl", "tb", "meas"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    patch = os.path.join(ROOT, "tests", "faults", "gain_truncate.patch")
    subprocess.run(["patch", "-p1", "--batch", "-i", patch], cwd=tmp_path, check=True, capture_output=True,
                   timeout=60)
    assert (tmp_path / "rtl" / "gain.sv").read_text() != open(os.path.join(ROOT, "rtl", "gain.sv")).read()

    done = subprocess.run([sys.executable, str(tmp_path / "tb" / "rtl.py")], cwd=tmp_path, capture_output=True,
                          text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    figures = rtl.read_figures(done.stdout, FIGURES, "rtl.py")
    assert figures["gain_failures"] > 0
    assert figures["gain_words"] == CLEAN["gain_words"]


def test_read_by_yosys_read_slang(tmp_path):
    # yosys's own read_slang, without -m slang, as the flow reads the sources
    sources = " ".join(rtl.RTL)
    script = (f"read_slang {sources}; hierarchy -check -top sinc3; proc; check -assert; "
              f"select -assert-none t:$dlatch t:$sr; "
              f"select -assert-count 1 w:GAIN i:GAIN %i; select -assert-count 1 w:DATA o:DATA %i")
    done = subprocess.run(["yosys", "-q", "-p", script], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
