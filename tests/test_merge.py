import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge  # noqa: E402

NET = [
    "* two fingers of one pair device, the second drawn mirrored",
    ".subckt cell A B G VDD VSS",
    "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.5",
    "X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=5 ps=10 w=3 l=0.5",
    "X2 A B G VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
    "X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1",
    "X4 A G B VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5",
    "X5 A VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
    "X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=8 l=3",
    "X7 VSS VSS VSS VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=8 l=3",
    "C0 A VSS 1.5f",
    ".ends",
]


def fets(lines):
    return [line.split() for line in lines if line.startswith("X") and "fet" in line]


def params(fields):
    return dict(f.split("=") for f in fields[6:])


def test_parallel_fingers_sum_with_mirrored_junctions():
    out = merge.merge(NET)
    devices = fets(out)
    assert len(devices) == 5
    first = params(devices[0])
    assert devices[0][1:5] == ["A", "G", "B", "VSS"]
    assert float(first["w"]) == 5 and float(first["nf"]) == 2
    # X1's drain sits on B, so its drain area joins the source side of X0
    assert float(first["ad"]) == 1 + 5 and float(first["as"]) == 2 + 3
    assert float(first["pd"]) == 4 + 10 and float(first["ps"]) == 6 + 8


def test_other_gate_length_or_bulk_stay_apart_and_the_rest_passes():
    out = merge.merge(NET)
    names = [d[0] for d in fets(out)]
    # the dummy on one net goes; one whose bulk is another net keeps its junctions
    assert names == ["X0", "X2", "X3", "X4", "X7"]
    assert "X5 A VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in out
    assert "C0 A VSS 1.5f" in out and out[-1] == ".ends"


def test_garbled_device_lines_fail():
    with pytest.raises(merge.MergeError):
        merge.merge(["X0 A G B VSS sky130_fd_pr__nfet_01v8 w=2 l=abc"])
    with pytest.raises(merge.MergeError):
        merge.merge(["X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 l=0.5"])
    with pytest.raises(merge.MergeError):
        merge.merge(["X0 A G B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 junk"])
    with pytest.raises(merge.MergeError):
        merge.merge(["X0 A G B VSS sky130_fd_pr__nfet_01v8 w=2", "+ l=0.5"])


def test_script_fails_on_missing_or_empty_input(tmp_path):
    script = os.path.join(ROOT, "layout", "merge.py")
    missing = subprocess.run([sys.executable, script, str(tmp_path / "none.spice"), str(tmp_path / "o.spice")])
    assert missing.returncode != 0
    (tmp_path / "empty.spice").write_text(".subckt cell A\nC0 A 0 1f\n.ends\n")
    empty = subprocess.run([sys.executable, script, str(tmp_path / "empty.spice"), str(tmp_path / "o.spice")])
    assert empty.returncode != 0
