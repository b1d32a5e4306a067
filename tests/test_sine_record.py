import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import sine_record  # noqa: E402
from meas import MeasError, modulator  # noqa: E402
from model import loop  # noqa: E402

VDD = 1.62
N = sine_record.sine.LEAD + sum(sine_record.sine.SPANS)


def ideal_bits(amp=0.25):
    t = modulator.T_FIRST + np.arange(N) * modulator.PERIOD
    dc = amp * np.sin(2 * math.pi * sine_record.sine.FREQ * (t - sine_record.sine.TPH))
    return loop.simulate(loop.Params.ideal(), dc, nbits=N, noise=False)


def decision_times(n=N):
    k = np.arange(n)
    return modulator.T_FIRST - sine_record.CLK_FALL_BEFORE_READ_S + k * modulator.PERIOD - sine_record.V2_LEAD_S


def write_run(folder, bits, v2_bits=None, header=f".param vdd={VDD}\n", late=()):
    """A run folder as the sine bench leaves it: BS as a logic wave, v2 agreeing with v2_bits, and
    the bits of the cycles in late turned over after their read."""
    v2_bits = bits if v2_bits is None else v2_bits
    if header is not None:
        (folder / "header.spice").write_text("* ss_cold\n.temp -40\n" + header)
    times, levels = [], []
    for k, bit in enumerate(bits):
        after = 1 - bit if k in late else bit
        times += [k - 0.45, k + 0.15, k + 0.2, k + 0.45]
        levels += [bit, bit, after, after]
    t = modulator.T_FIRST + np.array(times) * modulator.PERIOD
    np.savetxt(folder / "seg0_bs.dat", np.column_stack([t, VDD * np.array(levels)]))
    tv = decision_times()
    v2 = np.where(np.asarray(v2_bits) > 0, 0.01, -0.01)
    zero = np.zeros_like(tv)
    np.savetxt(folder / "seg0_nodes.dat", np.column_stack([tv, zero, tv, zero, tv, v2, tv, -v2]))


def test_ideal_record_reads_the_sine_with_no_excess(tmp_path):
    write_run(tmp_path, ideal_bits())
    table = "\n".join(sine_record.record(str(tmp_path)))
    assert "| amplitude | 0.24978 pF |" in table
    assert "| tracking error | 0.0824 % of FS (0.412 fF rms) |" in table
    assert f"| 0 of {N - sine_record.sine.LEAD} (0) |" in table
    assert f"P2 and the next P1 | 0 of {N - sine_record.sine.LEAD - 1} |" in table
    excess = float(table.split("root of the difference of squares) | ")[1].split(" fF")[0])
    assert excess < 0.3


def test_decisions_count_against_and_held():
    bits = np.array([0, 1, 1, 0, 0, 1, 0, 1] * (N // 8) + [0] * (N % 8))
    v2 = np.where(bits > 0, 0.01, -0.01)
    t = decision_times()
    assert sine_record.decisions(bits, t, v2) == (0, 0)
    wrong = bits.copy()
    base = sine_record.sine.LEAD - sine_record.sine.LEAD % 8 + 8
    # a bit turned into its predecessor (held) and one turned away from it
    wrong[base + 1] = 0
    wrong[base + 4] = 1
    against, held = sine_record.decisions(wrong, t, v2)
    assert against == 2
    assert held == 1


def test_planted_misdecisions_show_in_the_record(tmp_path):
    bits = ideal_bits()
    wrong = bits.copy()
    picks = np.arange(200, 1100, 90)
    wrong[picks] = 1 - wrong[picks]
    write_run(tmp_path, wrong, v2_bits=bits)
    table = "\n".join(sine_record.record(str(tmp_path)))
    assert f"| {picks.size} of {N - sine_record.sine.LEAD} (" in table


def test_bits_turned_over_after_their_read_are_counted(tmp_path):
    bits = ideal_bits()
    # the last bit has no next P1 in the record, and bits before the lead-in are not counted
    write_run(tmp_path, bits, late={5, 300, 301, 900, N - 1})
    table = "\n".join(sine_record.record(str(tmp_path)))
    assert f"P2 and the next P1 | 3 of {N - sine_record.sine.LEAD - 1} |" in table


def test_vdd_comes_from_the_header(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.98\n")
    assert sine_record.run_vdd(str(tmp_path)) == pytest.approx(1.98)


@pytest.mark.parametrize("header", [None, "* no supply here\n", ".param vdd=1.62\n.param vdd=1.8\n"])
def test_missing_or_ambiguous_header_fails(tmp_path, header):
    write_run(tmp_path, ideal_bits(), header=header)
    with pytest.raises(MeasError):
        sine_record.record(str(tmp_path))


def test_garbled_or_short_records_fail(tmp_path):
    write_run(tmp_path, ideal_bits())
    raw = np.loadtxt(tmp_path / "seg0_nodes.dat")
    np.savetxt(tmp_path / "seg0_nodes.dat", raw[:, :6])
    with pytest.raises(MeasError):
        sine_record.record(str(tmp_path))

    write_run(tmp_path, ideal_bits())
    (tmp_path / "seg0_bs.dat").write_text("1.59e-05 1.62\n1.6e-05 nan-ish\n")
    with pytest.raises(MeasError):
        sine_record.record(str(tmp_path))

    write_run(tmp_path, ideal_bits())
    raw = np.loadtxt(tmp_path / "seg0_nodes.dat")
    np.savetxt(tmp_path / "seg0_nodes.dat", raw[: N // 2])
    with pytest.raises(MeasError):
        sine_record.record(str(tmp_path))


def test_main_fails_on_a_missing_run(tmp_path):
    out = tmp_path / "record.md"
    assert sine_record.main(["sine_record.py", str(tmp_path / "nothing"), str(out)]) == 1
    assert not out.exists()


def test_main_writes_the_record_under_the_corner(tmp_path, capsys):
    run = tmp_path / "ss_cold"
    run.mkdir()
    write_run(run, ideal_bits())
    out = tmp_path / "record.md"
    assert sine_record.main(["sine_record.py", str(run), str(out)]) == 0
    text = out.read_text()
    assert text.startswith("# sine, ss_cold\n")
    assert "| tracking error | 0.0824 % of FS" in text
